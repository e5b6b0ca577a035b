* ----------------------------------------------------------------------------
* intcap.sp  --  Cs, Cr and Cf of cap_mim_m3_1 units
* ----------------------------------------------------------------------------

* Unit: w = l = 11.03 um, 2 fF/um2 over (w + 0.15)(l + 0.15) = 250 fF.
* c0 is the top plate (capm), c1 the bottom plate (metal3). The bottom
* plates of Cs and Cr take the switched, low-impedance side; Cf turns its
* top plate (CFB) to OUT in the reset phase, so the plate that crosses from
* OUT to VG at the flip carries the smaller parasitic.

.subckt intcap CSB CST CRB CRT CFA CFB VSS

* ============================================================================
* Units
* ============================================================================

* Cs, 2 units
XCS1 CST CSB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCS2 CST CSB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Cr, 2 units, matched to Cs
XCR1 CRT CRB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCR2 CRT CRB sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Cf, 8 units, a = Cs/Cf = 0.25
XCF1 CFB CFA sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF2 CFB CFA sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF3 CFB CFA sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF4 CFB CFA sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF5 CFB CFA sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF6 CFB CFA sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF7 CFB CFA sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCF8 CFB CFA sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* dummies, the ring of the 6 x 5 array
XDM1  VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XDM2  VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XDM3  VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XDM4  VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XDM5  VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XDM6  VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XDM7  VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XDM8  VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XDM9  VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XDM10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XDM11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XDM12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XDM13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XDM14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XDM15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XDM16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XDM17 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XDM18 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.ends intcap
