* ----------------------------------------------------------------------------
* phase_delay.sp  --  RC delay stage of the phase generator
* ----------------------------------------------------------------------------

* One slow ramp into one gate. A poly resistor and a MIM capacitor spread
* far less over process, supply and temperature than gate delays, and the
* simulator follows one smooth RC node cheaply where a chain of gates
* switching one after another costs many short time steps.

.subckt phase_delay VPWR VGND A X

* Drive
XMND  drive A     VGND VGND sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ about 0.6 kOhm, small against R
XMPD  drive A     VPWR VPWR sky130_fd_pr__pfet_01v8     w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58 $ pull-up matched to the pull-down

* Ramp, 0.69 RC about 1.1 ns at tt
XR    drive ramp  VGND      sky130_fd_pr__res_high_po  w=0.69 l=32.5                                        $ about 16 kOhm, 48 squares
XC    ramp  VGND            sky130_fd_pr__cap_mim_m3_1 w=7    l=7                                           $ about 0.10 pF, linear in V

* Restore
* The two PMOS flavours move the threshold opposite ways over process and
* temperature: together they hold it within 1.5% of half the supply at tt,
* ss and ff, so rising and falling edges see the same share of RC.
XMNR  X     ramp  VGND VGND sky130_fd_pr__nfet_01v8     w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ fast edge into the phase gates
XMPR  X     ramp  VPWR VPWR sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58 $ threshold falls at ss, rises at ff
XMQR  X     ramp  VPWR VPWR sky130_fd_pr__pfet_01v8_lvt w=1.4  l=0.35 ad=0.406  as=0.406  pd=3.38 ps=3.38 $ threshold rises at ss, falls at ff

.ends phase_delay
