Wake-up at four release phases
==============================

Written by `make wake-phases` (eskewsampler.sweeps) from the wake bench's +FS run on the
schematic macro with its estimated wire loads: input at +FS, trim codes 0 on even channels and
127 on odd ones, clock 0.3 V a side at the common mode given, simulator options trtol=1.
Power-down is held from the start of the transient, no less than the 8 ns that the power-down
port asks for, and falls the given phase after a rising clock crossing at the pins, 8 periods
in. The first rise counts from the release, and track widths are taken at 0.1 VDD. The ring
check refuses any switch pulse but the ring's after the release and a first track of channel 0
that is not one period long. The wake-up is the time from the release to the first sampling
edge after which every sample stays within 2 mV. A refused run was stopped at the first
record that showed the fault.

The sweep took 25 minutes of wall time and 66 CPU minutes at 3 runs at once.

=======  ============  ==========  ============  ===========  ===============  ===================  =================  ===========  ============
Corner   Clock CM (V)  Phase (ns)  PD held (ns)  First gates  First rise (ns)  S0 first track (ns)  Later tracks (ns)  Ring check   Wake-up (ns)
=======  ============  ==========  ============  ===========  ===============  ===================  =================  ===========  ============
ss_cold  0.6           0.13        8.37          S0 S1        10.86            0.64                 1.65               passed       18.9        
ss_cold  0.6           0.37        8.61          S0 S1        10.62            0.64                 1.65               passed       18.6        
ss_cold  0.6           0.61        8.85          S0 S1        10.38            0.64                 1.65               passed       18.4        
ss_cold  0.6           0.89        9.13          S1 S2        10.11            1.65                 1.65               refused (1)              
ss_cold  0.8           0.13        8.37          S0 S1        10.87            0.64                 1.65               passed       18.9        
ss_cold  0.8           0.37        8.61          S0 S1        10.63            0.64                 1.65               passed       18.6        
ss_cold  0.8           0.61        8.85          S0 S1        10.39            0.64                 1.65               passed       18.4        
ss_cold  0.8           0.89        9.13          S1           10.12            1.65                 1.65               refused (2)              
ff_hot   0.6           0.13        8.37          S0 S1        9.32             0.87                 1.87               passed       16.9        
ff_hot   0.6           0.37        8.61          S0 S1        9.08             0.87                 1.87               passed       16.6        
ff_hot   0.6           0.61        8.85          S0 S1        8.84             0.87                 1.87               passed       16.4        
ff_hot   0.6           0.89        9.13          S0 S1        9.56             0.87                 1.87               passed       17.1        
ff_hot   0.8           0.13        8.37          S0 S1        9.33             0.87                 1.87               passed       16.9        
ff_hot   0.8           0.37        8.61          S0 S1        9.09             0.87                 1.87               passed       16.6        
ff_hot   0.8           0.61        8.85          S0 S1        8.85             0.87                 1.87               passed       16.4        
ff_hot   0.8           0.89        9.13          S0 S1        9.57             0.87                 1.87               passed       17.1        
=======  ============  ==========  ============  ===========  ===============  ===================  =================  ===========  ============

Refusals:

1. ss_cold 0.6 0.89: wake: the run is refused, switch gate 0's first track after the release lasts 1.65 ns and reaches 1.16 V, against 0.65 ns and full swing for one clock period: a runt or a missing pulse
2. ss_cold 0.8 0.89: wake: the run is refused, switch gate 0's first track after the release lasts 1.65 ns and reaches 1.16 V, against 0.65 ns and full swing for one clock period: a runt or a missing pulse

A ring that starts at T[1] is described in the failure note Ring starts one cell late at
ss_cold.
