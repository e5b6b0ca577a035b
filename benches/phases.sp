* ----------------------------------------------------------------------------
* phases.sp  --  non-overlapping phases inside the channel
* ----------------------------------------------------------------------------

.include ../spice/channel.sp

* ============================================================================
* Conditions
* ============================================================================

* The generator drives the channel's own switch gates, local drivers,
* comparator and front logic, which load the phases unequally; 50 fF
* stand-ins read the gaps up to 0.45 ns long at ss. The channel converts
* a mid-scale input with EN high while the gaps are read in cycle 3.
.param fclk  = 10e6
.param tcyc  = {1/fclk}
.param twarm = 1u
.param tedge = 1n

VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vdd}
VREFP refp_s 0 1.10
VREFN refn_s 0 0.20
VCM   vcm_s  0 0.70
VCOL  col_s  0 0.65
RREFP refp_s vrefp 50
RREFN refn_s vrefn 50
RVCM  vcm_s  vcm   50
RCOL  col_s  col   1k

* clock from twarm, 1 ns edges through 1 kOhm; CLR and RST fall before it
VCLK  clk_s 0 PULSE(0 {vdd} {twarm} {tedge} {tedge} {tcyc/2-tedge} {tcyc})
VCLR  clr_s 0 PWL(0 {vdd} {twarm/2} {vdd} {twarm/2+tedge} 0)
VRST  rst_s 0 PWL(0 {vdd} {twarm/2} {vdd} {twarm/2+tedge} 0)
VEN   en_s  0 PWL(0 0 {twarm/2} 0 {twarm/2+tedge} {vdd})
RCLK  clk_s clk 1k
RCLR  clr_s clr 1k
RRST  rst_s rst 1k
REN   en_s  en  1k

XDUT vdda vddd 0 col vrefp vrefn vcm clk clr rst 0 en 0 dec clearb countb channel_core

* counter pin loads, as in the conversion bench
CLCNT countb 0 1.75f
CLEN  en     0 4.5f
CLCLR clearb 0 43f

* ============================================================================
* Run
* ============================================================================

.option klu method=gear

.control
set num_threads=1
save v(vddd) v(xdut.phi1) v(xdut.phi1e) v(xdut.phi2) v(xdut.phi2e) v(xdut.strobe)
tran 0.1n 1.45u 0 1n

* Threshold from the supply
meas tran supply find v(vddd) at=0.9u
let half = supply / 2

* Gaps and widths in cycle 3 (clock rises at 1.3 us)
* A missed crossing leaves 1 s and fails the gap rows
let phi2_fall   = 1
let phi1_rise   = 1
let phi1_fall   = 1
let phi2_rise   = 1
let phi1e_fall  = 1
let phi2e_fall  = 1
let strobe_rise = 1
let phi2_next   = 1
meas tran phi2_fall   when v(xdut.phi2)=half   fall=1 from=1.29u
meas tran phi1_rise   when v(xdut.phi1)=half   rise=1 from=1.29u
meas tran phi1_fall   when v(xdut.phi1)=half   fall=1 from=1.29u
meas tran phi2_rise   when v(xdut.phi2)=half   rise=1 from=1.29u
meas tran phi1e_fall  when v(xdut.phi1e)=half  fall=1 from=1.29u
meas tran phi2e_fall  when v(xdut.phi2e)=half  fall=1 from=1.29u
meas tran strobe_rise when v(xdut.strobe)=half rise=1 from=1.29u
meas tran phi2_next   when v(xdut.phi2)=half   fall=2 from=1.29u

let gap_2_to_1 = (phi1_rise - phi2_fall) * 1e9
let gap_1_to_2 = (phi2_rise - phi1_fall) * 1e9
let gaps       = vector(2)
let gaps[0]    = gap_2_to_1
let gaps[1]    = gap_1_to_2
let gap_ns     = vecmin(gaps)
let gap_max_ns = vecmax(gaps)
let phi1_ns    = (phi1_fall - phi1_rise) * 1e9
let phi2_ns    = (phi2_next - phi2_rise) * 1e9
let phi1e_lead_ns = (phi1_fall - phi1e_fall) * 1e9
let phi2e_lead_ns = (phi2_fall - phi2e_fall) * 1e9
let strobe_skew_ns = (strobe_rise - phi1_rise) * 1e9

echo "gap_ns = $&gap_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "gap_1_to_2_ns = $&gap_1_to_2"
echo "gap_2_to_1_ns = $&gap_2_to_1"
echo "phi1_ns = $&phi1_ns"
echo "phi2_ns = $&phi2_ns"
echo "phi1e_lead_ns = $&phi1e_lead_ns"
echo "phi2e_lead_ns = $&phi2e_lead_ns"
echo "strobe_skew_ns = $&strobe_skew_ns"
rusage
.endc

.end
