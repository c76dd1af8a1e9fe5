Wake-up at four release phases
==============================

Written by `make wake-phases` (eskewsampler.sweeps) from the wake bench's +FS run on the
macro with the drawn core's extraction in its four pairs: input at +FS, trim codes 0 on even channels and
127 on odd ones, clock 0.3 V a side at the common mode given, simulator options trtol=1.
Power-down is held from the start of the transient, longer than the 5 ns that the other benches
hold, and falls the given phase after a rising clock crossing at the pins, 8 periods
in. The first rise counts from the release, and track widths are taken at 0.1 VDD. The ring
check refuses any switch pulse but the ring's after the release and a first track of channel 0
that is not one period long. The wake-up is the time from the release to the first sampling
edge after which every sample stays within 2 mV. A refused run was stopped at the first
record that showed the fault.

The runs predate the replica switches and the wider NOR and TG3 of the driver master, and have not
been repeated on the present circuit.

The sweep took 19 minutes of wall time and 76 CPU minutes at 4 runs at once.

=======  ============  ==========  ============  ===========  ===============  ===================  =================  ==========  ============
Corner   Clock CM (V)  Phase (ns)  PD held (ns)  First gates  First rise (ns)  S0 first track (ns)  Later tracks (ns)  Ring check  Wake-up (ns)
=======  ============  ==========  ============  ===========  ===============  ===================  =================  ==========  ============
ss_cold  0.6           0.13        8.37          S0 S1        10.93            0.60                 1.67               passed      19.9        
ss_cold  0.6           0.37        8.61          S0 S1        11.69            0.60                 1.67               passed      20.6        
ss_cold  0.6           0.61        8.85          S0 S1        11.45            0.60                 1.67               passed      20.4        
ss_cold  0.6           0.89        9.13          S0 S1        11.17            0.60                 1.67               passed      20.1        
ss_cold  0.8           0.13        8.37          S0 S1        10.95            0.57                 1.64               passed      19.9        
ss_cold  0.8           0.37        8.61          S0 S1        10.71            0.57                 1.64               passed      19.6        
ss_cold  0.8           0.61        8.85          S0 S1        11.47            0.57                 1.64               passed      20.4        
ss_cold  0.8           0.89        9.13          S0 S1        11.19            0.57                 1.64               passed      20.1        
ff_hot   0.6           0.13        8.37          S0 S1        9.33             0.86                 1.87               passed      16.9        
ff_hot   0.6           0.37        8.61          S0 S1        10.09            0.86                 1.87               passed      17.6        
ff_hot   0.6           0.61        8.85          S0 S1        9.85             0.86                 1.87               passed      17.4        
ff_hot   0.6           0.89        9.13          S0 S1        9.57             0.86                 1.87               passed      17.1        
ff_hot   0.8           0.13        8.37          S0 S1        9.34             0.86                 1.87               passed      16.9        
ff_hot   0.8           0.37        8.61          S0 S1        10.10            0.86                 1.87               passed      17.6        
ff_hot   0.8           0.61        8.85          S0 S1        9.86             0.86                 1.87               passed      17.4        
ff_hot   0.8           0.89        9.13          S0 S1        8.58             0.86                 1.87               passed      16.1        
=======  ============  ==========  ============  ===========  ===============  ===================  =================  ==========  ============
