# ----------------------------------------------------------------------------
# Makefile  --  column logic synthesis and logic testbenches
# ----------------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
KIT       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY   := $(KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(KIT)/spice/sky130_fd_sc_hd.spice
KIT_V     := $(KIT)/verilog/primitives.v $(KIT)/verilog/sky130_fd_sc_hd.v

YOSYS     ?= yosys
IVERILOG  ?= iverilog
VVP       ?= vvp
PYTHON    ?= python3

LOGIC     := build/logic
TB_BUILD  := build/tb

PORTS_column_logic := VPWR VGND CLR EN CMP PHI1 PHI2 DEC DACP DACN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11
PORTS_phase_gen    := VPWR VGND CLK PHI1 PHI1E PHI2 PHI2E STROBE

.PHONY: all logic tb counter reset test clean
.SECONDARY:

all: logic

# ----------------------------------------------------------------------------
# Synthesis to sky130_fd_sc_hd
# ----------------------------------------------------------------------------

logic: $(LOGIC)/column_logic.sp $(LOGIC)/phase_gen.sp
	@for netlist in $^; do \
	  echo "$$(basename $$netlist .sp): $$(sed -n 2p $$netlist | sed 's/^\* //')"; \
	done

$(LOGIC)/%.json: rtl/%.sv
	@mkdir -p $(LOGIC)
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC)/$*.yosys.log -p "\
	  read_liberty -lib $(LIBERTY); \
	  read_slang $< --top $*; \
	  hierarchy -check -top $*; \
	  synth -flatten -top $*; \
	  dfflibmap -liberty $(LIBERTY); \
	  abc -liberty $(LIBERTY); \
	  opt_clean -purge; \
	  check -assert; \
	  write_json $@"

$(LOGIC)/%.sp: $(LOGIC)/%.json flow/logic_netlist.py
	$(PYTHON) flow/logic_netlist.py $< $(KIT_SPICE) $* $@ \
	  --source rtl/$*.sv --ports "$(PORTS_$*)"

# ----------------------------------------------------------------------------
# Icarus testbenches
# ----------------------------------------------------------------------------

tb: counter reset

# Conversions with random decision streams, on delay-annotated cell models
counter: $(TB_BUILD)/column_logic_tb.vvp
	$(VVP) -n $<

$(TB_BUILD)/column_logic_tb.vvp: tb/column_logic_tb.sv tb/cell_models.sv rtl/column_logic.sv rtl/phase_gen.sv
	@mkdir -p $(TB_BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ -s column_logic_tb $^

# Reset on the kit's own functional models
reset: $(TB_BUILD)/reset_tb.vvp
	$(VVP) -n $<

$(TB_BUILD)/reset_tb.vvp: tb/reset_tb.sv rtl/column_logic.sv
	@mkdir -p $(TB_BUILD)
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ -s reset_tb $(KIT_V) $^

# ----------------------------------------------------------------------------
# Tests: logic benches, then the measurement code
# ----------------------------------------------------------------------------

test: logic tb
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(LOGIC) $(TB_BUILD)
