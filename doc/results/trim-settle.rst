Trim read settling
==================

Written by `make trim-settle` on the drawn core's extraction without mismatch, each case a
separate run with the corner's passives. After a mid-code read of two rounds the codes of channels
0, 1, 4 and 5 step to 0 or 127 (the largest change a read can see) and those of the others to 63,
one code that toggles every bit. A sample is settled once no later one moves by
0.05 mV or more from its channel's final value (the mean of its last two samples),
and the time counts from the code write to the sampling edge. The wander is the largest change
between consecutive settled samples of a channel, with the mid read's two rounds. The bench's
wait and agreement are the trim bench's rule at each case's conditions, and the CPU time is
ngspice's analysis time of the run (80 ns after the write).

=======  =======  ==========  ===============  ==========================  ======================  ===========  =================  ======================  ===========  =======
Case     Process  Supply (V)  Temperature (C)  Settled, largest step (ns)  Settled, one code (ns)  Wander (mV)  Bench's wait (ns)  Bench's agreement (mV)  Time points  CPU (s)
=======  =======  ==========  ===============  ==========================  ======================  ===========  =================  ======================  ===========  =======
tt       tt       1.2         27               6.5                         7.5                     0.039        10.5               0.100                   19412        467    
ss_cold  ss       1.08        -40              26.5                        33.5                    0.030        47.0               0.100                   16328        452    
ff_hot   ff       1.32        85               6.5                         7.5                     0.038        10.5               0.100                   20482        514    
tt_cold  tt       1.08        -40              18.5                        24.5                    0.028        34.5               0.100                   17831        456    
tt_hot   tt       1.32        85               6.5                         7.5                     0.043        10.5               0.100                   18971        444    
=======  =======  ==========  ===============  ==========================  ======================  ===========  =================  ======================  ===========  =======
