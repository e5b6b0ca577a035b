* ----------------------------------------------------------------------------
* bias.sp  --  constant-gm bias with start-up
* ----------------------------------------------------------------------------

.subckt bias VDDA VSS IBOTA IBCMP

* Beta multiplier, 2 uA a branch
XM3   core_p     core_p     VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=4     l=2     nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ long for supply rejection
XM4   core_n     core_p     VDDA       VDDA       sky130_fd_pr__pfet_01v8_lvt w=4     l=2     nf=1   ad=1.16   as=1.16   pd=8.58   ps=8.58
XM1   core_n     core_n     VSS        VSS        sky130_fd_pr__nfet_01v8     w=2     l=2     nf=1   ad=0.58   as=0.58   pd=4.58   ps=4.58
XM2   core_p     core_n     degenerate VSS        sky130_fd_pr__nfet_01v8     w=8     l=2     nf=4   ad=1.16   as=1.74   pd=9.16   ps=13.74  $ K = 4
XR1   degenerate VSS        VSS                   sky130_fd_pr__res_high_po   w=0.69  l=80                                               $ 37 kohm, sets gm

* Outputs, 5 uA each
XMO1  IBOTA      core_n     VSS        VSS        sky130_fd_pr__nfet_01v8     w=5     l=2     nf=2   ad=0.725  as=1.45   pd=5.58   ps=11.16
XMO2  IBCMP      core_n     VSS        VSS        sky130_fd_pr__nfet_01v8     w=5     l=2     nf=2   ad=0.725  as=1.45   pd=5.58   ps=11.16

* Start-up
* kick is high while core_n is low, and XMS3 then pulls core_p into core_n.
* Once core_n is up, XMS2 holds kick near VSS and XMS3 is off. XMS1 sees
* only VDDA - core_n and draws 50 nA at tt, 0.24 uA at ff. XMS1 stays at l = 15
* because the kit's l = 20 bin fails BSIM parameter checks at ss.
XMS1  kick       core_n     VDDA       VDDA       sky130_fd_pr__pfet_01v8     w=0.42  l=15    nf=1   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak, near cut-off once started
XMS2  kick       core_n     VSS        VSS        sky130_fd_pr__nfet_01v8     w=1     l=1     nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58
XMS3  core_p     kick       core_n     VSS        sky130_fd_pr__nfet_01v8     w=1     l=0.5   nf=1   ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends bias
