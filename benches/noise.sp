* ----------------------------------------------------------------------------
* noise.sp  --  input-referred noise per conversion, .noise estimate
* ----------------------------------------------------------------------------

.include ../spice/channel.sp

* An estimate from .noise: ngspice has no periodic noise analysis. Each
* phase's network is held static and its noise integrated from 1 kHz to
* 100 GHz, the variance that the phase samples. Both phases read the charge
* that leaves with the top plates when their early switch opens,
* Cs V(top,csb) + Cr V(top,crb), over Cs: q1 against VCM in phi1, q2
* against VG in phi2. White parts weigh 2/N a cycle. Below fclk/2, q2's
* density above its floor (its least density up to fclk/2) is flicker,
* correlated from cycle to cycle, and weighs the conversion's transfer
*   |H(f)|^2 = 4 sin^2(pi f M/fclk) sin^2(pi f N/fclk) / (N sin(pi f/fclk))^2
* for N cycles a phase and M cycles between the phases' starts. The pixel
* is left out; COL comes from an ideal source.

* drawn, intcap: 2 units of 250 fF each
.param cs_drawn = 0.5p
.param cr_drawn = 0.5p

VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vdd}
VREFP refp_s 0 1.10
VREFN refn_s 0 0.20
VCM   vcm_s  0 0.70
VHI   hi     0 {vdd}
RREFP refp_s vrefp 50
RREFN refn_s vrefn 50
RVCM  vcm_s  vcm   50

* read back by the run
VPCS  pcs 0 {cs_drawn}
VPCR  pcr 0 {cr_drawn}
BTK   tk  0 V = temper + 273.15

* ============================================================================
* phi1, sampling
* ============================================================================

VCOL1 col1 0 DC 0.65 AC 1
XS1   vdda vddd 0 col1 vrefp vrefn vcm vg1 vg1 out1 hi hi 0 0 0 hi 0 hi 0 0 q1 qb1 channel_analog
LD1   out1 vg1 1e6
ECS1  qs1 0   xs1.top xs1.csb 1
ECR1  qt1 qs1 xs1.top xs1.crb {cr_drawn/cs_drawn}

* ============================================================================
* phi2, transfer
* ============================================================================

VCOL2 col2 0 DC 0.65 AC 1
XS2   vdda vddd 0 col2 vrefp vrefn vcm vg2 vg2 out2 0 0 hi hi 0 hi 0 hi 0 0 q2 qb2 channel_analog
LD2   out2 vg2 1e6
ECS2  qs2 0   xs2.top xs2.csb 1
ECR2  qt2 qs2 xs2.top xs2.crb {cr_drawn/cs_drawn}

* ============================================================================
* Run
* ============================================================================

.control
set noaskquit
set valid = 1
* clock 10 MHz, N = 64, M = N + 4
set fclk = 10e6
set ncyc = 64
set mgap = 68
* flicker sweep, 1 kHz steps up to fclk/2
set nlin = 5000

* Each analysis starts from an empty plot list, so a failed one leaves the
* guard values below in place.

* temperature and drawn capacitors
destroy all
let tk = 0
let cs = 0
let cr = 0
op
let tk = v(tk)
let cs = v(pcs)
let cr = v(pcr)
if tk < 200
  echo "no run temperature"
  set valid = 0
end
if cs < 1e-15
  echo "no drawn Cs"
  set valid = 0
end
let ktc = sqrt(1.380649e-23*tk*(cs + cr))/cs
set ktc = "$&ktc"

* phi1, white
destroy all
let q1 = 0
noise v(qt1) vcol1 dec 20 1k 100G
let q1 = onoise_total
if q1 < 1e-7
  echo "no phi1 noise"
  set valid = 0
end
set q1 = "$&q1"

* phi2, all of it
destroy all
let q2 = 0
noise v(qt2) vcol2 dec 20 1k 100G
let q2 = onoise_total
if q2 < 1e-7
  echo "no phi2 noise"
  set valid = 0
end
set q2 = "$&q2"

* phi2 up to fclk/2 on a linear grid, fine against the lobes of |H|^2
destroy all
let flo = 0
let fhi = 0
let excess = -1
let flicker2 = -1
let white_weight = 0
noise v(qt2) vcol2 lin $nlin 1k 5meg
setplot noise1
let f = frequency
let flo = f[0]
let fhi = f[length(f) - 1]
let sd = onoise_spectrum^2
* floor: least density up to fclk/2
let floor = vecmin(sd)
let over = sd - floor
let h2 = 4*(sin(pi*f*$mgap/$fclk)*sin(pi*f*$ncyc/$fclk)/($ncyc*sin(pi*f/$fclk)))^2
let iover = integ(over)
let iflick = integ(over*h2)
let ih2 = integ(h2)
let excess = iover[length(f) - 1]
let flicker2 = iflick[length(f) - 1]
* |H|^2 averages 2/N up to fclk/2
let white_weight = ih2[length(f) - 1]/(fhi - flo)/(2/$ncyc)
if abs(fhi - $fclk/2) > 1
  echo "flicker sweep ends at $&fhi Hz, not fclk/2"
  set valid = 0
end
if abs(white_weight - 1) > 0.01
  echo "transfer weight averages $&white_weight of 2/N"
  set valid = 0
end
if excess < 0
  echo "no flicker excess"
  set valid = 0
end
if flicker2 < 0
  echo "no flicker part"
  set valid = 0
end
if excess > $q2*$q2
  echo "flicker excess above the phi2 total"
  set valid = 0
end
set excess = "$&excess"
set flicker2 = "$&flicker2"
set floor_nv = "$&floor"

* q2b: q2 less its flicker excess; noise = sqrt(2/N (q1^2 + q2b^2) + flicker^2)
if $valid = 1
  let q2b = sqrt($q2*$q2 - $excess)
  let flicker_uv = 1e6*sqrt($flicker2)
  let noise_uv = 1e6*sqrt(2/$ncyc*($q1*$q1 + q2b*q2b) + $flicker2)
  let sample_uv = 1e6*$q1
  let transfer_uv = 1e6*q2b
  let transfer_all_uv = 1e6*$q2
  let floor_nv = 1e9*sqrt($floor_nv)
  let ktc_uv = 1e6*$ktc
  let ktc_ratio = $q1/$ktc
  echo "noise_uv = $&noise_uv"
  echo "sample_uv = $&sample_uv"
  echo "transfer_uv = $&transfer_uv"
  echo "transfer_all_uv = $&transfer_all_uv"
  echo "flicker_uv = $&flicker_uv"
  echo "floor_nv = $&floor_nv"
  echo "ktc_uv = $&ktc_uv"
  echo "ktc_ratio = $&ktc_ratio"
  echo "white_weight = $&white_weight"
end
.endc

.end
