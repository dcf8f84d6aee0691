CPU time
========

Every simulation runs on one thread. A whole-macro run holds about 5.8 GB, because every transistor of the combined SKY130 models carries its own model cards, so at most four simulations run at once on the 24 GB machine and CI runs the sign-off of the macro with four slots. The budget is therefore counted in slot-minutes, the minutes of one slot. CI must end within 90 minutes, which leaves about 330 slot-minutes to the sign-off of the macro once the build and the tests have run. The configuration of the drawn tile runs beside it on one more core and holds little memory.

The measured figures below come from CI runs on clean clones. The last one, with the model, logic and flow benches, took 101 minutes (6,049 s), over the 90-minute bar, and the one before it 90.4 minutes. They are wall-clock minutes of single runs with four simulations at a time on the 8-core machine. The ceiling of each bench is its share of the slot-minutes. The model bench runs its block decks and the delay deck as two ngspice processes of one thread each, so it takes two cores for one slot, which the 8-core machine has to spare with four slots.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Measured a run
     - Slot-minutes measured
     - Ceiling
   * - pattern, whole macro with the logic, 23 searches
     - 7
     - 9.9 to 12.5 min
     - 78
     - 95
   * - power, whole macro at typical
     - 1
     - 11.1 min
     - 11
     - 15
   * - margin, one mismatch sample
     - 400
     - 0.18 to 0.43 min, 0.25 on average
     - 100
     - 110
   * - trim on transistors, one corner
     - 5
     - about 4.5 min in development runs
     - 23
     - 25
   * - delay, one temperature, vref started at its tap
     - 2
     - 2.2 to 2.6 min in the last CI run
     - 5
     - 7
   * - strike, one corner
     - 5
     - 0.8 to 1.0 min
     - 4
     - 6
   * - planted fault, strike at each corner
     - 5
     - 1.7 min of wall time for the five
     - 5
     - 6
   * - qcrit, search to an upset
     - 1
     - 1.2 min
     - 1
     - 2
   * - cellyield, one sample
     - 200
     - under 0.01 min
     - 2
     - 3
   * - ladder, latch, eqwd and timing, one corner each
     - 20
     - 0.04 to 0.7 min
     - 5
     - 7
   * - model, block runs, the model in Icarus and the delay deck beside them, one corner
     - 5
     - 5.8 to 6.4 min in the last CI run
     - 31
     - 45
   * - planted fault, delay at ss at both temperatures
     - 2
     - 3.2 min in a development run
     - 7
     - 8
   * - latch_noise, one corner
     - 0, as no row uses it
     - under 0.2 min in a development run
     - 0
     - 2
   * - logic, bench in Icarus and Verilator and reset test
     - 1, and 1 for its planted fault
     - 0.5 min in the last CI run
     - 1
     - 2
   * - flow, stock OpenROAD flow and timing at two corners
     - 1
     - 3.6 min on two threads in the last CI run
     - 4
     - 15
   * - total
     -
     -
     - about 290
     - 348

The tile's configuration (DRC, LVS, extraction, its critical-charge row at three corners and its planted fault) took about 5 minutes beside the macro. The margin samples take the largest share. Each sample runs a production pass at 1.8 V and 27 C and a pass at 1.6 V in one ngspice process, with 14 transients at a 20 ps step, because a longer step moves sae by several picoseconds while a single-bit miss falls about 3 mV/ps.
