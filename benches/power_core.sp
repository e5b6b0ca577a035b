* ----------------------------------------------------------------------------
* power_core.sp  --  all-transistor channel run, its currents and count
* ----------------------------------------------------------------------------

* The including deck sets fclk, ncycles and inputs, includes the channel,
* the conditions and the sequencer's sources for that N, then this file.

* ============================================================================
* Channel, counter as transistors
* ============================================================================

XDUT vdda vddd 0 col vrefp vrefn vcm clk clr rst up en flip
+    d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 dec channel

* ============================================================================
* Run
* ============================================================================

.nodeset v(fdrep)=1.6

* Kit logic rings under the trapezoidal rule (settled nets change sign at
* every step, and a flop toggles with no clock edge). Gear alone still let
* counter stage 0 toggle back at the next clock edge, 47 ns after a 1-to-0
* toggle, at ff sample 1: 5 counts off in 16+16 cycles, 30 in five 64+64
* conversions. Gear with trtol 1, or with a 0.1 ns step, counted right;
* trtol 1 costs 1.8 times the time of gear alone. The charge tolerance
* stays at its default: at 0.1 pC, as in the conversion deck, the count
* missed by 1 to 19 at tt, ss and ff.
.option klu method=gear trtol=1
.save v(p_twarm) v(p_tcyc) v(p_period) v(p_inputs) v(vdda)
+     i(vdda) i(vddd) i(vrefp) i(vrefn) i(vcm) v(colrep) v(dec) v(en)
+     v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11)
.tran 5n {twarm+inputs*period*tcyc} 0 5n

.meas tran fclk_hz   param='fclk'
.meas tran n_cycles  param='ncycles'
.meas tran n_inputs  param='inputs'
.meas tran t_warm    param='twarm'
.meas tran n_period  param='period'
.meas tran vdd_v     param='vdd'

* ngspice runs the transient a second time for deck-level measures of a
* waveform, so those are made in .control; these sources carry the timing
VPTW  p_twarm  0 {twarm}
VPTC  p_tcyc   0 {tcyc}
VPPER p_period 0 {period}
VPIN  p_inputs 0 {inputs}

.control
set num_threads=1
run

* average currents over the conversions after warm-up
* A failed measure leaves 1 A, or 0 A when its span lies past the run's
* end, and no power is printed
let tfrom = v(p_twarm)[0]
let tto   = v(p_twarm)[0] + v(p_inputs)[0]*v(p_period)[0]*v(p_tcyc)[0]
let tend  = time[length(time)-1]
let ia_avg  = 1
let id_avg  = 1
let irp_avg = 1
let irn_avg = 1
let icm_avg = 1
meas tran ia_avg  avg i(vdda)  from=$&tfrom to=$&tto > /dev/null
meas tran id_avg  avg i(vddd)  from=$&tfrom to=$&tto > /dev/null
meas tran irp_avg avg i(vrefp) from=$&tfrom to=$&tto > /dev/null
meas tran irn_avg avg i(vrefn) from=$&tfrom to=$&tto > /dev/null
meas tran icm_avg avg i(vcm)   from=$&tfrom to=$&tto > /dev/null
let failed = (tto gt tend + 1e-12)
foreach name ia_avg id_avg irp_avg irn_avg icm_avg
  let failed = failed + ($name eq 1) + ($name eq 0)
end

* supplies, then charge from the references at their source levels
let vsupply  = v(vdda)[0]
let power_uw = -1e6*(vsupply*(ia_avg+id_avg) + 1.1*irp_avg + 0.2*irn_avg + 0.7*icm_avg)
if failed > 0
  echo "power: a current measure failed"
else
  echo "power_uw = $&power_uw"
end

wrdata power.dat v(colrep) v(dec) v(en)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11)
rusage
.endc

.end
