* ----------------------------------------------------------------------------
* noise.sp  --  input-referred noise per conversion, .noise estimate
* ----------------------------------------------------------------------------

.include ../spice/channel.sp

* An estimate: ngspice has no periodic noise analysis. Each phase's network
* is held static and its noise integrated from 1 kHz to 100 GHz, which is
* the variance that the phase samples.
*   phi1: charge left on the top node, Cs V(top,csb) + Cr V(top,crb), over Cs
*   phi2: integrator state, the voltage across Cf, at the end of the
*         transfer, over a
* Each cycle gives both, 2N cycles make a conversion, and the count is
* scaled by Vr/N, so noise = sqrt(2/N (phi1 + phi2/a^2)) with N = 64 and
* a = 0.25. The pixel is left
* out; COL comes from an ideal source.

VDDA  vdda  0 {vdd}
VDDD  vddd  0 {vdd}
VREFP refp_s 0 1.10
VREFN refn_s 0 0.20
VCM   vcm_s  0 0.70
VHI   hi     0 {vdd}
RREFP refp_s vrefp 50
RREFN refn_s vrefn 50
RVCM  vcm_s  vcm   50

* ============================================================================
* phi1, sampling
* ============================================================================

VCOL1 col1 0 DC 0.65 AC 1
XS1   vdda vddd 0 col1 vrefp vrefn vcm vg1 vg1 out1 hi hi 0 0 0 hi 0 hi 0 0 q1 qb1 channel_analog
LD1   out1 vg1 1e6
ECS   qs1 0   xs1.top xs1.csb 1
ECR   qall qs1 xs1.top xs1.crb 1

* ============================================================================
* phi2, transfer
* ============================================================================

VCOL2 col2 0 DC 0.65 AC 0
XS2   vdda vddd 0 col2 vrefp vrefn vcm vg2 vg2 out2 0 0 hi hi 0 hi 0 hi 0 0 q2 qb2 channel_analog
LD2   out2 vg2 1e6

* ============================================================================
* Run
* ============================================================================

.control
noise v(qall) vcol1 dec 20 1k 100G
let sample_uv = 1e6*onoise_total
noise v(xs2.cfb,xs2.cfa) vcol2 dec 20 1k 100G
let transfer_uv = 1e6*onoise_total
let noise_uv = sqrt(2/64*(noise2.sample_uv^2 + (transfer_uv/0.25)^2))
print noise2.sample_uv transfer_uv
print noise_uv
.endc

.end
