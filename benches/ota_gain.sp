* ----------------------------------------------------------------------------
* ota_gain.sp  --  OTA DC gain across the output swing
* ----------------------------------------------------------------------------

.include ../spice/ota.sp
.include ../spice/bias.sp

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vdda      vdda       0          {vdd}
vota      vdda       vdda_ota   0
vcm       vcm        0          0.70

* ----------------------------------------------------------------------------
* Bias and OTA, phi2 load
* ----------------------------------------------------------------------------
xbias     vdda       0          ibota      ibcmp      bias
vibcmp    ibcmp      0          {vdd-0.7}
xota      vdda_ota   0          vcm        inn        out        ibota      ota

* Cf in series with Cs + Cr + VG parasitics, then comparator and wiring
cf        out        vg_load    2p
cvg       vg_load    0          1.3p
rvg       vg_load    vcm        1e12
cout      out        0          0.16p

* ----------------------------------------------------------------------------
* Output servo
* ----------------------------------------------------------------------------
* The servo holds OUT at the level of vlevel through a 1e12 s time constant,
* so the small-signal drive at 10 Hz reaches INN alone.
vlevel    level      0          0.70
bservo    servo      0          v = 0.7 + 100*(v(out) - v(level))
rservo    servo      inn        1e12
cservo    inn        drive      1
vdrive    drive      0          dc 0 ac 1

.control
set noaskquit
set valid = 1
set gain_least = 1000
set gain_low = 0
set gain_high = 0

* Each analysis starts from an empty plot list, so a failed one leaves the
* guard values below in place and not the figures of the previous level.
foreach level 0.475 0.55 0.625 0.70 0.775 0.85 0.925
  destroy all
  let level_error = 1
  let gain_here = 0
  alter vlevel dc = $level
  op
  let level_error = abs(v(out) - $level)
  if level_error > 0.005
    echo "servo missed $level V by $&level_error V"
    set valid = 0
  end
  ac lin 1 10 10
  let gain_here = db(v(out)/v(inn))
  if gain_here < 1
    echo "no gain measured at $level V"
    set valid = 0
  end
  echo "gain at $level V: $&gain_here dB"
  if gain_here < $gain_least
    set gain_least = $&gain_here
  end
  if $level = 0.475
    set gain_low = $&gain_here
  end
  if $level = 0.925
    set gain_high = $&gain_here
  end
end

destroy all
let iota_ua = 0
alter vlevel dc = 0.7
tran 1n 1u
meas tran iota avg i(vota) from=0.5u to=1u
let iota_ua = iota*1e6
if iota_ua < 1
  echo "no OTA current measured"
  set valid = 0
end

if $valid = 1
  echo "gain_db = $gain_least"
  echo "gain_db_at_low = $gain_low"
  echo "gain_db_at_high = $gain_high"
  echo "iota_ua = $&iota_ua"
end
.endc

.end
