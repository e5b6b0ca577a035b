* ----------------------------------------------------------------------------
* ota_loop.sp  --  loop gain in phi2, phi1 hold and reset
* ----------------------------------------------------------------------------

.include ../spice/channel.sp

* The loop is broken between the switch side of VG and the OTA input with
* a series voltage probe and a shunt current probe; two AC runs give the
* loop gain with both sides loaded: T = -(V1^2 + V2 I1 - V1)/(V1^2 + V2 I1),
* V1 and I1 from the voltage run, V2 from the current run.

VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vdd}
VREFP refp_s 0 1.10
VREFN refn_s 0 0.20
VCM   vcm_s  0 0.70
VCOL  col_s  0 0.65
VHI   hi     0 {vdd}
RREFP refp_s vrefp 50
RREFN refn_s vrefn 50
RVCM  vcm_s  vcm   50
RCOL  col_s  col   1k

* ============================================================================
* Three configurations
* ============================================================================

* phi2: top plates on VG, Cs and Cr bottoms on VREFN; L sets the DC point
* only (a resistor this large would be swamped by gmin)
XP2  vdda vddd 0 col vrefp vrefn vcm vg2 vo2 out2 0 0 hi hi 0 hi 0 hi 0 0 q2 qb2 channel_analog
VT2  vo2 vg2 DC 0 AC 1
IT2  0 vo2 DC 0 AC 0
LD2  out2 vo2 1e6

* phi1 hold: top plates on VCM, Cf alone across the OTA
XP1  vdda vddd 0 col vrefp vrefn vcm vg1 vo1 out1 hi hi 0 0 hi hi 0 hi 0 0 q1 qb1 channel_analog
VT1  vo1 vg1 DC 0 AC 1
IT1  0 vo1 DC 0 AC 0
LD1  out1 vo1 1e6

* reset: Cf shorted, EN low; strobe high sets the hold load latch
XPR  vdda vddd 0 col vrefp vrefn vcm vgr vor outr hi hi 0 0 hi 0 0 hi hi 0 qr qbr channel_analog
VTR  vor vgr DC 0 AC 1
ITR  0 vor DC 0 AC 0

* ============================================================================
* Run
* ============================================================================

.control
ac dec 40 1k 10G
let v1_2 = v(vo2)
let i1_2 = -i(vt2)
let v1_1 = v(vo1)
let i1_1 = -i(vt1)
let v1_r = v(vor)
let i1_r = -i(vtr)
alter vt2 acmag=0
alter vt1 acmag=0
alter vtr acmag=0
alter it2 acmag=1
alter it1 acmag=1
alter itr acmag=1
ac dec 40 1k 10G
let t2 = -(ac1.v1_2^2 + v(vo2)*ac1.i1_2 - ac1.v1_2)/(ac1.v1_2^2 + v(vo2)*ac1.i1_2)
let t1 = -(ac1.v1_1^2 + v(vo1)*ac1.i1_1 - ac1.v1_1)/(ac1.v1_1^2 + v(vo1)*ac1.i1_1)
let tr = -(ac1.v1_r^2 + v(vor)*ac1.i1_r - ac1.v1_r)/(ac1.v1_r^2 + v(vor)*ac1.i1_r)
let t2db = db(t2)
let t1db = db(t1)
let trdb = db(tr)
let t2ph = 180/pi*cph(t2)
let t1ph = 180/pi*cph(t1)
let trph = 180/pi*cph(tr)
meas ac fu_phi2  when t2db=0 fall=1
meas ac fu_hold  when t1db=0 fall=1
meas ac fu_reset when trdb=0 fall=1
meas ac ph_phi2  find t2ph at=fu_phi2
meas ac ph_hold  find t1ph at=fu_hold
meas ac ph_reset find trph at=fu_reset
meas ac loop_gain_phi2_1khz_db find t2db at=1e3
let pm_phi2  = 180 + ph_phi2
let pm_hold  = 180 + ph_hold
let pm_reset = 180 + ph_reset
let fu_phi2_mhz  = fu_phi2/1e6
let fu_hold_mhz  = fu_hold/1e6
let fu_reset_mhz = fu_reset/1e6
* the phase is unwrapped from 1 kHz, near the L and Cf resonance, so each
* margin is brought back into (-180, 180]
while pm_phi2 gt 180
  let pm_phi2 = pm_phi2 - 360
end
while pm_hold gt 180
  let pm_hold = pm_hold - 360
end
while pm_reset gt 180
  let pm_reset = pm_reset - 360
end
while pm_phi2 le -180
  let pm_phi2 = pm_phi2 + 360
end
while pm_hold le -180
  let pm_hold = pm_hold + 360
end
while pm_reset le -180
  let pm_reset = pm_reset + 360
end
let phase_margin_deg = pm_phi2
if pm_hold lt phase_margin_deg
  let phase_margin_deg = pm_hold
end
if pm_reset lt phase_margin_deg
  let phase_margin_deg = pm_reset
end
print pm_phi2 pm_hold pm_reset fu_phi2_mhz fu_hold_mhz fu_reset_mhz
print phase_margin_deg
.endc

.end
