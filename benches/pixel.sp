* ----------------------------------------------------------------------------
* pixel.sp  --  bench pixel, 4T pinned photodiode on 3.3 V
* ----------------------------------------------------------------------------

* Photodiode charge is represented by the FD level it leaves: FD is held by
* the reset transistor from RD through the reset phase, and by the transfer
* gate from PD through the signal phase, so each phase sees a DC level. The
* drive levels come from the replica below, so the column's unloaded level
* is known exactly at every corner.

.subckt pixel VPIX VSS COLBOT RSTG TXG RSG RD PD

* ============================================================================
* Pixel
* ============================================================================

* reset and transfer, thick oxide, 3.3 V gates
XRST FD   RSTG RD   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78
XTX  FD   TXG  PD   VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78
CFD  FD   VSS  2f

* native follower, body at ground
XSF  VPIX FD   SFS  VSS  sky130_fd_pr__nfet_03v3_nvt  w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS  SFS  RSG  COLTOP VSS sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* Column line, 2 pF and 1 kOhm in four sections
* ============================================================================

RC1 COLTOP C1     250
CC1 C1     VSS    0.5p
RC2 C1     C2     250
CC2 C2     VSS    0.5p
RC3 C2     C3     250
CC3 C3     VSS    0.5p
RC4 C3     COLBOT 250
CC4 COLBOT VSS    0.5p

* column load at the bottom
ILOAD COLBOT VSS 20u

.ends pixel

* ----------------------------------------------------------------------------
* Replica: same follower and load, no capacitance, FD set from outside
* ----------------------------------------------------------------------------

.subckt pixel_replica VPIX VSS COLREP FD

XSF  VPIX FD   SFS  VSS  sky130_fd_pr__nfet_03v3_nvt  w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS  SFS  VPIX COLTOP VSS sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
RCOL COLTOP COLREP 1k
ILOAD COLREP VSS 20u

.ends pixel_replica
