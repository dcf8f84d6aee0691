CPU time
========

Every simulation runs on one thread. A whole-macro run of the pattern or power bench holds about 5.7 GB, because every transistor of the combined SKY130 models carries its own model cards, and it touches all of that memory while it reads its deck. Past its set-up it touches about 0.25 GB at a time, and swap takes the rest. The two benches therefore run their decks through measure.macro_run, which holds each run until one of the whole-macro slots that memory allows is free (four on the 24 GB machine with swap, three without) and lets at most two runs read their decks at once. CI runs the sign-off of the macro with one slot more than the machine has cores, because the whole-macro runs that wait for memory hold slots, and the configurations of the blocks and of the drawn tile run beside it from the start. signoff runs two simulations at a time for a configuration given one slot.

signoff starts the runs in the order of the specification's rows. The seven pattern runs go first, four at once and three in a second wave, with margin samples on the other cores. The power run starts only after the last margin, cell-yield, strike and qcrit runs, and its single simulation, with the planted faults after it, sets the end of the run. The model bench runs its decks at a lower priority, so that they do not slow the power run.

The budget is counted in slot-minutes, the wall-clock minutes of one simulation, because a later machine may have fewer cores. CI must end within 60 minutes and 240 CPU-minutes on this machine, and .ci/run prints both figures against those bars. The measured figures below come from the clean-clone CI run of this design on the 8-core machine, which took 51 minutes (3,067 s) and 343 CPU-minutes of user and system time. The run before it, of the same design but for the model bench's start-up file, took 51 minutes (3,091 s) and 364 CPU-minutes. A later clean-clone run of the same circuits and benches, with the bars of 60 minutes and 240 CPU-minutes printed, took 56 minutes (3,356 s) and 361 CPU-minutes and ended the same way. The build and the tests took under a minute of it. The sign-off of the macro ended SIGNOFF PASS, the tile's SIGNOFF PASS and the blocks' SIGNOFF OPEN, with only the pending trim on transistors unmet.

The run before it, of the same benches on a machine of the same kind, took 107 minutes (6,420 s). Each bench ran about twice as slowly there (a pattern run took 24 to 34 minutes against 12.1 to 14.8 in the first wave here, a margin sample 0.98 minutes on average against 0.44), and a margin sample run alone there took 0.55 minutes. The two changes made between the runs, the side configurations started together and the model decks at a lower priority, account for a few minutes at most, so the rest is the speed of the host. A CI run on a host that slow would again be near the bar.

The clean-clone CI run of the design with the qcrit bench of three bitline holds and the strike bench held by bl_eqwd and bl_bias took 65 minutes (3,892 s) and 434 CPU-minutes, 4 minutes over the bar of 60 and 194 CPU-minutes over the bar of 240, with the macro's and the tile's configurations at SIGNOFF PASS and the blocks' at SIGNOFF OPEN on the pending trim on transistors alone. The per-bench slot-minutes of that run have not been read from its folders yet, so the table below still gives the run of 343 CPU-minutes. No cut that keeps the figures has been found for the margin or pattern benches (see "Bypass and longer steps turned latch decisions in the pattern bench" in Design failures).

The ceiling of each bench is its share of the 240 CPU-minutes: its measured slot-minutes scaled by 240/343, the bar against the CPU time of the measured run. The measured run ended within 60 minutes but used 103 CPU-minutes more than the bar, so every bench is above its ceiling until the cuts land. The margin samples take 45% of the macro's slot-minutes and the pattern runs 37%, so those are where the time must come from first.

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
     - 12.1 to 17.9 min, set-up included, in the CI run. 14.7 min of CPU at sf in a development run beside other workers' runs.
     - 105, and 38 held by runs waiting for a whole-macro slot
     - 73
   * - power, whole macro at typical
     - macro
     - 1
     - 12.7 min
     - 12.7
     - 8.9
   * - margin, one mismatch sample
     - macro
     - 400
     - 0.24 to 0.65 min, 0.44 on average
     - 174
     - 122
   * - model, block runs, the model in Icarus and the delay deck beside them, one corner
     - macro
     - 5
     - 5.7 to 6.9 min on two processes
     - 31
     - 22
   * - delay, one temperature
     - macro
     - 2
     - 1.9 to 2.0 min
     - 4
     - 2.8
   * - strike, one corner
     - macro
     - 5
     - 0.8 to 1.1 min, 1.7 to 1.9 min with bl_eqwd and bl_bias in development runs on a loaded machine
     - 5
     - 3.5
   * - qcrit, three holds side by side, search to an upset
     - macro
     - 1
     - 1.9 min in a development run at ss, 14.7 min with the eight-step search, 1.4 min before the three holds
     - 1.9
     - 1.0
   * - cellyield, one sample
     - macro
     - 200
     - 0.01 to 0.02 min
     - 2.3
     - 1.6
   * - logic, bench in Icarus and Verilator and reset test
     - macro
     - 1
     - 0.8 min
     - 0.8
     - 0.6
   * - flow, stock OpenROAD flow and timing at two corners
     - macro
     - 1
     - 3.7 min
     - 3.7
     - 2.6
   * - planted faults, strike at each corner, delay at ss at both temperatures, logic bench
     - macro
     - 8
     - 1.0 to 1.1 min (strike), 1.7 to 1.8 min (delay), 0.5 min (logic)
     - 9
     - 6.3
   * - trim on transistors, one corner
     - blocks
     - 5
     - 7.2 to 10.8 min
     - 46
     - 32
   * - ladder, latch, eqwd and timing, one corner each
     - blocks
     - 20
     - 0.1 to 7.2 min
     - 22
     - 15
   * - latch_noise, one corner
     - blocks
     - 0, as no row uses it
     - under 0.2 min in a development run
     - 0
     - 0, as it does not run in CI
   * - qcrit of the drawn tile, one corner, beside its DRC, LVS and planted fault
     - tile
     - 3
     - 4.6 min of CPU for its three corners and the extraction in one development run, 15.1 min at tt alone with the eight-step search, 1.5 to 3.1 min before the three holds
     - 4.6
     - 5.1
   * - total of the macro
     -
     -
     -
     - 349 in the CI run and 38 held, 353 with the development figures of strike and qcrit
     - 244

The qcrit bench runs three tiles with their own periphery, one for each way of holding the bitlines. With a search that bisected every node in eight steps it took 47 transients of 4 ns and 14.7 minutes at ss on a loaded machine. It now searches the first node to within 10%, strikes each later node once unless that upsets it, and runs with bypass and a largest step of 40 ps, and at ss and 105 C it took nine transients of 8 ns and 1.9 minutes of CPU (111 s user and 1.5 s system, from /usr/bin/time around ``signoff sim signoff/pemtagcam.toml qcrit --corner ss``). It stays above its ceiling of 1.0. The tile's configuration ran its three corners in 279 s of CPU, extraction included, and ``signoff sim`` ran two of them at once. The strike bench at fs took 1.6 minutes of CPU (94 s user and 5 s system). The clean-clone CI run has not been repeated with these benches.

The pattern bench was run for a time with bypass and with steps of up to 10 ns between the edges of the host's clock, each edge a time point (see "Time reversal in the Icarus shim" in Design failures). Each development run below ran the deck that the sign-off writes for the corner directly in ngspice, with the match lines, the strobe and vref saved as well, the deck before and after the change side by side, so that both saw the same load on the machine. The figures are user and system time from /usr/bin/time and ngspice's own counts.

.. list-table::
   :header-rows: 1

   * - Pattern run, development
     - Wall-clock
     - CPU
     - Accepted and rejected time points
     - Newton iterations
   * - tt, 1.8 V, before, beside other workers' CI run
     - 15.7 min
     - 14.6 min
     - 3,236 and 695
     - 19,224
   * - tt, 1.8 V, after, beside it
     - 12.9 min
     - 11.9 min
     - 2,978 and 689
     - 18,225
   * - ss, 1.6 V, before, on an idle machine
     - 13.1 min
     - 13.0 min
     - 3,068 and 666
     - 19,222
   * - ss, 1.6 V, after, beside it
     - 11.1 min
     - 11.1 min
     - 3,116 and 745
     - 19,468

A run takes 15 to 18% less CPU and wall-clock time, short of the third that was sought. Most of the gain is bypass, which cut the load time a Newton iteration from 33 to 26 ms at tt. The longer steps saved 8% of the time points at tt and none at ss, because each write and search edge still starts its steps again at tens of picoseconds. The write phase holds about 43% of the time points, four edges a write with about 17 points each, so a faster write clock would save only the few points between the settled edges. Setting up the deck took 35 s of CPU at ss on the idle machine and 86 s at tt beside the other runs. A Newton iteration is slow because every transistor carries its own 48 model bins, so sharing one set of cards among the transistors of one size would cut both the set-up and the load time, but the sign-off supplies the kit's models as they are and that was not tried. In the same runs every search gave the same 17 decisions and the same result from the controller as before at both corners, and the runs of ``signoff sim signoff/pemtagcam.toml pattern`` after the change gave 0 errors in 414 results at tt and ss, each at its own supply and at 1.5 V. The match-line levels at the strobe moved by up to 41 mV at tt and 93 mV at ss, and the strobe by up to 101 ps at tt and 143 ps at ss against search. The longer steps alone moved them by 61 mV and 102 ps at tt, and the same run spreads the strobe over 130 ps from search to search at ss, so these shifts are the step sensitivity of the run. The least distance of any match line from vref at the strobe was 342 mV before and 341 mV after at tt, and 380 and 422 mV at ss. The latches' state before the first strobe, which the logic ignores, came out differently. The ff, sf and fs corners were not run after the change.

Runs at the other corners then showed that bypass turned a latch's decision at sf, and that without bypass the longer steps turned two at ff (see "Bypass and longer steps turned latch decisions in the pattern bench" in Design failures). The runs below are development runs of ``signoff sim signoff/pemtagcam.toml pattern`` at the corner given, except the three at sf, which ran the deck that the sign-off writes for sf directly in ngspice with the match line, latch and strobe of word 5 saved as well. The CPU times come from /usr/bin/time, or from the ngspice process's own counters read every 5 s where the sign-off started it. All ran beside other workers' simulations.

.. list-table::
   :header-rows: 1

   * - Pattern run, development
     - Settings
     - Errors in 414 results
     - CPU
   * - ff, 1.95 V, 105 C
     - bypass, edge points, steps up to 10 ns
     - 0
     - 10.8 min of wall-clock, CPU not read
   * - ff, 1.5 V, 105 C
     - bypass, edge points, steps up to 10 ns
     - 0
     - 10.4 min of wall-clock, CPU not read
   * - fs, 1.6 V, 105 C
     - bypass, edge points, steps up to 10 ns
     - 0
     - 11.3 min
   * - sf, 1.6 V, -40 C
     - bypass, edge points, steps up to 10 ns
     - 2, the full match of word 5 and the controller's hit in one search
     - 12.5 min, and 12.6 min in the direct run
   * - sf, 1.5 V, -40 C
     - bypass, edge points, steps up to 10 ns
     - 10, five full matches and the controller's hits
     - 11.7 min
   * - sf, 1.6 V, -40 C
     - the earlier settings, steps up to 1 ns
     - 0
     - 14.7 min
   * - sf, 1.6 V, -40 C
     - edge points and steps up to 10 ns, no bypass
     - 0
     - 15.9 min
   * - fs, 1.6 V, 105 C
     - edge points and steps up to 10 ns, no bypass
     - 0
     - 13.5 min
   * - ff, 1.5 V, 105 C
     - edge points and steps up to 10 ns, no bypass
     - 0
     - 12.8 min
   * - ff, 1.95 V, 105 C
     - edge points and steps up to 10 ns, no bypass
     - 4, the full matches of words 0 and 1 and the controller's hits in the first two searches
     - 12.1 min up to the last reading, 5 s before the end

Without bypass a run at sf took 8% more CPU than with the earlier settings in the same session, and the run at ff and 1.95 V failed, so the pattern bench is back on its earlier settings (KLU, steps of at most 1 ns, no edge points) and its CPU time is that of the CI run. A run of those settings at ff and 1.95 V was started at the end of this work and its result is not recorded here. The fs run at 1.5 V with bypass was stopped unfinished, to keep two whole-macro runs at a time.

The times of each run are read from its folder in build/signoff, from the time that signoff dispatched it to the last file that it wrote, so a run that waited for a whole-macro slot counts its wait as held. The blocks' configuration ended at 34 minutes and the tile's at 4, both well before the macro's, which ended at 51. The three pattern runs of the second wave waited 12 to 14 minutes each for a slot while margin samples took the cores. The model bench took a third less time than in the run before, once its decks were read with the sign-off's start-up file (see "Model bench read without the sign-off's start-up file" in Design failures).
