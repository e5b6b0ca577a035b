* ----------------------------------------------------------------------------
* phases.sp  --  non-overlapping phases from the kit delay cells
* ----------------------------------------------------------------------------

.include ../build/logic/phase_gen.sp

* Supply
Vdd  vpwr 0 {vdd}

* 40 MHz clock, 1 ns edges through 1 kOhm, first rise at 10 ns
Vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 11.5n 25n)
Rclk clk_source clk 1k

Xphases vpwr 0 clk phi1 phi1e phi2 phi2e strobe phase_gen

* switch gates on each phase, comparator latch on the strobe
Cphi1   phi1   0 50f
Cphi1e  phi1e  0 50f
Cphi2   phi2   0 50f
Cphi2e  phi2e  0 50f
Cstrobe strobe 0 20f

* Phase edges take about 0.1 ns: with the default truncation error the
* steps straddle them and the gaps read up to 0.2 ns long
.option trtol=1 klu

.control
set num_threads=1
save v(vpwr) v(phi1) v(phi1e) v(phi2) v(phi2e) v(strobe)
tran 0.1n 160n 0 1n

* Threshold from the supply
meas tran supply find v(vpwr) at=1n
let half = supply / 2

* Gaps and widths in cycle 4 (clock rises at 110 ns)
* A missed crossing leaves 1 s and fails the gap rows
let phi2_fall   = 1
let phi1_rise   = 1
let phi1_fall   = 1
let phi2_rise   = 1
let phi1e_fall  = 1
let phi2e_fall  = 1
let strobe_rise = 1
let phi2_next   = 1
meas tran phi2_fall   when v(phi2)=half   fall=5
meas tran phi1_rise   when v(phi1)=half   rise=5
meas tran phi1_fall   when v(phi1)=half   fall=5
meas tran phi2_rise   when v(phi2)=half   rise=5
meas tran phi1e_fall  when v(phi1e)=half  fall=5
meas tran phi2e_fall  when v(phi2e)=half  fall=5
meas tran strobe_rise when v(strobe)=half rise=5
meas tran phi2_next   when v(phi2)=half   fall=6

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
