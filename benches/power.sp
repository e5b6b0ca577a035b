* ----------------------------------------------------------------------------
* power.sp  --  channel power, every block and all the logic as transistors
* ----------------------------------------------------------------------------

.param fclk    = 10e6
.param ncycles = 16
.param inputs  = 1

.include ../spice/channel.sp
.include conditions.sp

* sequencer levels from the sequencer RTL's run at N = 16 (make sequence)
.include ../build/sequence/sequencer_16.sp

.include power_core.sp
