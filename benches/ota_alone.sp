ota_alone: OTA DC gain on its own, IBIAS from an ideal sink
* ----------------------------------------------------------------------------
* ota_alone.sp  --  OTA DC gain across the swing, ideal bias
* ----------------------------------------------------------------------------

.include ../spice/ota.sp

* ----------------------------------------------------------------------------
* Supply, input common mode, bias
* ----------------------------------------------------------------------------
vdda      vdda       0          {vdd}
vcm       vcm        0          0.70

* the bias block's output at tt
ibias     ibias      0          5u

* ----------------------------------------------------------------------------
* OTA and phi2 load
* ----------------------------------------------------------------------------
xota      vdda       0          vcm        inn        out        ibias      ota

* Cf in series with Cs + Cr + VG parasitics, then comparator and wiring
cf        out        vg_load    2p
cvg       vg_load    0          1.3p
rvg       vg_load    vcm        1e12
cout      out        0          0.16p

* ----------------------------------------------------------------------------
* Output servo
* ----------------------------------------------------------------------------
* A 1e12 s loop sets the operating point at the level; at 10 Hz only the
* AC drive through cservo reaches INN.
vlevel    level      0          0.70
bservo    servo      0          v = 0.7 + 100*(v(out) - v(level))
rservo    servo      inn        1e12
cservo    inn        drive      1
vdrive    drive      0          dc 0 ac 1

.control
set num_threads=1
set noaskquit
set valid = 1
set least = 1000

* Every analysis starts on an empty plot list, so a level that fails
* leaves the guards and no figure of the level before.
foreach level 0.475 0.55 0.625 0.70 0.775 0.85 0.925
  destroy all
  let miss = 1
  let gain = 0
  alter vlevel dc = $level
  op
  let miss = abs(v(out) - $level)
  if miss > 0.005
    echo "servo off $level V by $&miss V"
    set valid = 0
  end
  ac lin 1 10 10
  let gain = db(v(out)/v(inn))
  if gain < 1
    echo "no gain at $level V"
    set valid = 0
  end
  echo "gain at $level V: $&gain dB"
  if gain < $least
    set least = $&gain
  end
end

if $valid = 1
  echo "gain_db = $least"
else
  echo "error: a level failed, no gain figure"
end
.endc

.end
