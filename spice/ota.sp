* ----------------------------------------------------------------------------
* ota.sp  --  folded-cascode integrator OTA
* ----------------------------------------------------------------------------

.subckt ota VDDA VSS INP INN OUT IBIAS

* Bias from IBIAS
XMB0  IBIAS      IBIAS      VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=4     l=1     nf=1   ad=1.16    as=1.16    pd=8.58    ps=8.58      $ diode for the 5 uA sunk at IBIAS
XMB1  bias_n     IBIAS      VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=8     l=1     nf=2   ad=1.16    as=2.32    pd=8.58    ps=17.16     $ 10 uA
XMB2  bias_n     bias_n     VSS        VSS        sky130_fd_pr__nfet_01v8     w=14.8  l=3     nf=2   ad=2.146   as=4.292   pd=15.38   ps=30.76     $ sink reference, 1:6.5 to XMN
XMB3  cascode_n  IBIAS      VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=4     l=1     nf=1   ad=1.16    as=1.16    pd=8.58    ps=8.58      $ 5 uA
XMB4  cascode_n  cascode_n  VSS        VSS        sky130_fd_pr__nfet_01v8     w=0.45  l=1     nf=1   ad=0.1305  as=0.1305  pd=1.48    ps=1.48      $ weak diode, fold 0.20 V at ss, 0.29 V at ff
XMB5  cascode_p  bias_n     VSS        VSS        sky130_fd_pr__nfet_01v8     w=4.4   l=3     nf=1   ad=1.276   as=1.276   pd=9.38    ps=9.38      $ 3 uA
XMB6  cascode_p  cascode_p  VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=1     l=4     nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58      $ weak diode, Vsd(XML) 0.3 V at ss
XMB7  cascode_in IBIAS      VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=2     l=1     nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58      $ 2.5 uA
XMB8  cascode_in VSS        VSS        cascode_in sky130_fd_pr__pfet_01v8_lvt w=40    l=0.5   nf=4   ad=5.8     as=8.7     pd=41.16   ps=61.74     $ own well, tracks the pair Vsg

* Input pair and cascodes
XMT   tail       IBIAS      VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=80    l=1     nf=20  ad=11.6    as=12.76   pd=85.8    ps=94.38     $ 96 uA, 1:20 to XMB0
XM1   pair_left  INP        tail       tail       sky130_fd_pr__pfet_01v8_lvt w=200   l=0.5   nf=20  ad=29      as=31.9    pd=205.8   ps=226.38    $ gm/Id 15
XM2   pair_right INN        tail       tail       sky130_fd_pr__pfet_01v8_lvt w=200   l=0.5   nf=20  ad=29      as=31.9    pd=205.8   ps=226.38    $ gm/Id 15
XMI1  fold_left  cascode_in pair_left  tail       sky130_fd_pr__pfet_01v8_lvt w=64    l=0.5   nf=8   ad=9.28    as=11.6    pd=66.32   ps=82.9      $ lifts the pair ro
XMI2  fold_right cascode_in pair_right tail       sky130_fd_pr__pfet_01v8_lvt w=64    l=0.5   nf=8   ad=9.28    as=11.6    pd=66.32   ps=82.9      $ lifts the pair ro

* Folding sinks and cascodes
XMN1  fold_left  bias_n     VSS        VSS        sky130_fd_pr__nfet_01v8     w=96    l=3     nf=8   ad=13.92   as=17.4    pd=98.32   ps=122.9     $ about 66 uA; l = 3 for ro, Vdsat 0.13 V
XMN2  fold_right bias_n     VSS        VSS        sky130_fd_pr__nfet_01v8     w=96    l=3     nf=8   ad=13.92   as=17.4    pd=98.32   ps=122.9     $ about 66 uA; l = 3 for ro, Vdsat 0.13 V
XMC1  mirror     cascode_n  fold_left  VSS        sky130_fd_pr__nfet_01v8     w=48    l=0.5   nf=8   ad=6.96    as=8.7     pd=50.32   ps=62.9      $ about 18 uA; short, fold pole
XMC2  OUT        cascode_n  fold_right VSS        sky130_fd_pr__nfet_01v8     w=48    l=0.5   nf=8   ad=6.96    as=8.7     pd=50.32   ps=62.9      $ about 18 uA; short, fold pole

* Wide-swing load
XML1  load_left  mirror     VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=18    l=0.75  nf=4   ad=2.61    as=3.915   pd=19.16   ps=28.74     $ small gate area, mirror pole
XML2  load_right mirror     VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=18    l=0.75  nf=4   ad=2.61    as=3.915   pd=19.16   ps=28.74     $ small gate area, mirror pole
XMP1  mirror     cascode_p  load_left  VDDA       sky130_fd_pr__pfet_01v8_lvt w=32    l=1     nf=4   ad=4.64    as=6.96    pd=33.16   ps=49.74     $ l = 1 for ro
XMP2  OUT        cascode_p  load_right VDDA       sky130_fd_pr__pfet_01v8_lvt w=32    l=1     nf=4   ad=4.64    as=6.96    pd=33.16   ps=49.74     $ gate on cascode_p, no boost

* Bias line bypass
XCN   cascode_n  VSS        sky130_fd_pr__cap_mim_m3_1 w=11 l=11   $ 0.25 pF
XCI   cascode_in VSS        sky130_fd_pr__cap_mim_m3_1 w=11 l=11   $ 0.25 pF

* Output load
XCO   OUT        VSS        sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43 $ 0.55 pF, phi2 and reset loop margin at ff

.ends ota
