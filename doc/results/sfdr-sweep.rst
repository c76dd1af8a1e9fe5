Single-channel SFDR over the input band
=======================================

Written by `make sfdr-sweep` (eskewsampler.sweeps) from the whole bench on the schematic macro
with its estimated wire loads, its tone changed to an odd number of cycles in the 16 samples
of each channel, simulator options trtol=1. Nine tones from 101.6 to 476.6 MHz are run,
one of them the bench's own 242.2 MHz. SFDR is the worst channel's, and the H3 terms (held node
0.3 ns after the edge, its change to the read at 5.5 ns, the follower from held node to pin and
their amplitude sum) are those of the channel with the largest sum. The schematic target is
52 dB of SFDR at every corner and tone from 100 to 480 MHz (48 dB after extraction), and the
design budget is -62 dBc for each H3 term and -52 dBc for their sum.

The runs predate the changes that brought the drawn core into the whole-circuit benches (the ring's
reset through the token masters, the driver master's wider gate and pull-up, the faster token repair, the replica switches and
the wider NOR and TG3 of the driver master)
and have not been repeated on the present circuit.

The sweep took 80 minutes of wall time and 231 CPU minutes at 3 runs at once.

=======  ==========  ======  =========  ======  =============  ===============  =================  ============  ==========  ===============  =========
Corner   Tone (MHz)  Cycles  SFDR (dB)  52 dB   H3 held (dBc)  H3 change (dBc)  H3 follower (dBc)  H3 sum (dBc)  H3 channel  Hold error (mV)  CPU (min)
=======  ==========  ======  =========  ======  =============  ===============  =================  ============  ==========  ===============  =========
ss_cold  101.6       13      58.9       met     -55.3          -58.0            -66.6              -49.3         5           0.48             10.7     
ss_cold  148.4       19      56.5       met     -57.5          -67.7            -66.5              -53.1         6           0.46             10.4     
ss_cold  195.3       25      51.1       missed  -57.2          -55.6            -65.5              -49.0         6           0.87             10.6     
ss_cold  242.2       31      52.6       met     -51.4          -60.2            -66.1              -47.6         5           0.84             11.8     
ss_cold  289.1       37      52.4       met     -52.4          -60.8            -65.4              -48.3         7           1.20             11.5     
ss_cold  335.9       43      50.7       missed  -51.5          -61.9            -65.0              -47.9         6           1.14             11.7     
ss_cold  382.8       49      49.1       missed  -48.5          -53.5            -65.6              -43.9         6           1.03             11.4     
ss_cold  429.7       55      48.8       missed  -48.8          -61.4            -64.2              -45.9         1           1.93             11.5     
ss_cold  476.6       61      47.9       missed  -47.1          -61.0            -64.8              -44.6         2           1.36             11.5     
ff_hot   101.6       13      57.2       met     -80.4          -57.9            -80.1              -56.6         7           0.43             15.2     
ff_hot   148.4       19      59.0       met     -79.7          -59.9            -78.5              -58.1         5           0.37             15.2     
ff_hot   195.3       25      57.2       met     -73.7          -58.5            -76.2              -56.2         3           0.58             15.9     
ff_hot   242.2       31      62.0       met     -73.8          -64.2            -76.8              -60.3         7           0.37             15.2     
ff_hot   289.1       37      64.5       met     -71.4          -62.4            -76.7              -58.6         6           0.39             14.7     
ff_hot   335.9       43      60.2       met     -68.5          -62.3            -76.2              -57.7         0           0.52             15.0     
ff_hot   382.8       49      59.3       met     -67.9          -59.5            -75.9              -55.8         7           0.56             15.4     
ff_hot   429.7       55      59.0       met     -65.9          -65.3            -73.6              -58.0         0           0.59             15.3     
ff_hot   476.6       61      58.8       met     -65.2          -64.2            -74.5              -57.4         4           0.48             15.1     
=======  ==========  ======  =========  ======  =============  ===============  =================  ============  ==========  ===============  =========

SFDR is below 52 dB at 5 of 18 runs. The failure note SFDR falls with the tone
at ss_cold describes the ss_cold runs.
