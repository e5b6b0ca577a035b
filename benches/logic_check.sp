* ----------------------------------------------------------------------------
* logic_check.sp  --  phases and one short conversion of the column logic
* ----------------------------------------------------------------------------

.include ../build/logic/phase_gen.sp
.include ../build/logic/column_logic.sp

* Supply
Vdd  vpwr 0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus, 1 ns edges through 1 kOhm
* ----------------------------------------------------------------------------

* 10 MHz clock, first rise at 20 ns, cycle k rises at 20 + 100 k ns
Vclk clk_source 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
Rclk clk_source clk 1k

* Clear in cycle 0
Vclr clr_source 0 pwl(0 {vdd} 122n {vdd} 123n 0)
Rclr clr_source clr 1k

* Enable 2 ns after the clock rises: reset cycles 1-8, gap 9-12, signal 13-20
Ven  en_source 0 pwl(0 0 122n 0 123n {vdd} 922n {vdd} 923n 0 1322n 0 1323n {vdd} 2122n {vdd} 2123n 0)
Ren  en_source en 1k

* Decisions 8 ns after the clock rises
* reset 1 0 0 1 0 1 0 0 (3), gap 1 1 1 1, signal 1 1 0 1 1 1 0 1 (6), count 3 - 6 = -3
Vcmp cmp_source 0 pwl(0 0 28n 0 29n {vdd} 228n {vdd} 229n 0 428n 0 429n {vdd} 528n {vdd} 529n 0
+                     628n 0 629n {vdd} 728n {vdd} 729n 0 928n 0 929n {vdd} 1528n {vdd} 1529n 0
+                     1628n 0 1629n {vdd} 1928n {vdd} 1929n 0 2028n 0 2029n {vdd})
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

* Phase edges take about 0.1 ns: with the default truncation error the
* steps straddle them and the gaps read up to 0.2 ns long
.option trtol=1

.control
save v(clk) v(phi1) v(phi1e) v(phi2) v(phi2e) v(strobe) v(vpwr) i(Vdd)
+    v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11)
tran 0.2n 2300n

* Threshold from the supply
meas tran supply find v(vpwr) at=1n
let half = supply / 2

* Gaps and widths in cycle 4 (clock rises at 420 ns)
meas tran phi2_fall  when v(phi2)=half  fall=5
meas tran phi1_rise  when v(phi1)=half  rise=5
meas tran phi1_fall  when v(phi1)=half  fall=5
meas tran phi2_rise  when v(phi2)=half  rise=5
meas tran phi1e_rise when v(phi1e)=half rise=5
meas tran phi1e_fall when v(phi1e)=half fall=5
meas tran phi2e_fall when v(phi2e)=half fall=5
meas tran strobe_rise when v(strobe)=half rise=5
meas tran phi2_next  when v(phi2)=half  fall=6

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

* Count after the first enable fall (one's complement of the reset count) and at the end
meas tran g0  find v(d0)  at=1200n
meas tran g1  find v(d1)  at=1200n
meas tran g2  find v(d2)  at=1200n
meas tran g3  find v(d3)  at=1200n
meas tran g4  find v(d4)  at=1200n
meas tran g5  find v(d5)  at=1200n
meas tran g6  find v(d6)  at=1200n
meas tran g7  find v(d7)  at=1200n
meas tran g8  find v(d8)  at=1200n
meas tran g9  find v(d9)  at=1200n
meas tran g10 find v(d10) at=1200n
meas tran g11 find v(d11) at=1200n
let count_gap = (g0 gt half) + 2 * (g1 gt half) + 4 * (g2 gt half) + 8 * (g3 gt half)
+         + 16 * (g4 gt half) + 32 * (g5 gt half) + 64 * (g6 gt half) + 128 * (g7 gt half)
+         + 256 * (g8 gt half) + 512 * (g9 gt half) + 1024 * (g10 gt half) - 2048 * (g11 gt half)

meas tran b0  find v(d0)  at=2290n
meas tran b1  find v(d1)  at=2290n
meas tran b2  find v(d2)  at=2290n
meas tran b3  find v(d3)  at=2290n
meas tran b4  find v(d4)  at=2290n
meas tran b5  find v(d5)  at=2290n
meas tran b6  find v(d6)  at=2290n
meas tran b7  find v(d7)  at=2290n
meas tran b8  find v(d8)  at=2290n
meas tran b9  find v(d9)  at=2290n
meas tran b10 find v(d10) at=2290n
meas tran b11 find v(d11) at=2290n
let count = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half) + 8 * (b3 gt half)
+         + 16 * (b4 gt half) + 32 * (b5 gt half) + 64 * (b6 gt half) + 128 * (b7 gt half)
+         + 256 * (b8 gt half) + 512 * (b9 gt half) + 1024 * (b10 gt half) - 2048 * (b11 gt half)

* Distance of the worst bit from the threshold
let levels = vector(12)
let levels[0]  = b0
let levels[1]  = b1
let levels[2]  = b2
let levels[3]  = b3
let levels[4]  = b4
let levels[5]  = b5
let levels[6]  = b6
let levels[7]  = b7
let levels[8]  = b8
let levels[9]  = b9
let levels[10] = b10
let levels[11] = b11
let bit_margin_v = vecmin(abs(levels - half))

* Supply power over the conversion
meas tran supply_current avg i(Vdd) from=120n to=2220n
let power_uw = -supply_current * supply * 1e6

echo "gap_ns = $&gap_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "gap_1_to_2_ns = $&gap_1_to_2"
echo "gap_2_to_1_ns = $&gap_2_to_1"
echo "phi1_ns = $&phi1_ns"
echo "phi2_ns = $&phi2_ns"
echo "phi1e_lead_ns = $&phi1e_lead_ns"
echo "phi2e_lead_ns = $&phi2e_lead_ns"
echo "strobe_skew_ns = $&strobe_skew_ns"
echo "count_gap = $&count_gap"
echo "count = $&count"
echo "bit_margin_v = $&bit_margin_v"
echo "power_uw = $&power_uw"
.endc

.end
