comparator: 1 mV decisions at 0.475, 0.70 and 0.925 V common mode
* ----------------------------------------------------------------------------
* comparator.sp  --  comparator decision time and preamp current
* ----------------------------------------------------------------------------

.include ../spice/comparator.sp
.include ../spice/bias.sp

* supplies
VVDDA   VDDA    VSS     {vdd}
VVDDD   VDDD    VSS     {vdd}
VVSS    VSS     0       0

* bias block on its own supply source, so preamp_ua is the comparator's
* alone; its OTA output sinks into the level of the OTA's bias diode
VVBIAS  VDDAB   VSS     {vdd}
XBIAS   VDDAB   VSS     IBOTA   IBCMP   bias
VIBOTA  IBOTA   VSS     {vdd-0.7}
VIBCMP  IBIAS   IBCMP   0
CWIBO   IBOTA   VSS     10f
CWIBC   IBCMP   VSS     10f

* strobe, phi1e-like: rises at 100 ns + k 100 ns, high 45 ns
VSTROBE STROBES VSS     pulse(0 {vdd} 99.9n 0.2n 0.2n 44.8n 100n)
RSTROBE STROBES STROBE  100

* threshold: 0.70 V, then 0.475 V, then 0.925 V
VINN    INNS    VSS     pwl(0 0.700  1172.5n 0.700  1173n 0.475  1772.5n 0.475  1773n 0.925)
RINN    INNS    INN     50

* input: steps mid reset phase; cycle 0 sets the latch, then outcomes alternate
* so that every decision moves Q; +-200 mV cycles test overload recovery
VINP    INPS    VSS     pwl(0n 0.6900  172.5n 0.6900  173n 0.7010  272.5n 0.7010  273n 0.6990  372.5n 0.6990
+ 373n 0.7010  472.5n 0.7010  473n 0.6990  572.5n 0.6990  573n 0.9000  672.5n 0.9000  673n 0.6990
+ 772.5n 0.6990  773n 0.7010  872.5n 0.7010  873n 0.5000  972.5n 0.5000  973n 0.7010
+ 1072.5n 0.7010  1073n 0.6990  1172.5n 0.6990  1173n 0.4760  1272.5n 0.4760  1273n 0.4740
+ 1372.5n 0.4740  1373n 0.4760  1472.5n 0.4760  1473n 0.4740  1572.5n 0.4740  1573n 0.4760
+ 1672.5n 0.4760  1673n 0.4740  1772.5n 0.4740  1773n 0.9260  1872.5n 0.9260  1873n 0.9240
+ 1972.5n 0.9240  1973n 0.9260  2072.5n 0.9260  2073n 0.9240  2172.5n 0.9240  2173n 0.9260
+ 2272.5n 0.9260  2273n 0.9240)

* integrator output stand-in: OTA output resistance and phi1 load
RINP    INPS    INP     1k
CINP    INP     VSS     1p

XDUT    VDDA VDDD VSS INP INN STROBE IBIAS Q QB DONE comparator

* output loads, one kit inverter each
XLOADQ  Q       VSS VSS VDDD VDDD QLOAD  sky130_fd_sc_hd__inv_1
XLOADQB QB      VSS VSS VDDD VDDD QBLOAD sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(strobe) v(q) v(qb) v(inp) v(inps) v(vddd) i(vvdda) i(vibcmp) i(vibota)
tran 20p 2360n
let kickv = v(inp) - v(inps)

meas tran supply FIND v(vddd) AT=50n > /dev/null
let half    = supply/2
let period  = 100n
let first   = 100n
let cycles  = 23
compose expected values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0

let worst   = 0
let wrong   = 0
let kick    = 0
let k       = 0
while k lt cycles
  let tk    = first + k*period
  let from  = tk - 5n
  let check = tk + 30n
  let till  = tk + 10n

  * decision: Q sampled 30 ns into evaluation
  let bad    = 0
  let qlevel = -1
  meas tran qlevel FIND v(q) AT=$&check > /dev/null
  let bit = qlevel gt half
  if qlevel lt -0.5
    let bad = 1
  end
  if bit ne expected[k]
    let bad = 1
  end

  * delay to the later of Q and QB, cycle 0 excepted (unknown start)
  if k gt 0
    let tstrobe = -1
    let tq      = -1
    let tqb     = -1
    meas tran tstrobe WHEN v(strobe)=$&half RISE=1 FROM=$&from > /dev/null
    meas tran tq      WHEN v(q)=$&half      CROSS=1 FROM=$&from > /dev/null
    meas tran tqb     WHEN v(qb)=$&half     CROSS=1 FROM=$&from > /dev/null
    if tstrobe lt 0 or tq lt 0 or tqb lt 0
      let bad = 1
    else
      let delay = tq - tstrobe
      if tqb gt tq
        let delay = tqb - tstrobe
      end
      if delay gt 40n
        let bad = 1
      else
        if delay gt worst
          let worst = delay
        end
      end
    end
  end
  let wrong = wrong + bad

  * kickback: INP against its source in the first 10 ns of evaluation
  let kmax = -1
  let kmin = 1
  meas tran kmax MAX kickv FROM=$&tk TO=$&till > /dev/null
  meas tran kmin MIN kickv FROM=$&tk TO=$&till > /dev/null
  if kmax gt kick
    let kick = kmax
  end
  if 0 - kmin gt kick
    let kick = 0 - kmin
  end
  let k = k + 1
end

* preamp: comparator VDDA current, averaged over 20 cycles
let ia = 1
meas tran ia AVG i(vvdda) FROM=300n TO=2300n > /dev/null

* bias block outputs, sunk from the preamp mirror and the OTA level
let ibc = -1
let ibo = 1
meas tran ibc AVG i(vibcmp) FROM=300n TO=2300n > /dev/null
meas tran ibo AVG i(vibota) FROM=300n TO=2300n > /dev/null

let decide_ns       = worst*1e9
let wrong_decisions = wrong
let preamp_ua       = -ia*1e6
let kickback_uv     = kick*1e6
let ibcmp_ua        = ibc*1e6
let ibota_ua        = -ibo*1e6
if ia gt 0
  let preamp_ua = -1
end
if ibc lt 0
  let ibcmp_ua = -1
end
if ibo gt 0
  let ibota_ua = -1
end
if worst eq 0
  let decide_ns = 1000
end
echo "decide_ns = $&decide_ns"
echo "wrong_decisions = $&wrong_decisions"
echo "preamp_ua = $&preamp_ua"
echo "kickback_uv = $&kickback_uv"
echo "ibcmp_ua = $&ibcmp_ua"
echo "ibota_ua = $&ibota_ua"
.endc

.end
