* ----------------------------------------------------------------------------
* conversion_transistors.sp  --  all-transistor conversion, five 64+64 inputs
* ----------------------------------------------------------------------------

* The power deck's run at the conversion bench's length and inputs, for
* make conversion-transistors; no row runs it.

.param fclk    = 10e6
.param ncycles = 64
.param inputs  = 5

.include ../spice/channel.sp
.include conditions.sp

* sequencer levels from the sequencer RTL's run at N = 64 (make sequence)
.include ../build/sequence/sequencer_64.sp

.include power_core.sp
