Simulator settings at tt
========================

Written by `python3 -m eskewsampler.sweeps settings --only tt --stop 60n --jobs 2`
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

============================  ============================================  =======  ===============  =======================  ==================  =======  ===========  ============  =================  ========  =======================================================
Settings                      Options                                       CPU (s)  Iterations a ns  Largest difference (mV)  From 28 ns on (mV)  Samples  Points a ns  Rejected (%)  Iterations a step  Load (%)  Note                                                   
============================  ============================================  =======  ===============  =======================  ==================  =======  ===========  ============  =================  ========  =======================================================
reference                     trtol=1 reltol=1e-4                           589      1050             0.000                    0.000               27       236          27            3.23               88                                                               
reltol 3e-5                   trtol=1 reltol=3e-5                           825      1514             0.024                    0.024               27       350          27            3.17               88                                                               
trtol 1                       trtol=1                                       246      511              0.292                    0.292               27       106          28            3.48               89                                                               
abstol 1e-11                  trtol=1 abstol=1e-11                          269      511              0.292                    0.292               27       106          28            3.48               89                                                               
vntol 1e-5                    trtol=1 vntol=1e-5                            247      505              0.288                    0.288               27       107          28            3.43               89                                                               
chgtol 2e-14                  trtol=1 chgtol=2e-14                          245      449              0.537                    0.388               27       91           27            3.61               88                                                               
chgtol 1e-13                  trtol=1 chgtol=1e-13                          154      304              2.737                    2.058               27       59           24            3.90               89                                                               
abstol, vntol, chgtol x10     trtol=1 abstol=1e-11 vntol=1e-5 chgtol=1e-13  133      296              2.738                    2.138               27       59           24            3.81               89                                                               
trtol 3, chgtol 3.3e-15       trtol=3 chgtol=3.3e-15                        217      451              0.667                    0.667               27       93           27            3.57               89                                                               
trap, xmu 0.4                 trtol=1 method=trap xmu=0.4                   268      505              1.580                    1.490               27       104          27            3.54               89                                                               
itl4 6                        trtol=1 itl4=6                                230      511              0.292                    0.292               27       106          28            3.48               89                                                               
itl4 20                       trtol=1 itl4=20                               262      511              0.292                    0.292               27       106          28            3.48               89                                                               
newtrunc                      trtol=1 newtrunc                              256      511              0.292                    0.292               27       106          28            3.48               89                                                               
bypass                        trtol=1 bypass=1                              256      511              0.292                    0.292               27       106          28            3.48               88                                                               
rshunt 1e12                   trtol=1 rshunt=1e12                           249      512              0.293                    0.293               27       106          28            3.48               89                                                               
trtol 1, KLU, ordinary start  trtol=1 klu                                   243      511              0.047                    0.047               27       106          28            3.47               91        against trtol 1, ordinary start                        
trtol 1, fewer vectors        trtol=1                                       289      511              0.292                    0.292               27       106          28            3.48               88                                                               
trtol 1, ordinary start       trtol=1                                       259      512                                                                    106          28            3.47               88        its ring starts at another instant than the reference's
gear, maxord 3                trtol=1 method=gear maxord=3                  358      664              0.474                    0.474               27       144          28            3.33               88                                                               
trtol 1, KLU                  trtol=1 klu                                   failed                                                                                                                                  doAnalyses: out of memory                              
============================  ============================================  =======  ===============  =======================  ==================  =======  ===========  ============  =================  ========  =======================================================
