CPU time
========

Each simulation runs on one thread. The figures below are wall-clock times of single runs on an 8-core machine with 24 GB, measured in the first CI run of this revision with four simulations at a time, or in the development runs named. They replace the estimated budgets of the plan.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Time a run
     - Plan budget
     - Measured in
   * - pattern, whole macro with the logic
     - 7
     - 15 to 28 min
     - 600 s
     - CI run
   * - delay, one temperature
     - 2
     - 2.0 to 2.2 min
     - 120 s
     - CI run
   * - margin, one sample
     - 400
     - about 22 s
     - 15 s
     - development run at ss
   * - cellyield, one sample
     - 200
     - about 1.1 s
     - 3 s
     - development run at ss
   * - strike, one corner
     - 5
     - 51 to 64 s
     - 120 s
     - development runs
   * - qcrit
     - 1
     - about 9 s
     - 120 s
     - development run at ss, 105 C
   * - power, whole macro at typical
     - 1
     - 13.3 min
     - 600 s
     - development run at tt
   * - planted fault, strike at each corner
     - 5
     - about 1 min
     -
     - development run at tt

The pattern and power runs are the longest. Loading the whole macro takes about 100 s, because every transistor of the combined models carries its own model cards, and each such run holds about 5.8 GB. Memory, not cores, therefore sets how many run at once. The margin, cell yield and strike runs together take about 160 minutes of CPU. The first whole CI run took 95 minutes with four simulations at a time, against the 30 minutes that the specification aims at. The logic bench, the model and the flow are not built yet and have no time.
