Simulator settings at every corner
==================================

Written by `python3 -m eskewsampler.sweeps settings-table` from the runs of the settings
command (`--stop 60n`), without running anything. A difference is the largest
of any held sample from 28 ns on against the reference at the same corner.
(1) marks a run compared with trtol 1 from an ordinary start instead, and (2) a run whose ring
starts at another instant than the reference's, so that it cannot be compared. An empty cell was
not run. Iterations a ns are Newton iterations a simulated ns, which set the CPU time more
reliably than the CPU time itself.
At tt, the 8 runs that took as many iterations as trtol 1 used
230 to 289 s of CPU, with the load of the machine.

The runs predate the changes that brought the drawn core into the whole-circuit benches (the ring's
reset through the token masters, the driver master's wider gate and pull-up, the faster token repair, the replica switches and
the wider NOR and TG3 of the driver master)
and have not been repeated on the present circuit.

============================  ============================================  ==========  ==================  =========================  ===============  =======================  =========================  ==============  ======================  ======================
Settings                      Options                                       tt CPU (s)  tt iterations a ns  tt difference (mV)         ss_cold CPU (s)  ss_cold iterations a ns  ss_cold difference (mV)    ff_hot CPU (s)  ff_hot iterations a ns  ff_hot difference (mV)
============================  ============================================  ==========  ==================  =========================  ===============  =======================  =========================  ==============  ======================  ======================
reference                     trtol=1 reltol=1e-4                           589         1050                0.000                      502              898                      0.000                      544             1091                    0.000                 
reltol 3e-5                   trtol=1 reltol=3e-5                           825         1514                0.024                                                                                                                                                         
trtol 1                       trtol=1                                       246         511                 0.292                      209              422                      0.165                      275             540                     0.285                 
abstol 1e-11                  trtol=1 abstol=1e-11                          269         511                 0.292                                                                                                                                                         
vntol 1e-5                    trtol=1 vntol=1e-5                            247         505                 0.288                                                                                                                                                         
chgtol 2e-14                  trtol=1 chgtol=2e-14                          245         449                 0.388                                                                                                                                                         
chgtol 1e-13                  trtol=1 chgtol=1e-13                          154         304                 2.058                                                                                                                                                         
abstol, vntol, chgtol x10     trtol=1 abstol=1e-11 vntol=1e-5 chgtol=1e-13  133         296                 2.138                                                                                                                                                         
trtol 3, chgtol 3.3e-15       trtol=3 chgtol=3.3e-15                        217         451                 0.667                                                                                                                                                         
trap, xmu 0.4                 trtol=1 method=trap xmu=0.4                   268         505                 1.490                                                                                                                                                         
itl4 6                        trtol=1 itl4=6                                230         511                 0.292                                                                                                                                                         
itl4 20                       trtol=1 itl4=20                               262         511                 0.292                                                                                                                                                         
newtrunc                      trtol=1 newtrunc                              256         511                 0.292                                                                                                                                                         
bypass                        trtol=1 bypass=1                              256         511                 0.292                                                                                                                                                         
rshunt 1e12                   trtol=1 rshunt=1e12                           249         512                 0.293                                                                                                                                                         
trtol 1, KLU, ordinary start  trtol=1 klu                                   243         511                 0.047 (1)                  215              431                      0.030 (1)                  313             534                     0.075 (1)             
trtol 1, fewer vectors        trtol=1                                       289         511                 0.292                                                                                                                                                         
trtol 1, ordinary start       trtol=1                                       259         512                 (2)                        232              429                      (2)                        339             535                     (2)                   
gear, maxord 3                trtol=1 method=gear maxord=3                  358         664                 0.474                                                                                                                                                         
trtol 1, KLU                  trtol=1 klu                                   failed                          doAnalyses: out of memory  failed                                    doAnalyses: out of memory                                                                
============================  ============================================  ==========  ==================  =========================  ===============  =======================  =========================  ==============  ======================  ======================
