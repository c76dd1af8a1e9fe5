Simulator settings at ss_cold
=============================

Written by `python3 -m eskewsampler.sweeps settings --only ss_cold`: the whole bench's tone to 60ns,
every held sample read 5.5 ns after its edge and compared with the reference run. Every run
starts from the operating point found at the configuration's settings (uic).

=========  ===================  =======  =======================  ==================  =======
Settings   Options              CPU (s)  Largest difference (mV)  From 28 ns on (mV)  Samples
=========  ===================  =======  =======================  ==================  =======
reference  trtol=1 reltol=1e-4  631      0.000                    0.000               37 / 27
trtol 1    trtol=1              359      1.055                    0.274               37 / 27
=========  ===================  =======  =======================  ==================  =======
