Trim read settling
==================

Written by `make trim-settle`. After a mid-code read every code steps to 0 or 127 (the
largest change a read can see), and a sample is settled once no later one moves by 0.05 mV
or more from its channel's final value. The time counts from the code write to the sampling edge.

=======  =========================================  =========================
Corner   First settled sample after the write (ns)  Trim bench's setting (ns)
=======  =========================================  =========================
tt       8.5                                        10.0                     
ss_cold  26.5                                       28.0                     
ff_hot   8.5                                        10.0                     
=======  =========================================  =========================
