Single-channel SFDR over the input band
=======================================

Written by `make sfdr-sweep ONLY='tt:61 ss_cold:61'` (eskewsampler.sweeps) from the whole bench on the macro with the
drawn core's extraction in its four pairs, its tone changed to an odd number of cycles in the 16 samples
of each channel, simulator options trtol=1. The whole sweep runs nine tones from 101.6
to 476.6 MHz at ss_cold and ff_hot, one of them the bench's own 242.2 MHz, and this table holds the cases that --only chose. SFDR is the worst channel's, and the H3 terms (held node
0.3 ns after the edge, its change to the read at 5.5 ns, the follower from held node to pin and
their amplitude sum) are those of the channel with the largest sum. The schematic target is
52 dB of SFDR at every corner and tone from 100 to 480 MHz (48 dB after extraction), and the
design budget is -62 dBc for each H3 term and -52 dBc for their sum. The output and held
changes are the largest change of any output and of any differential held node from 5 to 6 ns
after its sampling edge, which the output port holds within 0.5 mV.

The sweep took 6 minutes of wall time and 12 CPU minutes at 2 runs at once.

=======  ==========  ======  =========  ======  =============  ===============  =================  ============  ==========  ===============  ==================  ================  =========
Corner   Tone (MHz)  Cycles  SFDR (dB)  52 dB   H3 held (dBc)  H3 change (dBc)  H3 follower (dBc)  H3 sum (dBc)  H3 channel  Hold error (mV)  Output change (mV)  Held change (mV)  CPU (min)
=======  ==========  ======  =========  ======  =============  ===============  =================  ============  ==========  ===============  ==================  ================  =========
tt       476.6       61      57.9       met     -58.0          -61.4            -78.6              -53.0         5           0.87             0.167               0.045             6.0
ss_cold  476.6       61      48.0       missed  -46.0          -54.7            -64.5              -42.6         1           1.35             0.046               0.044             6.1
=======  ==========  ======  =========  ======  =============  ===============  =================  ============  ==========  ===============  ==================  ================  =========

SFDR is below 52 dB at 1 of 2 runs. The failure note SFDR falls with the tone
at ss_cold describes the ss_cold runs.
