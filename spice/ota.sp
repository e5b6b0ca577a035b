* ----------------------------------------------------------------------------
* ota.sp  --  folded-cascode integrator OTA
* ----------------------------------------------------------------------------

.subckt ota VDDA VSS INP INN OUT IBIAS

* Bias from IBIAS
XMB0  IBIAS      IBIAS      VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=4     l=1     nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ diode for the 5 uA sunk at IBIAS
XMB1  bias_n     IBIAS      VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=1.6   l=1     nf=1   ad=0.464  as=0.464  pd=3.78   ps=3.78   $ 2.5 uA
XMB2  bias_n     bias_n     VSS        VSS        sky130_fd_pr__nfet_01v8     w=3.3   l=2     nf=1   ad=0.957  as=0.957  pd=7.18   ps=7.18   $ sink reference, 1:18 to XMN
XMB3  cascode_n  IBIAS      VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=4.8   l=1     nf=3   ad=0.696  as=1.392  pd=5.38   ps=10.76  $ 7.5 uA: cascode_n recovers from the output swing in a few ns
XMB4  cascode_n  cascode_n  VSS        VSS        sky130_fd_pr__nfet_01v8     w=1.65  l=3     nf=1   ad=0.48   as=0.48   pd=3.88   ps=3.88   $ weak diode, fold near 0.19 V at ss, 0.28 V at ff
XMB5  cascode_p  bias_n     VSS        VSS        sky130_fd_pr__nfet_01v8     w=3.3   l=2     nf=1   ad=0.957  as=0.957  pd=7.18   ps=7.18   $ 2.5 uA
XMB6  cascode_p  cascode_p  VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=3     l=4     nf=1   ad=0.87   as=0.87   pd=6.58   ps=6.58   $ weak diode, Vsg(XMP1) + 0.3 V
XMB7  cascode_in IBIAS      VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=1.6   l=1     nf=1   ad=0.464  as=0.464  pd=3.78   ps=3.78   $ 2.5 uA
XMB8  cascode_in VSS        VSS        cascode_in sky130_fd_pr__pfet_01v8_lvt w=40    l=0.5   nf=4   ad=5.8    as=8.7    pd=41.16  ps=61.74  $ own well, tracks the pair Vsg

* Input pair and cascodes
XMT   tail       IBIAS      VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=56    l=1     nf=14  ad=8.12   as=9.28   pd=60.06  ps=68.64  $ 60 uA, 1:14 to XMB0
XM1   pair_left  INP        tail       tail       sky130_fd_pr__pfet_01v8_lvt w=120   l=0.5   nf=12  ad=17.4   as=20.3   pd=123.5  ps=144.1  $ gm/Id 15; l = 0.5 for ro, gain at ff
XM2   pair_right INN        tail       tail       sky130_fd_pr__pfet_01v8_lvt w=120   l=0.5   nf=12  ad=17.4   as=20.3   pd=123.5  ps=144.1  $ gm/Id 15; l = 0.5 for ro, gain at ff
XMI1  fold_left  cascode_in pair_left  tail       sky130_fd_pr__pfet_01v8_lvt w=48    l=0.5   nf=4   ad=6.96   as=10.44  pd=49.16  ps=73.74  $ lifts the pair ro
XMI2  fold_right cascode_in pair_right tail       sky130_fd_pr__pfet_01v8_lvt w=48    l=0.5   nf=4   ad=6.96   as=10.44  pd=49.16  ps=73.74  $ lifts the pair ro

* Folding sinks and cascodes
XMN1  fold_left  bias_n     VSS        VSS        sky130_fd_pr__nfet_01v8     w=60    l=2     nf=6   ad=8.7    as=11.6   pd=61.74  ps=82.32  $ about 48 uA, wide for a low Vdsat
XMN2  fold_right bias_n     VSS        VSS        sky130_fd_pr__nfet_01v8     w=60    l=2     nf=6   ad=8.7    as=11.6   pd=61.74  ps=82.32  $ about 48 uA, wide for a low Vdsat
XMC1  mirror     cascode_n  fold_left  VSS        sky130_fd_pr__nfet_01v8     w=32    l=0.8   nf=4   ad=4.64   as=6.96   pd=33.16  ps=49.74  $ about 15 uA; l = 0.8 for gain at OUT = 0.475 V
XMC2  OUT        cascode_n  fold_right VSS        sky130_fd_pr__nfet_01v8     w=32    l=0.8   nf=4   ad=4.64   as=6.96   pd=33.16  ps=49.74  $ about 15 uA; l = 0.8 for gain at OUT = 0.475 V

* Wide-swing load
XML1  load_left  mirror     VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=16    l=0.5   nf=2   ad=2.32   as=4.64   pd=16.58  ps=33.16  $ short, keeps the mirror pole high
XML2  load_right mirror     VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=16    l=0.5   nf=2   ad=2.32   as=4.64   pd=16.58  ps=33.16  $ short, keeps the mirror pole high
XMP1  mirror     cascode_p  load_left  VDDA       sky130_fd_pr__pfet_01v8_lvt w=32    l=0.5   nf=4   ad=4.64   as=6.96   pd=33.16  ps=49.74 
XMP2  OUT        boost      load_right VDDA       sky130_fd_pr__pfet_01v8_lvt w=32    l=0.5   nf=4   ad=4.64   as=6.96   pd=33.16  ps=49.74  $ gate from the boost stage

* Output cascode boost
XMA   boost      load_right VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=20    l=1     nf=2   ad=2.9    as=5.8    pd=20.58  ps=41.16  $ holds load_right one Vsg below VDDA
XMAS  boost      bias_n     VSS        VSS        sky130_fd_pr__nfet_01v8     w=2     l=2     nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 1.5 uA

.ends ota
