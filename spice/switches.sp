* ----------------------------------------------------------------------------
* switches.sp  --  sampling, DAC and Cf switch network
* ----------------------------------------------------------------------------

* Junction areas: ad = as = 0.29 um x w, pd = ps = 2 (w + 0.29) um, for a
* single finger with one contact row either side.

.subckt switches VDDA VDDD VSS COL VREFP VREFN VCM VG OUT CSB TOP CRB CFA CFB
+ PHI1 PHI1E PHI2 PHI2E EN DACP DACN RST FLIP DONE

* ============================================================================
* Cs bottom plate
* ============================================================================

* input TG, lvt for the 0.2 to 1.1 V window at ss, 1.62 V, -20 C
XM1  COL  PHI1   CSB  VSS  sky130_fd_pr__nfet_01v8_lvt w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2  COL  PHI1B  CSB  VDDA sky130_fd_pr__pfet_01v8_lvt w=12  l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* transfer to VREFN, 0.2 V source so an NMOS alone
XM3  CSB  PHI2   VREFN VSS sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* Cr bottom plate, 1-bit DAC
* ============================================================================

XM4  CRB  DACN   VREFN VSS  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1.1 V source, so a PMOS: 1.1 V of drive where an NMOS would have 0.5.
* Body on VREFP in a well of its own: on VDDA, 0.5 to 0.9 V of body bias
* left it barely on at ss, cold, 1.98 V. lvt for drive at ss, cold; w = 8
* brings Cr's plate within 0.3 mV of VREFP 20 ns into phi2 at ss.
XM5  CRB  DACPB  VREFP VREFP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ============================================================================
* Top plates of Cs and Cr
* ============================================================================

* precharge to VCM in phi1e, and whenever EN is low
XM6  TOP  VCMON  VCM  VSS  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* transfer into VG in enabled phi2e; in series with Cs + Cr inside the
* loop, lvt for its drive at VG = 0.7 V at ss, 1.62 V, -20 C
XM7  TOP  VGON   VG   VSS  sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ============================================================================
* Cf orientation, static on FLIP
* ============================================================================

* FLIP low: CFA on VG, CFB on OUT. FLIP high: the plates swap, so V becomes -V.
* lvt, as XM7
XM8  CFA  FA     VG   VSS  sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM9  CFB  FB     VG   VSS  sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* OUT side TGs, wide: they sit in series with Cf inside the loop. lvt PMOS,
* since a standard one nearly turns off near 0.95 V at ss, 1.62 V, -20 C.
XM10 CFB  FA     OUT  VSS  sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM11 CFB  FAB    OUT  VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM12 CFA  FB     OUT  VSS  sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM13 CFA  FBB    OUT  VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* reset: plates shorted, OTA in unity feedback
XM14 CFA  RST    CFB  VSS  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM15 CFA  RSTB   CFB  VDDA sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ============================================================================
* Hold load on OUT
* ============================================================================

* Out of an enabled phi2e the hold and reset loops close with beta near 1
* on a light OUT; 2 pF keeps their crossover below the phi2 one. Through
* phi2e it floats on HOLD, so phi2 sees it only in series with about 50 fF.
* Grounding HOLD kicks OUT by most of that phi2's step, so it waits for the
* comparator's DONE: the strobe decides on the settled OUT, and the OTA
* restores OUT in the rest of phi1. The charge on VG, and so the residue,
* is untouched by the kick.
XM16 HOLD   HOLDON VSS  VSS  sky130_fd_pr__nfet_01v8 w=12  l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ about 70 ohm, grounded source
* bottom plate (c1) on HOLD, off the loop node
XCH1 OUT    HOLD   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCH2 OUT    HOLD   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCH3 OUT    HOLD   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCH4 OUT    HOLD   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCH5 OUT    HOLD   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCH6 OUT    HOLD   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCH7 OUT    HOLD   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCH8 OUT    HOLD   sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* estimated plate parasitics, which the kit's MIM model lacks: metal3
* bottom plate about 6 fF a unit, top plate about 1 fF
CPCHB HOLD  VSS  48f
CPCHT OUT   VSS  8f

* ============================================================================
* Local drivers, VDDD
* ============================================================================

* phi1 complement for the input TG
XM20 PHI1B  PHI1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM21 PHI1B  PHI1  VDDD VDDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DACP complement for the VREFP PMOS
XM22 DACPB  DACP  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23 DACPB  DACP  VDDD VDDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RST complement
XM24 RSTB   RST   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XM25 RSTB   RST   VDDD VDDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCMON = phi1e | ~EN = nand(~phi1e, EN)
XM26 PHI1EB PHI1E VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XM27 PHI1EB PHI1E VDDD VDDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM28 VCMON  PHI1EB NVCM VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM29 NVCM   EN    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM30 VCMON  PHI1EB VDDD VDDD sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM31 VCMON  EN    VDDD VDDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VGON = phi2e & EN
XM32 VGONB  PHI2E NVG  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM33 NVG    EN    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM34 VGONB  PHI2E VDDD VDDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM35 VGONB  EN    VDDD VDDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM36 VGON   VGONB VSS  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM37 VGON   VGONB VDDD VDDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold load latch: set by DONE, cleared by VGON
* HOLDON = nor(VGON, HOLDX), HOLDX = nor(DONE, HOLDON); with EN low VGON
* stays low, so reset and gap keep the load
XM38 HOLDON VGON  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM39 HOLDON HOLDX VSS  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM62 NHL    VGON  VDDD VDDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM63 HOLDON HOLDX NHL  VDDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM64 HOLDX  DONE  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XM65 HOLDX  HOLDON VSS VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XM66 NHX    DONE  VDDD VDDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM67 HOLDX  HOLDON NHX VDDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Flip break-before-make
* ----------------------------------------------------------------------------

* FA = nor(FLIP, FBD), FB = nor(FLIPB, FAD); FAD and FBD are FA and FB
* through two slow inverters each, about 1 ns of dead time
XM40 FLIPB  FLIP  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XM41 FLIPB  FLIP  VDDD VDDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XM42 FA     FLIP  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM43 FA     FBD   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM44 NFA    FLIP  VDDD VDDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM45 FA     FBD   NFA  VDDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XM46 FB     FLIPB VSS  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM47 FB     FAD   VSS  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM48 NFB    FLIPB VDDD VDDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM49 FB     FAD   NFB  VDDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dead-time delays, long channels
XM50 FAM    FA    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42
XM51 FAM    FA    VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42
XM52 FAD    FAM   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42
XM53 FAD    FAM   VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42
XM54 FBM    FB    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42
XM55 FBM    FB    VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42
XM56 FBD    FBM   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42
XM57 FBD    FBM   VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate drive for the OUT side PMOS
XM58 FAB    FA    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM59 FAB    FA    VDDD VDDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM60 FBB    FB    VSS  VSS  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM61 FBB    FB    VDDD VDDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends switches
