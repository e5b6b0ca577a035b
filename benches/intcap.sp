intcap: Cs, Cr and Cf from plate currents at 1 MHz
* ----------------------------------------------------------------------------
* intcap.sp  --  integrator capacitor ratios from plate currents
* ----------------------------------------------------------------------------

.include ../spice/intcap.sp

* One array a bottom plate: each copy drives one plate, so a ratio takes
* only the coupling into its own top plate. Top plates sit at mid supply
* on 0 V sources, bottom plates at mid supply with 1 V of AC.
VVSS    VSS     0       0

* Cs driven
VSB1    SB1     0       {vdd/2} ac 1
VST1    ST1     0       {vdd/2}
VRB1    RB1     0       {vdd/2}
VRT1    RT1     0       {vdd/2}
VFA1    FA1     0       {vdd/2}
VFB1    FB1     0       {vdd/2}
XCS     SB1 ST1 RB1 RT1 FA1 FB1 VSS intcap

* Cr driven
VSB2    SB2     0       {vdd/2}
VST2    ST2     0       {vdd/2}
VRB2    RB2     0       {vdd/2} ac 1
VRT2    RT2     0       {vdd/2}
VFA2    FA2     0       {vdd/2}
VFB2    FB2     0       {vdd/2}
XCR     SB2 ST2 RB2 RT2 FA2 FB2 VSS intcap

* Cf driven
VSB3    SB3     0       {vdd/2}
VST3    ST3     0       {vdd/2}
VRB3    RB3     0       {vdd/2}
VRT3    RT3     0       {vdd/2}
VFA3    FA3     0       {vdd/2} ac 1
VFB3    FB3     0       {vdd/2}
XCF     SB3 ST3 RB3 RT3 FA3 FB3 VSS intcap

.control
set num_threads=1
save i(vst1) i(vrt2) i(vfb3)
ac lin 1 1meg 1meg

* capacitance from the top plate's current, I = 2 pi f C V
let w  = 2*pi*1e6
let cs = mag(i(vst1))/w
let cr = mag(i(vrt2))/w
let cf = mag(i(vfb3))/w

* a missing or dead plate prints no figure
let ok = 1
if length(cs) ne 1 or length(cr) ne 1 or length(cf) ne 1
  let ok = 0
end
if cs lt 1e-13 or cr lt 1e-13 or cf lt 1e-13
  let ok = 0
end
if ok eq 1
  let cs_ff           = cs*1e15
  let cr_ff           = cr*1e15
  let cf_ff           = cf*1e15
  let cr_cs_error_pct = 100*abs(cr/cs - 1)
  let a_error_pct     = 100*abs((cs/cf)/0.25 - 1)
  echo "cs_ff = $&cs_ff"
  echo "cr_ff = $&cr_ff"
  echo "cf_ff = $&cf_ff"
  echo "cr_cs_error_pct = $&cr_cs_error_pct"
  echo "a_error_pct = $&a_error_pct"
else
  echo "intcap: no plate current measured"
end
.endc

.end
