* ----------------------------------------------------------------------------
* sequence.sp  --  hand-written conversion sequence, power deck
* ----------------------------------------------------------------------------

* The power deck's 16+16 cycles are not a length of the sequencer RTL;
* its levels follow the same cycle order, written by hand. The conversion
* deck takes its levels from the sequencer RTL's own run instead.

.include conditions.sp

* ============================================================================
* Sequencer, cycle order of one conversion
* ============================================================================

* A cycle starts at a rising CLK edge. Sequencer levels change tseq after it:
* CLR, RST in cycles 0 and 1, reset phase 2 to N+1, gap N+2 to N+5 with FLIP
* from the first gap cycle, signal phase N+6 to 2N+5, done in 2N+6.
VCLR  clr_s 0 PWL(0 {vdd} {tcyc+tseq} {vdd} {tcyc+tseq+tedge} 0
+     {(period-0.25)*tcyc} 0 {(period-0.25)*tcyc+tedge} {vdd} {period*tcyc} {vdd}) td={twarm} r=0
VRST  rst_s 0 PWL(0 {vdd} {2*tcyc+tseq} {vdd} {2*tcyc+tseq+tedge} 0
+     {(period-0.5)*tcyc} 0 {(period-0.5)*tcyc+tedge} {vdd} {period*tcyc} {vdd}) td={twarm} r=0
VUP   up_s  0 PWL(0 {vdd} {(ncycles+2)*tcyc+tseq} {vdd} {(ncycles+2)*tcyc+tseq+tedge} 0
+     {(period-0.5)*tcyc} 0 {(period-0.5)*tcyc+tedge} {vdd} {period*tcyc} {vdd}) td={twarm} r=0
VEN   en_s  0 PWL(0 0 {2*tcyc+tseq} 0 {2*tcyc+tseq+tedge} {vdd}
+     {(ncycles+2)*tcyc+tseq} {vdd} {(ncycles+2)*tcyc+tseq+tedge} 0
+     {(ncycles+6)*tcyc+tseq} 0 {(ncycles+6)*tcyc+tseq+tedge} {vdd}
+     {(2*ncycles+6)*tcyc+tseq} {vdd} {(2*ncycles+6)*tcyc+tseq+tedge} 0 {period*tcyc} 0) td={twarm} r=0
VFLIP flip_s 0 PWL(0 0 {(ncycles+2)*tcyc+tseq} 0 {(ncycles+2)*tcyc+tseq+tedge} {vdd}
+     {(period-0.5)*tcyc} {vdd} {(period-0.5)*tcyc+tedge} 0 {period*tcyc} 0) td={twarm} r=0
RCLR  clr_s  clr  1k
RRST  rst_s  rst  1k
RUP   up_s   up   1k
REN   en_s   en   1k
RFLIP flip_s flip 1k

* transfer through the signal phase
VTX   tx   0 PWL(0 0 {(ncycles+3)*tcyc+tseq} 0 {(ncycles+3)*tcyc+tseq+tedge} {vpix}
+     {(period-0.5)*tcyc} {vpix} {(period-0.5)*tcyc+tedge} 0 {period*tcyc} 0) td={twarm} r=0

