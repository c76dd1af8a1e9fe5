First usable sample
===================

Written by `make first-sample` from benches/first_sample.sp (DC input at +FS, power-down released
at 5 ns, trtol=1 reltol=1e-4). A sample is usable from the instant after which no channel's held sample
moves by 0.05 mV or more from its final value. Channels 0 to 3 hold mid code, as
every bench's first read does, and 4 to 7 the ends of the range. The benches use 28 ns.

=======  =============  ======================================================  =======
Corner   Mid code (ns)  Codes 0 and 127 (ns)                                    CPU (s)
=======  =============  ======================================================  =======
tt       23.24          30.24                                                   853    
ss_cold  failed         channel 1 still moves 0.028 mV over its last 3 samples         
ff_hot   23.24          34.24                                                   901    
=======  =============  ======================================================  =======
