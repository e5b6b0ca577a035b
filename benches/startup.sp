* ----------------------------------------------------------------------------
* startup.sp  --  bias start-up from a 1 us supply ramp
* ----------------------------------------------------------------------------

.include ../spice/ota.sp
.include ../spice/bias.sp

* ----------------------------------------------------------------------------
* Supplies ramp from 0, every node starts at 0
* ----------------------------------------------------------------------------
vdda      vdda       0          pwl(0 0 1u {vdd})
vcm       vcm        0          pwl(0 0 1u 0.70)

* ----------------------------------------------------------------------------
* Bias with the OTA and a comparator-like diode as loads
* ----------------------------------------------------------------------------
xbias     vdda       0          ibota      ibcmp      bias
vprobe    ota_bias   ibota      0
xota      vdda       0          vcm        out        out        ota_bias   ota
xmcmp     ibcmp      ibcmp      vdda       vdda       sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cout      out        0          0.95p

.tran 5n 10u uic

.control
set noaskquit
set valid = 1
run
* settle_us is the last upward crossing of 90 % of the final current, so a
* current that dips below the band later restarts the count.
let settle_us = 0
let ibias_ua = 0
meas tran ibias_final avg i(vprobe) from=9u to=10u
let threshold = 0.9*ibias_final
meas tran t_settle when i(vprobe)=$&threshold rise=last
let settle_us = t_settle*1e6
let ibias_ua = ibias_final*1e6
if ibias_ua < 1
  echo "bias did not start"
  set valid = 0
end
if settle_us <= 0
  echo "no settling time measured"
  set valid = 0
end
if $valid = 1
  echo "settle_us = $&settle_us"
  echo "ibias_ua = $&ibias_ua"
end
.endc

.end
