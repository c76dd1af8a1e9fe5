First usable sample
===================

Written by `make first-sample` from benches/first_sample.sp (DC input at +FS, power-down released
at 5 ns, trtol=1 reltol=1e-4), on the macro with the drawn core's extraction in its four pairs. A sample is
usable from the instant after which no channel's held sample moves by 0.05 mV or more
from its final value, and never before channel 0's second sample, because its first track after the
release is one clock period long. Channels 0 to 3 hold mid code, as every bench's first read does,
and 4 to 7 the ends of the range. The benches use 28 ns. The first sample of
channel 0 is given as its distance from the channel's final value.

=======  =============  =============================================================================  =============================  =======
Corner   Mid code (ns)  Codes 0 and 127 (ns)                                                           Channel 0's first sample (mV)  CPU (s)
=======  =============  =============================================================================  =============================  =======
ss_cold  failed         first_sample: ngspice failed (Error: Transient op failed, timestep too small)                                        
=======  =============  =============================================================================  =============================  =======

The largest distance of any sample from its channel's final value, a ring turn at a time from
channel 0's first sample:

====
Turn
====
====
