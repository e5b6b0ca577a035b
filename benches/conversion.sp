* ----------------------------------------------------------------------------
* conversion.sp  --  channel on the bench pixel, one to five DC inputs
* ----------------------------------------------------------------------------

.param fclk    = 10e6
.param ncycles = 64
.param inputs  = 5

.include ../spice/channel.sp
.include conditions.sp

* sequencer levels from the sequencer RTL's run (make sequence), N = 64;
* the post step checks the channel's pins against its log
.include ../build/sequence/sequencer_64.sp

* ============================================================================
* Channel, counter replayed on its gate-level netlist
* ============================================================================

XDUT vdda vddd 0 col vrefp vrefn vcm clk clr rst up en flip dec clearb countb channel_core

* The count gate, clear inverter, decision latch, DAC select and phases
* are transistors here. The twelve toggle stages are a pure sink, so the
* post step replays their synthesised netlist in Icarus on the count,
* enable and clear lines of this run. Each line carries the kit pin load
* of the stages: o21ai_0 A1 on the count line, inv_1 and clkdlybuf4s50_1
* A on EN, twelve dfrtp_1 RESET_B on the clear line.
CLCNT countb 0 1.75f
CLEN  en     0 4.5f
CLCLR clearb 0 43f

* ============================================================================
* Run
* ============================================================================

.nodeset v(fdrep)=1.6

* Kit logic rings under the trapezoidal rule (settled nets change sign at
* every step), so the deck integrates by gear at default tolerances. A
* looser charge tolerance was 2.4 times faster but let the decision latch
* and the comparator latch flip inside a time step at ff, so DEC in phi2
* differed from the comparator's decision 29 times in one run; gear with
* trtol 1 removed every such flip and gave the same counts as this
* setting at twice its time (design failures, note 3.10). The post step
* holds DEC still while the top plates reach VG, and equal to the
* comparator's decision, besides the count.
*
* Device bypass skips a device's evaluation while its terminal voltages
* move by less than the tolerances: 18.3 and 19.5 s against 22.6 and 27.3 s
* for an 8+8 conversion side by side, with the same time points; on full
* runs the counts stay, and a residue moves by about 0.4 mV, within the
* spread of the decision sequence (design failures, note 3.15).
.option klu method=gear bypass=1
.save v(p_twarm) v(p_tcyc) v(p_period) v(xdut.out) v(xdut.vg) v(colrep) v(dec)
+     v(en) v(countb) v(clearb) v(xdut.phi2e) v(xdut.strobe) v(xdut.cmpq) v(col) v(xdut.phi1e)
+     v(clr) v(rst) v(up) v(flip)
.tran 5n {twarm+inputs*period*tcyc} 0 5n

.meas tran fclk_hz   param='fclk'
.meas tran n_cycles  param='ncycles'
.meas tran n_inputs  param='inputs'
.meas tran t_warm    param='twarm'
.meas tran n_period  param='period'
.meas tran vdd_v     param='vdd'

* ngspice runs the transient a second time for deck-level measures of a
* waveform, so those are made in .control; these sources carry the timing
VPTW  p_twarm  0 {twarm}
VPTC  p_tcyc   0 {tcyc}
VPPER p_period 0 {period}

.control
set num_threads=1
run
wrdata conversion.dat v(xdut.out) v(xdut.vg) v(colrep) v(dec) v(en) v(countb) v(clearb)
+ v(xdut.phi2e) v(xdut.strobe) v(xdut.cmpq) v(col) v(xdut.phi1e) v(clr) v(rst) v(up) v(flip)
rusage
.endc

.end
