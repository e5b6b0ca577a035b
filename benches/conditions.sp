* ----------------------------------------------------------------------------
* conditions.sp  --  bench pixel, supplies, references and clock
* ----------------------------------------------------------------------------

* The including deck sets fclk and ncycles first, then includes the
* sequencer's sources written from the sequencer RTL's run (make
* sequence) for that N.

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
* Clock
* ============================================================================

* A cycle starts at a rising CLK edge; sequencer levels change tseq after it.
VCLK  clk_s 0 PULSE(0 {vdd} {twarm} {tedge} {tedge} {tcyc/2-tedge} {tcyc})
RCLK  clk_s clk 1k

* pixel reset through the reset phase, from the row driver
VPRST prst 0 PWL(0 {vpix} {(ncycles+2)*tcyc+tseq} {vpix} {(ncycles+2)*tcyc+tseq+tedge} 0
+     {(period-0.5)*tcyc+5n} 0 {(period-0.5)*tcyc+5n+tedge} {vpix} {period*tcyc} {vpix}) td={twarm} r=0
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

