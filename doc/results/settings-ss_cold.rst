Simulator settings at ss_cold
=============================

Written by `python3 -m eskewsampler.sweeps settings --only ss_cold --stop 60n --jobs 2`
(with `--settings` naming the cases run at this corner): the whole bench's tone to 60ns, every
held sample read 5.5 ns after its edge and compared with the reference run. Every run starts
from the operating point found at the configuration's settings (uic), except an ordinary start.
CPU is ngspice's own analysis time. The statistics come from its `rusage all`: Newton iterations
a simulated ns, accepted time points a simulated ns, the share of the steps tried that were
rejected, iterations a step tried, and the share of the transient spent loading the devices.

The runs predate the changes that brought the drawn core into the whole-circuit benches (the ring's
reset through the token masters, the driver master's wider gate and pull-up, the faster token repair, the replica switches and
the wider NOR and TG3 of the driver master)
and have not been repeated on the present circuit.

============================  ===================  =======  ===============  =======================  ==================  =======  ===========  ============  =================  ========  =======================================================
Settings                      Options              CPU (s)  Iterations a ns  Largest difference (mV)  From 28 ns on (mV)  Samples  Points a ns  Rejected (%)  Iterations a step  Load (%)  Note                                                   
============================  ===================  =======  ===============  =======================  ==================  =======  ===========  ============  =================  ========  =======================================================
reference                     trtol=1 reltol=1e-4  502      898              0.000                    0.000               27       201          27            3.24               88                                                               
trtol 1                       trtol=1              209      422              0.169                    0.165               27       91           25            3.47               89                                                               
trtol 1, KLU, ordinary start  trtol=1 klu          215      431              0.189                    0.030               27       92           26            3.49               91        against trtol 1, ordinary start                        
trtol 1, ordinary start       trtol=1              232      429                                                                    92           25            3.49               87        its ring starts at another instant than the reference's
trtol 1, KLU                  trtol=1 klu          failed                                                                                                                                  doAnalyses: out of memory                              
============================  ===================  =======  ===============  =======================  ==================  =======  ===========  ============  =================  ========  =======================================================
