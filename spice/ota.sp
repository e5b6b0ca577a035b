* ----------------------------------------------------------------------------
* ota.sp  --  folded-cascode integrator OTA
* ----------------------------------------------------------------------------

.subckt ota VDDA VSS INP INN OUT IBIAS

* Bias from IBIAS
XMB0  IBIAS      IBIAS      VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=4     l=1     nf=1   ad=1.78    as=1.2     pd=8.89    ps=4.6       $ diode for the 5 uA sunk at IBIAS
XMB1  bias_n     IBIAS      VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=8     l=1     nf=2   ad=2.4     as=2.4     pd=9.2     ps=9.2       $ 10 uA
XMB2  bias_n     bias_n     VSS        VSS        sky130_fd_pr__nfet_01v8     w=14.8  l=3     nf=2   ad=4.44    as=6.586   pd=16      ps=31.38     $ sink reference, 1:6.5 to XMN
XMB3  cascode_n  IBIAS      VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=4     l=1     nf=1   ad=1.78    as=1.2     pd=8.89    ps=4.6       $ 5 uA
XMB4  cascode_n  cascode_n  VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.45  l=1     nf=1   ad=0.2003  as=0.2003  pd=1.79    ps=1.79      $ weak diode, fold 0.20 V at ss, 0.29 V at ff
XMB5  cascode_p  bias_n     VSS        VSS        sky130_fd_pr__nfet_01v8     w=13.2  l=3     nf=1   ad=5.874   as=5.874   pd=27.29   ps=27.29     $ 9 uA, cascode_p recovers in the phase
XMB6  cascode_p  cascode_p  VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=3     l=4     nf=1   ad=1.035   as=1.035   pd=6.69    ps=6.69      $ weak diode, Vsd(XML) 0.3 V at ss
XMB7  cascode_in IBIAS      VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=2     l=1     nf=1   ad=0.89    as=0.89    pd=4.89    ps=4.89      $ 2.5 uA
XMB8  cascode_in VSS        VSS        cascode_in sky130_fd_pr__pfet_01v8_lvt w=40    l=0.5   nf=4   ad=8.9     as=6       pd=61.78   ps=41.2      $ own well, tracks the pair Vsg

* Input pair and cascodes
XMT   tail       IBIAS      VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=80    l=1     nf=20  ad=24      as=24      pd=92      ps=92        $ 96 uA, 1:20 to XMB0
XM1   pair_left  INP        tail       tail       sky130_fd_pr__pfet_01v8_lvt w=200   l=0.5   nf=20  ad=30      as=30      pd=206     ps=206       $ gm/Id 15
XM2   pair_right INN        tail       tail       sky130_fd_pr__pfet_01v8_lvt w=200   l=0.5   nf=20  ad=30      as=30      pd=206     ps=206       $ gm/Id 15
XMI1  fold_left  cascode_in pair_left  tail       sky130_fd_pr__pfet_01v8_lvt w=64    l=0.5   nf=8   ad=8.96    as=12.56   pd=66.24   ps=83.14     $ lifts the pair ro
XMI2  fold_right cascode_in pair_right tail       sky130_fd_pr__pfet_01v8_lvt w=64    l=0.5   nf=8   ad=8.96    as=12.56   pd=66.24   ps=83.14     $ lifts the pair ro

* Folding sinks and cascodes
XMN1  fold_left  bias_n     VSS        VSS        sky130_fd_pr__nfet_01v8     w=96    l=3     nf=8   ad=13.44   as=42.24   pd=98.24   ps=103.04    $ about 66 uA; l = 3 for ro, Vdsat 0.13 V
XMN2  fold_right bias_n     VSS        VSS        sky130_fd_pr__nfet_01v8     w=96    l=3     nf=8   ad=13.44   as=42.24   pd=98.24   ps=103.04    $ about 66 uA; l = 3 for ro, Vdsat 0.13 V
XMC1  mirror     cascode_n  fold_left  VSS        sky130_fd_pr__nfet_01v8     w=48    l=0.5   nf=8   ad=7.68    as=8.46    pd=50.56   ps=62.82     $ about 18 uA; short, fold pole
XMC2  OUT        cascode_n  fold_right VSS        sky130_fd_pr__nfet_01v8     w=48    l=0.5   nf=8   ad=7.68    as=8.46    pd=50.56   ps=62.82     $ about 18 uA; short, fold pole

* Wide-swing load
XML1  load_left  mirror     VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=18    l=0.75  nf=4   ad=4.05    as=4.05    pd=19.8    ps=19.8      $ small gate area, mirror pole
XML2  load_right mirror     VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=18    l=0.75  nf=4   ad=4.05    as=4.05    pd=19.8    ps=19.8      $ small gate area, mirror pole
XMP1  mirror     cascode_p  load_left  VDDA       sky130_fd_pr__pfet_01v8_lvt w=32    l=1     nf=4   ad=9.6     as=11.92   pd=34.4    ps=50.98     $ l = 1 for ro
XMP2  OUT        cascode_p  load_right VDDA       sky130_fd_pr__pfet_01v8_lvt w=32    l=1     nf=4   ad=9.6     as=11.92   pd=34.4    ps=50.98     $ gate on cascode_p, no boost

* Bias line bypass
XCN   cascode_n  VSS        sky130_fd_pr__cap_mim_m3_1 w=11 l=11   $ 0.25 pF
XCI   cascode_in VSS        sky130_fd_pr__cap_mim_m3_1 w=11 l=11   $ 0.25 pF
XCB   IBIAS      VDDA       sky130_fd_pr__cap_mim_m3_1 w=22 l=22   $ 1 pF, filters the bias noise

* Output load
XCO   OUT        VSS        sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ 0.75 pF, phi2 and reset loop margin at ff, drawn

.ends ota
