* ----------------------------------------------------------------------------
* settling_dac.sp  --  integrator smallest falling step, DAC to VREFP
* ----------------------------------------------------------------------------

.include ../spice/channel.sp

* ============================================================================
* Conditions
* ============================================================================

* COL at the window's top and a decision held at 1 from the first enabled
* phi1: Cs gives a (1.05 - 0.20) and Cr takes a Vr back, a step of about
* -a 50 mV. The OTA hardly slews on it, so the time is that of Cr's bottom
* plate reaching VREFP through the DAC's PMOS. The band is 0.1% of the
* largest step, a (Vr - 50 mV), on OUT and on the residue OUT - VG.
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
VCOL  col_s  0 1.05
RREFP refp_s vrefp 50
RREFN refn_s vrefn 50
RVCM  vcm_s  vcm   50
RCOL  col_s  col   1k

VCLK  clk_s 0 PULSE(0 {vdd} {twarm} {tedge} {tedge} {tcyc/2-tedge} {tcyc})
VCLR  clr_s 0 PWL(0 {vdd} {twarm+tcyc+tseq} {vdd} {twarm+tcyc+tseq+tedge} 0)
VRST  rst_s 0 PWL(0 {vdd} {twarm+tcyc+tseq} {vdd} {twarm+tcyc+tseq+tedge} 0)
VEN   en_s  0 PWL(0 0 {twarm+tcyc+tseq} 0 {twarm+tcyc+tseq+tedge} {vdd})
VCMP  cmp_s 0 {vdd}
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

* kit cells in the deck, so gear (design failures, note 3.6)
.option klu method=gear
.save v(out) v(vg) v(phi2) v(vddd) v(dacp) v(vrefp) v(xan.crb)
.tran 1n {twarm+2.9*tcyc}

.control
set num_threads=1
run
* times follow twarm = 3 us and tcyc = 1 us above; a failed measure keeps
* its old value, so each starts at 0
let half = 0.5*mean(v(vddd))
let band = 1e-3*0.25*(0.90 - 0.05)
let resid = v(out) - v(vg)
let t_phi2 = 0
let t_out = 0
let t_res = 0
let dacp_high = 0
meas tran t_phi2 when v(phi2)=half rise=1 from=4.2u > /dev/null
meas tran dacp_high find v(dacp) at=4.7u > /dev/null
meas tran v_before find resid at=4.45u > /dev/null
meas tran v_final  find resid at=4.95u > /dev/null
meas tran o_final  find v(out) at=4.95u > /dev/null
let err_out = abs(v(out) - o_final)
let err_res = abs(resid - v_final)
meas tran t_out when err_out=band cross=last from=4.45u to=4.99u > /dev/null
meas tran t_res when err_res=band cross=last from=4.45u to=4.99u > /dev/null
let step_mv = 1e3*(v_final - v_before)
if t_phi2 = 0 or t_out = 0 or t_res = 0
  echo "settling_dac: a time was not measured"
else
  if dacp_high lt half
    echo "settling_dac: the DAC did not select VREFP"
  else
    if step_mv gt 0
      echo "settling_dac: the step did not fall"
    else
      let settle_out_ns = 1e9*(t_out - t_phi2)
      let settle_res_ns = 1e9*(t_res - t_phi2)
      let settle_ns = settle_out_ns
      if settle_res_ns gt settle_ns
        let settle_ns = settle_res_ns
      end
      let t_20 = t_phi2 + 20e-9
      meas tran crb_20 find v(xan.crb) at=$&t_20 > /dev/null
      meas tran ref_20 find v(vrefp) at=$&t_20 > /dev/null
      let crb_below_mv = 1e3*(ref_20 - crb_20)
      echo "settle_ns = $&settle_ns"
      echo "settle_out_ns = $&settle_out_ns"
      echo "settle_residue_ns = $&settle_res_ns"
      echo "step_mv = $&step_mv"
      echo "crb_below_vrefp_20ns_mv = $&crb_below_mv"
    end
  end
end
.endc

.end
