CPU time
========

Every simulation runs on one thread. A whole-macro run of the pattern or power bench holds about 5.7 GB, because every transistor of the combined SKY130 models carries its own model cards, and it touches all of that memory while it reads its deck. Past its set-up it touches about 0.25 GB at a time, and swap takes the rest. The two benches therefore run their decks through measure.macro_run, which holds each run until one of the whole-macro slots that memory allows is free (four on the 24 GB machine with swap, three without) and lets at most two runs read their decks at once. CI runs the sign-off of the macro with one slot more than the machine has cores, because the whole-macro runs that wait for memory hold slots, and the configurations of the blocks and of the drawn tile run beside it from the start. signoff runs two simulations at a time for a configuration given one slot.

signoff starts the runs in the order of the specification's rows. The seven pattern runs go first, four at once and three in a second wave, with margin samples on the other cores. The power run starts only after the last margin, cell-yield, strike and qcrit runs, and its single simulation, with the planted faults after it, sets the end of the run.

The budget is counted in slot-minutes, the wall-clock minutes of one simulation, because a later machine may have fewer cores. CI must end within 90 minutes. The measured figures below come from the clean-clone CI run of this scheme, which took 107 minutes (6,420 s) on the 8-core machine, 17 minutes over the bar. That machine ran the same benches about twice as slowly as the one of the earlier CI runs (a pattern run took 24 to 34 minutes against 9.9 to 12.5, a margin sample 0.7 to 1.3 minutes against 0.2 to 0.4), and a margin sample run alone took 0.55 minutes, so a simulation ran at about half its own speed with every core busy. The CPU time of that run was not counted, because .ci/run read it in a subshell, which has no children. The script now prints it.

The ceiling of each bench is its share of the 90-minute bar at that machine's speed: its measured slot-minutes scaled by 88/105, the part of the run left to the sign-off once the build and the tests have run. Every bench is therefore over its ceiling by about a fifth, and the margin samples, which take almost half of the macro's slot-minutes, are where the time must come from.

.. list-table::
   :header-rows: 1

   * - Bench
     - Configuration
     - Runs in CI
     - Measured a run
     - Slot-minutes measured
     - Ceiling
   * - pattern, whole macro with the logic, 23 searches
     - macro
     - 7
     - 24.2 to 33.8 min, set-up included
     - 193, and 80 held by runs waiting for a whole-macro slot
     - 162
   * - power, whole macro at typical
     - macro
     - 1
     - 26.9 min
     - 27
     - 23
   * - margin, one mismatch sample
     - macro
     - 400
     - 0.66 to 1.33 min, 0.98 on average
     - 392
     - 329
   * - model, block runs, the model in Icarus and the delay deck beside them, one corner
     - macro
     - 5
     - 13.7 to 15.8 min on two processes
     - 73
     - 61
   * - delay, one temperature
     - macro
     - 2
     - 2.8 to 3.2 min
     - 6
     - 5
   * - strike, one corner
     - macro
     - 5
     - 3.5 to 4.1 min
     - 19
     - 16
   * - qcrit, search to an upset
     - macro
     - 1
     - 7.1 min
     - 7
     - 6
   * - cellyield, one sample
     - macro
     - 200
     - 0.02 to 0.07 min
     - 6
     - 5
   * - logic, bench in Icarus and Verilator and reset test
     - macro
     - 1
     - 0.8 min
     - 1
     - 1
   * - flow, stock OpenROAD flow and timing at two corners
     - macro
     - 1
     - 11.6 min
     - 12
     - 10
   * - planted faults, strike at each corner, delay at ss at both temperatures, logic bench
     - macro
     - 8
     - 2.0 to 2.3 min (strike), 3.3 min (delay), 1.0 min (logic)
     - 18
     - 15
   * - trim on transistors, one corner
     - blocks
     - 5
     - 9.5 to 23.7 min
     - 105
     - 88
   * - ladder, latch, eqwd and timing, one corner each
     - blocks
     - 20
     - 0.2 to 17 min
     - 61
     - 51
   * - qcrit of the drawn tile, one corner, beside its DRC, LVS and planted fault
     - tile
     - 3
     - 5.7 to 9.8 min
     - 22
     - 18
   * - latch_noise, one corner
     - blocks
     - 0, as no row uses it
     - under 0.2 min in a development run
     - 0
     - 2
   * - total of the macro
     -
     -
     -
     - 754, and 80 held
     - 633

The runs of the blocks' configuration shared the cores with the margin samples, which is why the ladder took from 3.3 to 17 minutes. In the measured run the blocks' configuration ran first and the tile's after it, so the tile's qcrit ran beside the power run, and the model's two decks took the cores at the same priority as the power run, which then had about 60% of a core until the model runs ended. Since that run both side configurations start together, and the model bench runs its decks at a lower priority than the power run. These two changes have not been timed in a whole CI run.
