* ----------------------------------------------------------------------------
* channel.sp  --  one ourcolsd column, blocks and wire loads
* ----------------------------------------------------------------------------

.include switches.sp
.include intcap.sp
.include ota.sp
.include bias.sp
.include comparator.sp
.include phase_delay.sp
.include ../build/logic/column_front.sp
.include ../build/logic/column_counter.sp
.include ../build/logic/phase_gen.sp

* ============================================================================
* Analog core
* ============================================================================

* VG is the switch side of the virtual ground and VGOTA the OTA input; the
* channel ties them, and the loop bench breaks the loop between them.

.subckt channel_analog VDDA VDDD VSS COL VREFP VREFN VCM VG VGOTA OUT
+ PHI1 PHI1E PHI2 PHI2E STROBE EN DACP DACN RST FLIP CMPQ CMPQB

XSW   VDDA VDDD VSS COL VREFP VREFN VCM VG OUT CSB TOP CRB CFA CFB
+     PHI1 PHI1E PHI2 PHI2E EN DACP DACN RST FLIP DONE switches
XCAP  CSB TOP CRB TOP CFA CFB VSS intcap
XOTA  VDDA VSS VCM VGOTA OUT IBOTA ota
XBIAS VDDA VSS IBOTA IBCMP bias
XCMP  VDDA VDDD VSS OUT VCM STROBE IBCMP CMPQ CMPQB DONE comparator

* estimated wire loads, column pitch routing at about 0.1 fF/um
CWVG   VG     VSS 10f
CWOUT  OUT    VSS 25f
CWTOP  TOP    VSS 15f
CWCSB  CSB    VSS 10f
CWCRB  CRB    VSS 10f
CWCOL  COL    VSS 30f
CWCFA  CFA    VSS 5f
CWCFB  CFB    VSS 5f
CWIBO  IBOTA  VSS 10f
CWIBC  IBCMP  VSS 10f

.ends channel_analog

* ============================================================================
* Channel core: analog, phases and front logic
* ============================================================================

* UP is carried on the sequencer bus for the array and the model; the
* column counter takes its direction from the inversion at each EN fall.
* The counter sits outside the core, so a bench can run it as transistors
* or as its gate-level netlist; CLEARB and COUNTB are the lines it loads.

.subckt channel_core VDDA VDDD VSS COL VREFP VREFN VCM CLK CLR RST UP EN FLIP
+ DEC CLEARB COUNTB

XAN   VDDA VDDD VSS COL VREFP VREFN VCM VG VG OUT
+     PHI1 PHI1E PHI2 PHI2E STROBE EN DACP DACN RST FLIP CMPQ CMPQB channel_analog
XPG   VDDD VSS CLK PHI1 PHI1E PHI2 PHI2E STROBE phase_gen
XFR   VDDD VSS CLR EN CMPQ PHI1 PHI2 DEC DACP DACN CLEARB COUNTB column_front

* phase lines across the column
CWPH1  PHI1   VSS 20f
CWPH2  PHI2   VSS 20f
CWPH1E PHI1E  VSS 10f
CWPH2E PHI2E  VSS 10f
CWSTR  STROBE VSS 10f

.ends channel_core

* ============================================================================
* Channel
* ============================================================================

.subckt channel VDDA VDDD VSS COL VREFP VREFN VCM CLK CLR RST UP EN FLIP
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 DEC

XCORE VDDA VDDD VSS COL VREFP VREFN VCM CLK CLR RST UP EN FLIP
+     DEC CLEARB COUNTB channel_core
XCNT  VDDD VSS CLEARB EN COUNTB
+     D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 column_counter

.ends channel
