* ----------------------------------------------------------------------------
* comparator.sp  --  preamp, StrongARM latch and SR latch
* ----------------------------------------------------------------------------
*
* Preamp on VDDA, latch and logic on VDDD. Q = 1 when INP > INN.
* The StrongARM is PMOS-input because the resistor-loaded preamp sits low,
* about 0.5 V: the PMOS pair then sees about 1 V of gate drive even at
* 1.62 V. Its outputs rest low, so inverters turn them into the active-low
* set and reset of the NAND pair. DONE tells the switch network that the
* decision is taken.

.subckt comparator VDDA VDDD VSS INP INN STROBE IBIAS Q QB DONE

* preamp bias mirror
* wide diode: low VSG keeps IBIAS above 0.45 V for the sinking mirror at ss
XMBD    IBIAS   IBIAS   VDDA    VDDA    sky130_fd_pr__pfet_01v8      w=15   l=1    nf=1 ad=4.35  as=4.35  pd=30.58 ps=30.58
* 1.6 times the diode, about 8 uA; VDSAT near 0.1 V for 0.925 V inputs
XMTAIL  PTAIL   IBIAS   VDDA    VDDA    sky130_fd_pr__pfet_01v8      w=24   l=1    nf=1 ad=6.96  as=6.96  pd=48.58 ps=48.58

* preamp input pair
* lvt near weak inversion (gm/Id about 14) for headroom at 0.925 V;
* bodies on the tail to cut the threshold; L = 1 keeps ro above the load;
* about 37 fF on INP; gain 5 to 8 over corners
XMINP   PA      INP     PTAIL   PTAIL   sky130_fd_pr__pfet_01v8_lvt  w=12   l=1    nf=1 ad=3.48  as=3.48  pd=24.58 ps=24.58
XMINN   PB      INN     PTAIL   PTAIL   sky130_fd_pr__pfet_01v8_lvt  w=12   l=1    nf=1 ad=3.48  as=3.48  pd=24.58 ps=24.58

* preamp loads
* about 140 kOhm: 3.9 uA sets the outputs near 0.5 V; pole near 100 MHz,
* settled long before the strobe. The 0.35 um model is the one that the
* layout extracts to: 1.11 kOhm/um and 0.59 kOhm a head, and the drawn
* stripes add heads in series
XRA     PA      VSS     VSS             sky130_fd_pr__res_high_po_0p35 w=0.35 l=118
XRB     PB      VSS     VSS             sky130_fd_pr__res_high_po_0p35 w=0.35 l=118

* strobe inverter
* evaluate while STROBE is high: the PMOS tail and the resets take STROBEB
XMSP    STROBEB STROBE  VDDD    VDDD    sky130_fd_pr__pfet_01v8      w=2    l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSN    STROBEB STROBE  VSS     VSS     sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* StrongARM tail
* four input devices wide: LTAIL reaches VDDD within 0.1 ns
XMLT    LTAIL   STROBEB VDDD    VDDD    sky130_fd_pr__pfet_01v8      w=4    l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* StrongARM input pair
* lower PA (INP high) drives DA and XA up first; small, since its gate
* charge kicks the preamp outputs and, through the preamp, INP
XML1    DA      PA      LTAIL   VDDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XML2    DB      PB      LTAIL   VDDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* cross-coupled pair, PMOS
XML3    XA      XB      DA      VDDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XML4    XB      XA      DB      VDDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* cross-coupled pair, NMOS
XML5    XA      XB      VSS     VSS     sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XML6    XB      XA      VSS     VSS     sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* reset to ground
* small: the nodes hold only a few fF and a 45 ns low phase
XMR1    XA      STROBEB VSS     VSS     sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMR2    XB      STROBEB VSS     VSS     sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMR3    DA      STROBEB VSS     VSS     sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMR4    DB      STROBEB VSS     VSS     sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58

* latch output inverters
* equal loads on XA and XB; rest high as set and reset of the NAND pair
XMIAP   SETB    XA      VDDD    VDDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMIAN   SETB    XA      VSS     VSS     sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMIBP   RESETB  XB      VDDD    VDDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMIBN   RESETB  XB      VSS     VSS     sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58

* SR latch, Q side
* Q = nand(SETB, QB); series NMOS twice the inverter's
XMQP1   Q       SETB    VDDD    VDDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMQP2   Q       QB      VDDD    VDDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMQN1   Q       SETB    QSTACK  VSS     sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMQN2   QSTACK  QB      VSS     VSS     sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* SR latch, QB side
XMBP1   QB      RESETB  VDDD    VDDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMBP2   QB      Q       VDDD    VDDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMBN1   QB      RESETB  QBSTACK VSS     sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMBN2   QBSTACK Q       VSS     VSS     sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* decided: DONE = nand(SETB, RESETB), high once either side has fallen
* and until the strobe resets the latch; equal load on SETB and RESETB
XMDP1   DONE    SETB    VDDD    VDDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMDP2   DONE    RESETB  VDDD    VDDD    sky130_fd_pr__pfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMDN1   DONE    SETB    DSTACK  VSS     sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMDN2   DSTACK  RESETB  VSS     VSS     sky130_fd_pr__nfet_01v8      w=1    l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends comparator
