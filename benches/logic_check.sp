* ----------------------------------------------------------------------------
* logic_check.sp  --  transistor column logic, long carries
* ----------------------------------------------------------------------------

.include ../build/logic/column_logic.sp

* Supply
Vdd  vpwr 0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* 40 MHz phases placed as the phase generator places them at tt (phases
* bench): cycle k starts at 10 + 25 k ns, phi1 from 3.8 to 14.8 ns, phi2
* from 16.5 to 27.2 ns, 0.2 ns edges through 100 Ohm. Left out here, the
* generator's delay stages no longer set the time step.
Vphi1 phi1_source 0 pulse(0 {vdd} 13.7n 0.2n 0.2n 10.9n 25n)
Rphi1 phi1_source phi1 100
Vphi2 phi2_source 0 pulse(0 {vdd} 26.4n 0.2n 0.2n 10.5n 25n)
Rphi2 phi2_source phi2 100

* Clear in cycle 0
Vclr clr_source 0 pwl(0 {vdd} 37n {vdd} 38n 0)
Rclr clr_source clr 1k

* Enable 2 ns after the cycle starts: reset cycles 1-64, gap 65-68, signal 69-104
Ven  en_source 0 pwl(0 0 37n 0 38n {vdd} 1637n {vdd} 1638n 0
+                    1737n 0 1738n {vdd} 2637n {vdd} 2638n 0)
Ren  en_source en 1k

* Decisions 3 ns after the cycle starts, inside phi1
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

Xlogic  vpwr 0 clr en cmp phi1 phi2 dec dacp dacn
+       d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 column_logic

* switch gates on each phase, DAC select and decision loads
Cphi1   phi1   0 50f
Cphi2   phi2   0 50f
Cdacp   dacp   0 20f
Cdacn   dacn   0 20f
Cdec    dec    0 5f

* Kit logic rings under the default trapezoidal method and the counter
* slips (71 for 64 at tt). Gear costs less but let stage 0 toggle with no
* clock edge at ff, on a clock rise after a long step; trtol=1 counts right.
* KLU factors faster than the default solver here. Device bypass skips a
* settled device's evaluation: 174 against 221 s side by side at ss, the
* same counts (design failures, note 3.15).
.option trtol=1 klu bypass=1

.control
set num_threads=1
save v(vpwr)
+    v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11)
* 5 ns step limit between edges
tran 1n 2647n 0 5n

* Threshold from the supply
meas tran supply find v(vpwr) at=1n
let half = supply / 2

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

echo "count_reset = $&count_reset"
echo "count_gap = $&count_gap"
echo "count = $&count"
echo "bit_margin_v = $&bit_margin_v"
rusage
.endc

.end
