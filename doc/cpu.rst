CPU time
========

Every simulation runs on one thread. A whole-macro run holds about 5.8 GB, because every transistor of the combined SKY130 models carries its own model cards, so at most four simulations run at once on the 24 GB machine and CI runs the sign-off with four slots. The budget is therefore counted in slot-minutes, the minutes of one slot. CI must end within 75 minutes, which leaves about 280 slot-minutes to the sign-off of the macro once the build and the tests have run. The configuration of the drawn tile runs beside it on a fifth core and holds little memory.

The measured figures below are wall-clock minutes of single runs on the 8-core machine with three or four simulations at a time, from the development runs named. The ceiling of each bench is its share of the budget.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Measured a run
     - Measured in
     - Slot-minutes
     - Ceiling
   * - pattern, whole macro with the logic, 23 searches
     - 7
     - 14.9 min
     - development runs at tt and ff
     - 104
     - 110
   * - power, whole macro at typical
     - 1
     - MEASURED_POWER
     - development run at tt
     - POWER_SLOT
     - 16
   * - margin, one mismatch sample
     - 400
     - 0.31 min
     - development run of two samples at ss
     - 124
     - 125
   * - trim on transistors, one corner
     - 5
     - 5.6 min
     - development runs at tt and ss
     - 28
     - 30
   * - delay, one temperature
     - 2
     - 2.5 min
     - development runs at ss
     - 5
     - 6
   * - strike, one corner
     - 5
     - 1.7 min
     - development run at tt
     - 9
     - 10
   * - planted fault, strike at each corner
     - 5
     - 1.7 min
     - development run at tt on a patched copy
     - 9
     - 10
   * - qcrit, search to an upset
     - 1
     - 2.5 min
     - development run at ss, 105 C
     - 3
     - 3
   * - cellyield, one sample
     - 200
     - 0.02 min
     - development run at ss
     - 4
     - 4
   * - ladder, latch, eqwd and timing, one corner each
     - 20
     - 0.07 to 1.0 min
     - development runs at the five corners
     - 7
     - 8
   * - total
     -
     -
     -
     - TOTAL_SLOT
     - 322

The ceilings add to more than the 280 slot-minutes that fit in 75 minutes at four slots. The whole CI run on a clean clone, which .ci/run times and prints, is the figure that counts, and it is given in the README.
