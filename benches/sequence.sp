* ----------------------------------------------------------------------------
* sequence.sp  --  bench pixel, supplies and conversion sequence
* ----------------------------------------------------------------------------

* The including deck sets fclk and ncycles first.

.include pixel.sp

* ============================================================================
* Conditions
* ============================================================================

.param tcyc    = {1/fclk}
.param period  = {2*ncycles+7}
.param twarm   = {10*tcyc}
.param tseq    = 2n
.param tedge   = 1n
.param vpix    = 3.3

* unloaded column levels, reset then signal, of the five conversions;
* both ends of the 0.25 to 1.05 V window, the first of equal levels
.param lr1 = 1.050   ls1 = 1.050
.param lr2 = 1.050   ls2 = 0.850
.param lr3 = 1.050   ls3 = 0.650
.param lr4 = 1.050   ls4 = 0.450
.param lr5 = 1.050   ls5 = 0.250

* ============================================================================
* Supplies and references
* ============================================================================

VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vdd}
VPIX  vpixel 0 {vpix}
VREFP refp_s 0 1.10
VREFN refn_s 0 0.20
VCM   vcm_s  0 0.70
RREFP refp_s vrefp 50
RREFN refn_s vrefn 50
RVCM  vcm_s  vcm   50

* ============================================================================
* Clock and sequencer, cycle order of one conversion
* ============================================================================

* A cycle starts at a rising CLK edge. Sequencer levels change tseq after it:
* CLR, RST in cycles 0 and 1, reset phase 2 to N+1, gap N+2 to N+5 with FLIP
* from the first gap cycle, signal phase N+6 to 2N+5, done in 2N+6.
VCLK  clk_s 0 PULSE(0 {vdd} {twarm} {tedge} {tedge} {tcyc/2-tedge} {tcyc})
RCLK  clk_s clk 1k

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

* pixel reset through the reset phase, transfer through the signal phase
VPRST prst 0 PWL(0 {vpix} {(ncycles+2)*tcyc+tseq} {vpix} {(ncycles+2)*tcyc+tseq+tedge} 0
+     {(period-0.5)*tcyc+5n} 0 {(period-0.5)*tcyc+5n+tedge} {vpix} {period*tcyc} {vpix}) td={twarm} r=0
VTX   tx   0 PWL(0 0 {(ncycles+3)*tcyc+tseq} 0 {(ncycles+3)*tcyc+tseq+tedge} {vpix}
+     {(period-0.5)*tcyc} {vpix} {(period-0.5)*tcyc+tedge} 0 {period*tcyc} 0) td={twarm} r=0
VRSG  rsg  0 {vpix}

* ============================================================================
* Pixel and its replica
* ============================================================================

* target column level, stepped between the phases of each conversion
VTGT tgt 0 PWL(0 {lr1}
+ {twarm+(ncycles+2.5)*tcyc} {lr1} {twarm+(ncycles+2.5)*tcyc+tedge} {ls1}
+ {twarm+1*period*tcyc} {ls1} {twarm+1*period*tcyc+tedge} {lr2}
+ {twarm+(1*period+ncycles+2.5)*tcyc} {lr2} {twarm+(1*period+ncycles+2.5)*tcyc+tedge} {ls2}
+ {twarm+2*period*tcyc} {ls2} {twarm+2*period*tcyc+tedge} {lr3}
+ {twarm+(2*period+ncycles+2.5)*tcyc} {lr3} {twarm+(2*period+ncycles+2.5)*tcyc+tedge} {ls3}
+ {twarm+3*period*tcyc} {ls3} {twarm+3*period*tcyc+tedge} {lr4}
+ {twarm+(3*period+ncycles+2.5)*tcyc} {lr4} {twarm+(3*period+ncycles+2.5)*tcyc+tedge} {ls4}
+ {twarm+4*period*tcyc} {ls4} {twarm+4*period*tcyc+tedge} {lr5}
+ {twarm+(4*period+ncycles+2.5)*tcyc} {lr5} {twarm+(4*period+ncycles+2.5)*tcyc+tedge} {ls5})

* replica FD servo: integrates until the replica column sits at the target
XREP  vpixel 0 colrep fdrep pixel_replica
GSRV  0 fdrep tgt colrep 1m
CSRV  fdrep 0 1p
EDRV  fddrv 0 fdrep 0 1

XPIX  vpixel 0 col prst tx rsg fddrv fddrv pixel

