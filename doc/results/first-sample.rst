First usable sample
===================

Written by `make first-sample` from benches/first_sample.sp (DC input at +FS, power-down released
at 5 ns, trtol=1 reltol=1e-4), on the macro with the drawn core's extraction in its four pairs. A sample is
usable from the instant after which no channel's held sample moves by 0.05 mV or more
from its final value, and never before channel 0's second sample, because its first track after the
release is one clock period long. Channels 0 to 3 hold mid code, as every bench's first read does,
and 4 to 7 the ends of the range. The benches use 28 ns. The first sample of
channel 0 is given as its distance from the channel's final value. At ss_cold the operating point
fails at reltol 1e-4, so that run starts from the one found at the configuration's settings (uic),
which starts the ring a clock period late, and its instants are moved back onto the ring of an
ordinary 24ns run at the configuration's settings.

=======  =============  ====================  =============================  =======
Corner   Mid code (ns)  Codes 0 and 127 (ns)  Channel 0's first sample (mV)  CPU (s)
=======  =============  ====================  =============================  =======
tt       23.24          35.24                 3.41                           458    
ss_cold  28.24          34.24                 0.17                           377    
ff_hot   24.24          30.24                 14.06                          451    
=======  =============  ====================  =============================  =======

The largest distance of any sample from its channel's final value, a ring turn at a time from
channel 0's first sample:

====  ============  ===========  =============  =================  ================  ==================  ================  ===============  =================
Turn  tt from (ns)  tt mid (mV)  tt 0/127 (mV)  ss_cold from (ns)  ss_cold mid (mV)  ss_cold 0/127 (mV)  ff_hot from (ns)  ff_hot mid (mV)  ff_hot 0/127 (mV)
====  ============  ===========  =============  =================  ================  ==================  ================  ===============  =================
1     15.24         3.413        2.566          16.24              1.012             1.882               15.24             14.056           3.905
2     23.24         0.020        0.282          24.24              0.086             1.019               23.24             0.097            0.080
3     31.24         0.014        0.045          32.24              0.009             0.050               31.24             0.004            0.006
4     39.24         0.011        0.010          40.24              0.007             0.019               39.24             0.000            0.003
5     47.24         0.002        0.007          48.24              0.007             0.009               47.24             0.000            0.003
6     55.24         0.021        0.007          56.24              0.003             0.006               55.24             0.004            0.001
7     63.24         0.002        0.005          64.24              0.007             0.013               63.24             0.000            0.001
8     71.24         0.002        0.005          72.24              0.006             0.007               71.24             0.000            0.001
====  ============  ===========  =============  =================  ================  ==================  ================  ===============  =================
