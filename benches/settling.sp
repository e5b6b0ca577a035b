* ----------------------------------------------------------------------------
* settling.sp  --  integrator phi2 step of a Vr
* ----------------------------------------------------------------------------

.include ../spice/channel.sp

* ============================================================================
* Conditions
* ============================================================================

* A 1 MHz clock stretches phi2 to about 500 ns, so the end of the first
* transfer is its settled value. COL at VREFP and a decision held at 0 give
* a step of exactly a Vr in the first enabled phi2.
.param fclk  = 1e6
.param tcyc  = {1/fclk}
.param twarm = 3u
.param tseq  = 2n
.param tedge = 1n

VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vdd}
VREFP refp_s 0 1.10
VREFN refn_s 0 0.20
VCM   vcm_s  0 0.70
VCOL  col_s  0 1.10
RREFP refp_s vrefp 50
RREFN refn_s vrefn 50
RVCM  vcm_s  vcm   50
RCOL  col_s  col   1k

VCLK  clk_s 0 PULSE(0 {vdd} {twarm} {tedge} {tedge} {tcyc/2-tedge} {tcyc})
VCLR  clr_s 0 PWL(0 {vdd} {twarm+tcyc+tseq} {vdd} {twarm+tcyc+tseq+tedge} 0)
VRST  rst_s 0 PWL(0 {vdd} {twarm+tcyc+tseq} {vdd} {twarm+tcyc+tseq+tedge} 0)
VEN   en_s  0 PWL(0 0 {twarm+tcyc+tseq} 0 {twarm+tcyc+tseq+tedge} {vdd})
VCMP  cmp_s 0 0
RCLK  clk_s clk 1k
RCLR  clr_s clr 1k
RRST  rst_s rst 1k
REN   en_s  en  1k
RCMP  cmp_s cmp 1k

* ============================================================================
* Integrator, switches, comparator load, phases and DAC select
* ============================================================================

XAN  vdda vddd 0 col vrefp vrefn vcm vg vg out phi1 phi1e phi2 phi2e strobe en dacp dacn rst 0
+    cmpq cmpqb channel_analog
XPG  vddd 0 clk phi1 phi1e phi2 phi2e strobe phase_gen
XLOG vddd 0 clr en cmp phi1 phi2 dec dacp dacn d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 column_logic

* ============================================================================
* Run
* ============================================================================

* The phases and the column logic are kit cells, which ring under the
* trapezoidal rule (design failures, note 3.6), so the deck integrates by
* gear as the conversion deck does.
.option klu method=gear
.save v(out) v(phi1) v(phi2) v(vddd)
.tran 1n {twarm+2.9*tcyc}

.control
run
* times follow twarm = 3 us and tcyc = 1 us above
let half = 0.5*mean(v(vddd))
meas tran t_phi2  when v(phi2)=half rise=1 from=4.2u > /dev/null
meas tran t_phi1  when v(phi1)=half fall=1 from=4.2u > /dev/null
meas tran t_phi2e when v(phi2)=half fall=1 from=4.6u > /dev/null
meas tran t_phi1r when v(phi1)=half rise=1 from=4.6u > /dev/null
meas tran v_before find v(out) at=4.45u > /dev/null
meas tran v_final  find v(out) at=4.95u > /dev/null
let band = 1e-3*abs(v_final-v_before)
let err = abs(v(out)-v_final)
meas tran t_set when err=band cross=last from=4.45u to=4.99u > /dev/null
let settle_ns = 1e9*(t_set-t_phi2)
let step_mv = 1e3*(v_final-v_before)
let gap_ns = 1e9*(t_phi2-t_phi1)
if 1e9*(t_phi1r-t_phi2e) lt gap_ns
  let gap_ns = 1e9*(t_phi1r-t_phi2e)
end
echo "settle_ns = $&settle_ns"
echo "step_mv = $&step_mv"
echo "gap_ns = $&gap_ns"
.endc

.end
