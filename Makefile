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
MODEL     ?= model/channel_model.sv

PORTS_column_logic   := VPWR VGND CLR EN CMP PHI1 PHI2 DEC DACP DACN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11
PORTS_column_front   := VPWR VGND CLR EN CMP PHI1 PHI2 DEC DACP DACN CLEAR_B COUNT_B
PORTS_column_counter := VPWR VGND CLEAR_B EN COUNT_B $(foreach bit,0 1 2 3 4 5 6 7 8 9 10 11,Q_$(bit))
PORTS_phase_gen      := VPWR VGND CLK PHI1 PHI1E PHI2 PHI2E STROBE

SOURCE_column_logic   := rtl/column_logic.sv
SOURCE_column_front   := rtl/column_logic.sv
SOURCE_column_counter := rtl/column_logic.sv
SOURCE_phase_gen      := rtl/phase_gen.sv rtl/phase_delay.sv

# hand-written stages that the logic instances as black boxes
STAGES := spice/phase_delay.sp

BLOCKS := column_logic column_front column_counter phase_gen
REPLAY := build/replay

.PHONY: all logic replay sequence tb counter reset logic-tb test flow conversion-transistors crossed model-inl layout merged clean
.SECONDARY:
.SECONDEXPANSION:

all: logic replay sequence layout merged

# ----------------------------------------------------------------------------
# Synthesis to sky130_fd_sc_hd
# ----------------------------------------------------------------------------

logic: $(foreach block,$(BLOCKS),$(LOGIC)/$(block).sp)
	@for netlist in $^; do \
	  echo "$$(basename $$netlist .sp): $$(sed -n 2p $$netlist | sed 's/^\* //')"; \
	done

$(LOGIC)/%.json: $$(SOURCE_$$*)
	@mkdir -p $(LOGIC)
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC)/$*.yosys.log -p "\
	  read_liberty -lib $(LIBERTY); \
	  read_slang $(SOURCE_$*) --top $*; \
	  hierarchy -check -top $*; \
	  synth -flatten -top $*; \
	  dfflibmap -liberty $(LIBERTY); \
	  abc -liberty $(LIBERTY); \
	  opt_clean -purge; \
	  check -assert; \
	  write_verilog -noattr $(LOGIC)/$*.v; \
	  write_json $@"

$(LOGIC)/%.sp: $(LOGIC)/%.json flow/logic_netlist.py $(STAGES)
	$(PYTHON) flow/logic_netlist.py $< $(KIT_SPICE) $* $@ \
	  --source "$(SOURCE_$*)" --ports "$(PORTS_$*)" --stages $(STAGES)

# ----------------------------------------------------------------------------
# Gate-level counter replayed by the conversion bench
# ----------------------------------------------------------------------------

# The synthesised counter netlist on the timed cell models
replay: $(REPLAY)/counter_replay

$(REPLAY)/counter_replay: benches/counter_replay.sv $(LOGIC)/column_counter.json tb/cell_models.sv
	@mkdir -p $(REPLAY)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ -s counter_replay \
	  benches/counter_replay.sv $(LOGIC)/column_counter.v tb/cell_models.sv

# ----------------------------------------------------------------------------
# Icarus testbenches
# ----------------------------------------------------------------------------

tb: counter reset logic-tb

# Conversions with random decision streams, on delay-annotated cell models
counter: $(TB_BUILD)/column_logic_tb.vvp
	$(VVP) -n $<

$(TB_BUILD)/column_logic_tb.vvp: tb/column_logic_tb.sv tb/cell_models.sv rtl/column_logic.sv rtl/phase_gen.sv rtl/phase_delay.sv
	@mkdir -p $(TB_BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ -s column_logic_tb $^

# Reset on the kit's own functional models
reset: $(TB_BUILD)/reset_tb.vvp
	$(VVP) -n $<

$(TB_BUILD)/reset_tb.vvp: tb/reset_tb.sv rtl/column_logic.sv rtl/sequencer.sv
	@mkdir -p $(TB_BUILD)
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ -s reset_tb $(KIT_V) $^

# Sequencer and column logic around the channel model, counts against the
# ideal count; a failed check exits non-zero unless LOGIC_TB_ARGS=+figures
logic-tb: $(TB_BUILD)/logic_tb.vvp
	$(VVP) -n $< $(LOGIC_TB_ARGS)

$(TB_BUILD)/logic_tb.vvp: tb/logic_tb.sv tb/cell_models.sv rtl/sequencer.sv rtl/column_logic.sv \
                          rtl/phase_gen.sv rtl/phase_delay.sv $(MODEL)
	@mkdir -p $(TB_BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ -s logic_tb $^

# ----------------------------------------------------------------------------
# Sequencer levels for the conversion deck
# ----------------------------------------------------------------------------

# The sequencer RTL runs five conversions back to back in Icarus and logs
# its outputs cycle by cycle; the deck takes PWL sources written from that
# log, and its post step checks the channel's pins against it.
SEQUENCE       := build/sequence
SEQUENCE_NS    := 64 16

sequence: $(foreach n,$(SEQUENCE_NS),$(SEQUENCE)/sequencer_$(n).sp)

$(SEQUENCE)/sequence_log_%.vvp: tb/sequence_log_tb.sv rtl/sequencer.sv
	@mkdir -p $(SEQUENCE)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -P sequence_log_tb.N=$* -o $@ -s sequence_log_tb $^

$(SEQUENCE)/sequencer_%.log: $(SEQUENCE)/sequence_log_%.vvp
	$(VVP) -n $< +log=$@

$(SEQUENCE)/sequencer_%.sp: $(SEQUENCE)/sequencer_%.log ourcolsd/sequence.py
	$(PYTHON) -m ourcolsd.sequence $< $@

# ----------------------------------------------------------------------------
# Tests: logic benches, then the measurement code
# ----------------------------------------------------------------------------

test: logic replay tb
	@$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q pytest
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Column logic and sequencer through the stock flow
# ----------------------------------------------------------------------------

# products under FLOW_WORK, a folder each; the figures from their reports
FLOW_WORK ?= build/flow

flow:
	flow/run.sh $(FLOW_WORK)
	$(PYTHON) -m ourcolsd.flow $(FLOW_WORK)

# ----------------------------------------------------------------------------
# All-transistor conversion, 64+64 cycles, five inputs, ff
# ----------------------------------------------------------------------------

# signoff draws two mismatch samples at the least (1 and 2), one core each;
# the counts are printed by sample
TRANSISTOR_RUN := build/conversion_transistors

conversion-transistors: logic sequence layout merged
	signoff sim signoff/ourcolsd.toml conversion_transistors --corner ff --samples 2 \
	  -j 2 --out $(TRANSISTOR_RUN); status=$$?; \
	for run in $(TRANSISTOR_RUN)/spec/conversion_transistors/*/; do \
	  echo "$$run"; $(PYTHON) -m ourcolsd.power $$run; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Real-number model: block runs and the 1024+1024 INL sweep at tt
# ----------------------------------------------------------------------------

model-inl: logic layout merged
	signoff sim signoff/ourcolsd.toml model --corner tt --out build/model_inl

# ----------------------------------------------------------------------------
# Crossed corners, one bench a block, no mismatch, outside CI
# ----------------------------------------------------------------------------

CROSSED_RUN     := build/crossed
CROSSED_CORNERS := ss_hot,ff_cold,ff_low_hot,ss_passives_low,ff_passives_high
CROSSED_BENCHES := settling ota_gain ota_loop noise startup comparator phases

# the counter's rows hold mismatch samples, so logic_check runs two of them
crossed: logic layout merged
	status=0; for bench in $(CROSSED_BENCHES); do \
	  signoff sim signoff/crossed/corners.toml $$bench --corner $(CROSSED_CORNERS) --samples 0 \
	    -j 3 --out $(CROSSED_RUN)/$$bench || status=1; \
	done; \
	signoff sim signoff/crossed/corners.toml logic_check --corner $(CROSSED_CORNERS) --samples 2 \
	  -j 3 --out $(CROSSED_RUN)/logic_check || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# Layout: one klayout.db script a block, GDS into build/layout
# ----------------------------------------------------------------------------

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT         := build/layout
LAYOUT_BLOCKS  := $(patsubst layout/%.py,%,$(wildcard layout/*.py))

layout: $(foreach block,$(LAYOUT_BLOCKS),$(LAYOUT)/$(block).gds)

$(LAYOUT)/%.gds: layout/%.py
	@mkdir -p $(LAYOUT)
	$(KLAYOUT_PYTHON) $< $@

# Channel netlists of the drawn OTA and comparator: Magic's extraction with
# its fingers merged, so that a conversion evaluates 59 devices, not 192.
# The array has no MOS and is simulated as extracted.
MERGED        := build/merged
MERGED_BLOCKS := ota comparator

merged: $(foreach block,$(MERGED_BLOCKS),$(MERGED)/$(block).spice)

$(MERGED)/%.spice: $(LAYOUT)/%.gds spice/%.sp signoff/%.toml ourcolsd/fingers.py
	@mkdir -p $(MERGED)
	signoff extract signoff/$*.toml $*
	$(PYTHON) -m ourcolsd.fingers build/extracted/$*.spice $@

clean:
	rm -rf $(LOGIC) $(TB_BUILD) $(REPLAY) $(LAYOUT) $(MERGED) $(FLOW_WORK)
