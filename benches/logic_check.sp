* ----------------------------------------------------------------------------
* logic_check.sp  --  phases and transistor counter, long carries
* ----------------------------------------------------------------------------

.include ../build/logic/phase_gen.sp
.include ../build/logic/column_logic.sp

* Supply
Vdd  vpwr 0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus, 1 ns edges through 1 kOhm
* ----------------------------------------------------------------------------

* 40 MHz clock, first rise at 10 ns, cycle k rises at 10 + 25 k ns
Vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 11.5n 25n)
Rclk clk_source clk 1k

* Clear in cycle 0
Vclr clr_source 0 pwl(0 {vdd} 37n {vdd} 38n 0)
Rclr clr_source clr 1k

* Enable 2 ns after the clock rises: reset cycles 1-64, gap 65-68, signal 69-104
Ven  en_source 0 pwl(0 0 37n 0 38n {vdd} 1637n {vdd} 1638n 0
+                    1737n 0 1738n {vdd} 2637n {vdd} 2638n 0)
Ren  en_source en 1k

* Decisions 3 ns after the clock rises
* reset: 64 x 1, count 63 to 64 in cycle 64, count_reset = 64
* gap: 1 1 1 1, not counted; first inversion, count_gap = -65
* signal: 1 1 0, 16 x 1, 0, 15 x 1, 0 (33 high); -33 to -32 in cycle 103
* second inversion: count = 64 - 33 = 31
Vcmp cmp_source 0 pwl(0 0 38n 0 39n {vdd} 1788n {vdd} 1789n 0 1813n 0 1814n {vdd}
+                     2213n {vdd} 2214n 0 2238n 0 2239n {vdd} 2613n {vdd} 2614n 0)
Rcmp cmp_source cmp 1k

* ----------------------------------------------------------------------------
* Blocks and loads
* ----------------------------------------------------------------------------

Xphases vpwr 0 clk phi1 phi1e phi2 phi2e strobe phase_gen
Xlogic  vpwr 0 clr en cmp phi1 phi2 dec dacp dacn
+       d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 column_logic

* switch gates on each phase, comparator latch on the strobe
Cphi1   phi1   0 50f
Cphi1e  phi1e  0 50f
Cphi2   phi2   0 50f
Cphi2e  phi2e  0 50f
Cstrobe strobe 0 20f
Cdacp   dacp   0 20f
Cdacn   dacn   0 20f
Cdec    dec    0 5f

* Kit logic rings under the default trapezoidal method and the counter
* slips (71 for 64 at tt). Gear costs less but let stage 0 toggle with no
* clock edge at ff, on a clock rise after a long step; trtol=1 counts right.
* KLU factors faster than the default solver here.
.option trtol=1 klu

.control
set num_threads=1
save v(vpwr) v(phi1) v(phi1e) v(phi2) v(phi2e) v(strobe)
+    v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11)
* 5 ns step limit between edges
tran 1n 2647n 0 5n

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

* Counts: before the first enable fall, end of the gap, end
* Bit 11 is the sign; a failed read leaves -1 V and voids all three counts
let count_reset  = 0
let count_gap    = 0
let count        = 0
let bit_margin_v = supply
let failed_reads = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11
  let weight = 2^$n
  if $n = 11
    let weight = -2048
  end
  let r1 = -1
  let r2 = -1
  let r3 = -1
  meas tran r1 find v(d$n) at=1637n
  meas tran r2 find v(d$n) at=1736n
  meas tran r3 find v(d$n) at=2646n
  let count_reset  = count_reset + weight * (r1 gt half)
  let count_gap    = count_gap   + weight * (r2 gt half)
  let count        = count       + weight * (r3 gt half)
  let failed_reads = failed_reads + (r1 lt -0.5) + (r2 lt -0.5) + (r3 lt -0.5)
  let reads    = vector(3)
  let reads[0] = r1
  let reads[1] = r2
  let reads[2] = r3
  let nearest  = vecmin(abs(reads - half))
  if nearest < bit_margin_v
    let bit_margin_v = nearest
  end
end
if failed_reads > 0
  let count_reset  = 4096
  let count_gap    = 4096
  let count        = 4096
  let bit_margin_v = 0
end

echo "gap_ns = $&gap_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "gap_1_to_2_ns = $&gap_1_to_2"
echo "gap_2_to_1_ns = $&gap_2_to_1"
echo "phi1_ns = $&phi1_ns"
echo "phi2_ns = $&phi2_ns"
echo "phi1e_lead_ns = $&phi1e_lead_ns"
echo "phi2e_lead_ns = $&phi2e_lead_ns"
echo "strobe_skew_ns = $&strobe_skew_ns"
echo "count_reset = $&count_reset"
echo "count_gap = $&count_gap"
echo "count = $&count"
echo "bit_margin_v = $&bit_margin_v"
rusage
.endc

.end
