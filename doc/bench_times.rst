Bench times
===========

Each figure below is a wall time from the CI run of this revision on 8 cores, with one ngspice
thread a run and eight runs at a time, so every run shared the machine with seven others. The runs
use the schematic netlists and the configuration's trtol of 1.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time a run
     - Runs
     - Minutes a run
   * - whole
     - 314 ns
     - 3 corners
     - 30 (tt), 27 (ss_cold), 31 (ff_hot)
   * - skew
     - 186 ns
     - 8 mismatch samples at tt
     - 17 to 19
   * - trim
     - about 174 ns (four reads in one transient)
     - 8 mismatch samples at tt
     - 16 to 17
   * - wake
     - 2 x 120 ns
     - 3 corners
     - 18 (tt), 17 (ss_cold), 20 (ff_hot)
   * - bw
     - 23 ns
     - ss_cold
     - 1
   * - pd
     - 60 ns
     - tt
     - 1
   * - fault hold_cap_size (bw)
     - 23 ns
     - ss_cold
     - 2

The sign-off took 68 minutes of the CI run's 71 (tests 2, netlists and installs under 1). The whole bench is the longest single
run, and it sets the floor of the wall time.
About 760 transistors are simulated, and a nanosecond of the whole circuit costs 5 to 6 s of CPU
time at trtol 1 (3.4 s with stand-in receiver and bias cells, 2.1 s at the default trtol, whose
samples were 6 mV off).

The CI run prints its own wall time on its last line (`CI wall time`).
