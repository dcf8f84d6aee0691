Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the plan. They worked concrete cases through it and reported faults with their failing cases. A second reading of the plan added three cases (S1 to S3). The table keeps each finding, its fix and the bench or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed-delay strobe came after a single-bit miss had fully discharged, so every code passed and the trim returned a code far from the centre.
     - serious
     - The strobe is timed by the timing row, a forced single-bit miss on its own match line, through a skewed inverter in search_timing.
     - margin bench (miss level at sense, window edges), trim_centre row, delay row
   * - R2
     - The ladder did not span the trim window, so the upper window edge was the end of the ladder.
     - serious
     - Tap 15 is vdd and tap 0 lies two steps below the lowest miss level. The trim reports a failure when no code or every code passes or the window touches code 0.
     - trim self-checking bench, window edges in the margin bench
   * - R3
     - The CPU budget was several times too small for a transistor trim search in every margin sample.
     - serious
     - A margin sample runs only its sense cycles, offset bisections and one confirming search pair on transistors. The trim search runs in Icarus against the measured levels.
     - measured CPU table in the CPU budget document, CI run time
   * - R4
     - With the word line high the periphery cannot hold the bitlines at VDD/2, so critical charge would be measured far from the stated condition.
     - serious
     - The word line is high only with wen high in operation. The qcrit bench holds bl and bln apart at VDD/2 through 500 ohm and prints their voltage at the strike.
     - qcrit bench
   * - R5
     - Key and search raced in the search-line driver, so a late key bit glitched a search line.
     - serious
     - The logic presents the key at the falling edge before the search, while the search lines are low.
     - pattern bench (key setup at the pins, full matches right after a different key)
   * - R6
     - Word against replica discharge mismatch had no line in the margin split.
     - serious
     - Compare devices are at least 1 um wide and the line is budgeted at 80 mV.
     - margin row at ss and ff over 200 samples
   * - R7
     - vref settled too slowly for back-to-back searches and for trim code steps.
     - serious
     - Tap switches are at most 2 kohm, vref carries at least 5 pF, and the trim holds each code sixteen cycles before its searches count (eight in the first cut, doubled with the resistance of the ladder to halve its current).
     - ladder bench settling run at ss, -40 C, 1.6 V, trim self-checking bench
   * - R8
     - The compare-strike allowance was taken at typical capacitance on a short match line.
     - minor
     - The allowance is 70 mV and the strike bench uses a full 16-bit match line.
     - strike_compare row
   * - R9
     - The latch-offset line was too small for the sample count.
     - minor
     - 36 mV with the input pair at 2/0.5 or larger.
     - latch bench, offsets printed by the margin bench
   * - R10
     - Widening the DICE for critical charge weakens writes at the skewed corner with slow NMOS and fast PMOS.
     - minor
     - Only the DICE NMOS is widened. The skewed corner is identified from drain currents.
     - cell yield run at the skewed corner, function row at sf and fs
   * - R11
     - An operating point of many symmetric DICE rings can settle at mid-rail.
     - minor
     - Benches start from a supply ramp with initial conditions, and the logic ignores match until the first sense after reset.
     - pattern bench start
   * - R12
     - The equaliser and the write drivers overlapped at the wen edges.
     - minor
     - bl_eqwd derives non-overlapping enables from wen.
     - eqwd bench (peak supply current at the wen edges)
   * - R13
     - trim_centre is a figure of the model.
     - minor
     - The figure is labelled as the model's.
     - datasheet source column
   * - S1
     - At the lowest codes both latch inputs sit below the input pair's threshold at the slow corner and -40 C, so the latch resolves late or not at all and code 0 can pass falsely.
     - serious
     - Partly fixed, and still listed. The sense timing now holds a single-bit miss at 0.43 of the supply at sense at ss and -40 C, so the window's lower edge lies at codes 4 to 7, and the trim searches the full match before the miss, so an undecided miss fails its code (T2). The latch still does not decide below about 0.75 V on vref at ss and -40 C, and the latch_decisions row of the crossings misses at code 2. A 3/0.15 input pair with an 8/0.15 tail did not decide there either, so the floor stands as out of reach with an nfet input pair.
     - margin bench (window edges), trim bench, crossings document
   * - S2
     - A full match can read 1 at code 15 because ml ends about 10 mV above vdd after precharge, so the trim fails on good parts.
     - serious
     - Held in both samples of the first review run. The latch input pair is now unequal, giving a deliberate offset towards a miss, and a full match read 0 at code 15 in both samples afterwards. The trim accepts a window that reaches code 15 and still fails one that touches code 0. A trim failure counts as a missed trim_centre in the margin bench.
     - trim self-checking bench (window reaching code 15), margin bench (full_reads_one_at_15, trim_error_steps)
   * - S3
     - The margin bench trims again at each test condition, while a part is trimmed once in production and keeps its code.
     - serious
     - Fixed. Each sample is trimmed at 1.8 V and 27 C within its own run, so with its own mismatch draw, and the margin row is taken at that held code at 1.6 V and the corner's temperature. The margin at the corner's own code and before trim are printed beside it.
     - margin bench

Review of the sense timing
--------------------------

The sense timing was changed after the first whole-circuit landing, because a single-bit miss had fully discharged by sense (V2 below). The new scheme, written in the sense timing document, was reviewed with the specification alone, by a reviewer who had no part in it. The review's own runs built the word, the timing row, the strobe, the ladder and five latches on schematic transistors and swept every code at seven conditions. The plan was then changed as the table says.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Trimmed on transistors at 1.8 V and 27 C, the window was codes 4 to 13 at ss against a centre of the two levels near code 10.3, and the margin at the held code at fs, 1.6 V and 105 C was 195 mV before the budget's own lines and 49 mV after them. The budget had taken the separation at ss and -40 C, where it is largest.
     - serious
     - The latch's input pair is symmetric, which moves the upper edge from 13 to 14 or 15 (T3). The margin budget takes the least separation, at fs, 1.6 V and 105 C, and keeps 98 mV over 60 mV. The margin and trim_centre rows are judged on the levels and offsets at sense, as the specification defines them, and a trim on transistors at every corner prints its distance from that centre.
     - margin, trim_centre, trim bench row
   * - T2
     - With vref below about 0.75 V at ss and -40 C (0.70 V at fs and 105 C) the latch never resolved a single-bit miss, because the miss falls below threshold before the latch regenerates. The SR stage then kept the previous result, so a trim that searched the miss first would see it read 0 at code 0 and fail.
     - serious
     - The trim searches the full match before the miss at every code, so an undecided miss keeps the full match's 1 and the code fails. The input pair is larger and shorter (3/0.3) with a 4/0.15 tail, which lowers the floor by about one code. The floor still sets the window's lower edge at cold, one or two codes above the miss level, and this is recorded with the latch.
     - trim bench at every corner, trim self-checking bench
   * - T3
     - The vref input device was wider than the ml device, an offset of 85 to 110 mV towards a miss, so a full match 110 mV above code 14 read 0 and the upper edge was 13.
     - minor
     - Symmetric 3/0.3 pair. The trim already accepts a window that reaches code 15.
     - trim bench, margin bench offsets
   * - T4
     - The share of a single-bit miss moved by 0.079 between trim at ss, 1.8 V and 27 C and use at 1.6 V and -40 C, against 0.04 to 0.06 in the plan, so the drift line was 63 mV against 50 mV.
     - minor
     - The drift line is 65 mV.
     - margin at the held code

Review of the first landing
---------------------------

The first whole-circuit landing was read as a designer reads it: the leaf netlists, the SPICE levels, the benches, the expanded netlists and the waveforms of its clean-clone CI run, and diagnostic reruns of the same decks. Each finding is kept here with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - vdd was the 100th node of the array's call inside the macro, and ngspice 45 made it a floating local node named ``{vdd}`` because a parameter has that name. No whole-macro run powered the array. The DICE nodes sat near 0.2 V, and the pattern failed at every corner but tt.
     - serious
     - Supplies first in the ports of rhcam_array and rhcam_tile. A test expands the macro netlist and fails on a node name in braces or on a device body that does not reach the macro's supply.
     - the supply test in ``make test``, function at every corner
   * - V2
     - The strobe came after a single-bit miss had fully discharged (0.02 to 0.17 V at sense at ss), below tap 0 and below the latch's input range, so every trim failed. The trip inverter followed the PMOS threshold.
     - serious
     - A four-column timing row that falls four times as fast as a miss, a detector that trips near half the supply, and 0.5/0.3 compare search-line devices. The scheme was reviewed on its own (T1 to T4 above).
     - delay bench (miss at sense as a share of the supply), trim_centre, margin at the held code, trim bench
   * - V3
     - No trim ran on transistors at any corner, so only the levels harness judged the trim.
     - serious
     - The trim bench runs the trim logic through d_cosim against the replica word, its latch and the real ladder, one run a corner, and prints the chosen code, the window and its distance from the centre of the run's own levels. The row is not met at tt, sf and fs, because the latch decides a falling miss 70 to 150 ps after sae. Three attempts are recorded in the design failures, and the row stands as out of reach with this latch.
     - trim_transistors row
   * - V4
     - The margin bench trimmed at the corner itself, drove the search lines from sources and found offsets with ideal switches on the latch inputs.
     - serious
     - Each sample is trimmed at 1.8 V and 27 C within the same run and holds its code at 1.6 V. The search lines come from sl_driver, and each offset is found with the latch on its released match line.
     - margin, margin_untrimmed, trim_centre
   * - V5
     - CI took 59 minutes of 120 before the drawn core and the new benches, with every whole-macro run holding 5.8 GB.
     - serious
     - A budget in slot-minutes with a ceiling for each bench in the CPU document, a shorter pattern (23 searches in place of 42, each hit a single-bit miss for its neighbours), and the 75-minute bar printed by .ci/run.
     - the time that .ci/run prints
   * - V6
     - vref read 0.83 V at sense against a 0.99 V tap in the delay bench.
     - minor
     - It was settling from power-up, not kickback (0.815 V 75 ns after the ramp). The delay bench searches on a settled vref, and vref carries 5 pF of MIM capacitance, which keeps its value at the low codes.
     - ladder_settling and ladder_kickback rows, vref_kick_mv in the delay bench
   * - V7
     - Benches named a machine path for the kit, the ringing after the match edges was not checked, qcrit stopped at 40 fC without an upset, and four block benches had no row.
     - minor
     - Benches reach the kit through PDK_ROOT. Gear integration removed the ringing (17 mV to 0.07 mV) and moved no figure by more than 2%, so the benches keep the default. qcrit doubles its charge until an upset and then bisects. The block benches carry rows of the project's own.
     - block rows, qcrit
   * - V8
     - The crossings of the ranges were not run.
     - minor
     - ``make crossings`` runs each block's shortest bench at slow and cold and at fast and hot, both at 1.6 V, with the passives at the opposite extreme. The results are in the crossings document.
     - crossings document
   * - V9
     - With the array powered the power was 1.054 mW against 1.0 mW.
     - serious
     - Power is printed by block. The search-line drivers were the largest part and now have stages of 1/0.5, 1.5/0.75 and 4/2, and the ladder draws half its former current with a trim hold of 16 cycles.
     - power row
   * - L1
     - After a trim_load, a trim start moved the trim pins to the previous trim's code at the rising edge that raised a user search, so that search was sensed at the wrong code.
     - serious
     - The pins follow the trim search's code from a copy of its busy flag taken at the falling edge, so they move only at falling edges.
     - logic_bench (trim pins checked at every edge, each search's code at sense)
   * - L2
     - Reset during a write took the word line and wen low at the same instant, so the bitlines could equalise while the word line was still high.
     - serious
     - wen is cleared by a copy of reset taken at the falling edge, after the word line, and ready stays low until then.
     - logic_bench (reset in the middle of a write, model's sequencing count)
   * - L3
     - The model started every discharge at the search line's midpoint, so its sense instant came 68 ps early at tt.
     - minor
     - A stack onset, found from the block run of the single-bit miss, delays the discharge of every line.
     - model_delay at the five corners, tests of the model

Review of the held-line sensing plan
------------------------------------

The plan to end the evaluation before the latch decides, in the sense timing document, was reviewed with the specification, the margin budget and the prototype's deck and figures, by a reviewer who had no part in it. The review ran no simulations and worked its cases by hand from the netlists and the prototype's figures. The plan was then changed as the table says. No block has been drawn to it yet, so every row is covered by a run still to be made.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A held miss at 0.7 of the supply leaves half the separation at 240 mV at 1.6 V, against 254 mV of the budget's other lines, so the margin would be negative.
     - serious
     - The held miss is set at 0.33 to 0.50 of the supply, where half the separation is 400 to 536 mV, and the budget is rebuilt with the hold's three lines.
     - margin budget at the corner of the highest held miss, margin bench
   * - P2
     - With the latch's floor of about 0.75 V, the latch row's lowest code at ss and -40 C lies below the floor for any held miss under 0.53 of the supply, and the prototype's held misses spread from 0.30 to 0.49 across corners, so no placement satisfies both the floor and the margin.
     - serious
     - The latch gains a pfet input pair beside its nfet pair, so that it decides on held levels down to the lowest tap in use, and the held miss stays at 0.33 to 0.50.
     - latch row of the project's own at ss and sf at -40 C, margin bench
   * - P3
     - Search to sae in the prototype was 1,129 ps at ss, and a tapered driver, a central placement and a higher trip save only about 35 ps, because the path effort from the detector to evaluate's 144 um is about 30.
     - serious
     - evaluate's load is cut about threefold (P4), and the prototype must show at least 180 ps saved at ss before any block is drawn.
     - sense_instant at ss at both temperature ends, prototype run
   * - P4
     - The stop devices of the prototype carry 4.5 um of gate a driver, 144 um in all, against the 3.5 um that the plan gave, and with the wire, the detector's extra load and the strobe's extra stage they add 52 to 58 uW, taking power to 1.002 to 1.008 mW.
     - serious
     - One series device shared by both chains of a driver and a 1/0.15 pull-up cut the load to 56 um and about 25 uW. The prototype's power is measured before design.
     - power row at tt, 1.8 V, 50 MHz
   * - P5
     - The prototype's miss fell 13 to 39 mV in the first 300 ps after sae, while the latch decides, against 10 mV in the budget, because sae came before the far end of the lines was off. At ff and 105 C, 0.3 of the supply is above the compare devices' threshold.
     - moderate
     - sae is timed from a replica line that must fall to 0.1 of the supply. The bench reports the line's level at the decision and the search lines' levels at sae, and a run with sae held low separates the kickback.
     - hold-drift target, evaluate to sae target, residual-discharge budget line
   * - P6
     - The plan said the drift of the window's centre shrinks, but the prototype moved the held miss at ss by 0.146 of the supply from -40 C to 105 C, against 0.12 today.
     - moderate
     - The drift line is taken as about 79 mV and recomputed from prototype runs at 1.8 V and 27 C and at each use condition.
     - margin budget, margin bench
   * - P7
     - sf did not simulate, fs at -40 C, sf at 105 C and ff at 1.6 V and -40 C were not reported, and sf at -40 C is likely the lowest held miss.
     - moderate
     - The prototype reaches its operating point from a supply ramp and is run at every process corner at both temperature ends and both supply ends before design.
     - prototype corner sweep, margin bench at sf
   * - P8
     - A latch row that accepts any decision before the next precharge would pass one made 19 ns late, and a line driven from a source hides the kickback of about 95 mV on a floating line near code 14.
     - moderate
     - A decision counts only when the match output has settled within 1.5 ns of sae, the line floats on a match line's capacitance, and vref comes from the ladder with 17 latches.
     - latch row of the project's own, delay row
   * - P9
     - A code chosen from the sample's window at the 1.6 V use condition would leave out the drift from trim to use and overstate the margin.
     - moderate
     - Each sample's window is found at 1.8 V and 27 C and its code is applied at the use conditions, as the product is trimmed.
     - margin bench and its code-difference row
   * - P10
     - A target of the line's fall plus 30 ps cannot be met by an inverter chain, and a trip measured from the timing row at half the supply turns negative once the detector trips above half.
     - minor
     - evaluate to sae has a lower and an upper bound, and the stop path is timed from the detector's output.
     - timing bench

A run of the prototype after the review, with the fixes of P3, P4 and P5, confirmed P3. From the timing row's trip, evaluate fell after 223 ps at ss, 1.6 V and -40 C, and the far end of the lines fell below 0.1 of the supply after 675 ps, so search to sae would be about 1,350 ps against sense_instant's 1,000 ps. The plan was therefore not built. A footer per word, tried next in the same deck, let the line share its charge with the foot node and fall a further 560 mV after the footer turned off. The sense timing document gives both runs' figures.

Review of the sense figures and CI time
---------------------------------------

The landed design was read again against the figures that CI printed for it, with diagnostic reruns of the delay, qcrit and margin decks. Every row was met in CI, but some figures did not describe the product. Each finding is kept here with its fix, or with the reason that it has none yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The latch decides 104 to 171 ps after sae while a single-bit miss is still falling, by 136 to 226 mV over that time in the delay deck at the mid-scale code. At fs and 105 C the miss is 17 mV below vref at the sae edge and 243 mV below it at the decision, so the trim on transistors lands 1.87 steps from the centre of the levels at tt and 2.79 at fs, and the margin bench's held code is not the one that the product's own trim would choose.
     - serious
     - None yet. Five holds were tried in prototypes, and none meets sense_instant at ss, 1.6 V and -40 C (the held-line sections of the sense timing document). In a development run of the margin bench's deck with a trim on transistors added, on the bench's schematic stand-ins of the word and replica, the margin at each sample's transistor code fails at ss, 1.6 V and 105 C, where some samples fall below 60 mV.
     - trim_transistors and margin:own_trim_code (pending), and the margin at the transistor code once a hold is found
   * - H2
     - The latch does not decide while both inputs sit below about 0.75 V at ss and -40 C, so the lower edge of the window at cold is set by the latch and not by the miss level.
     - serious
     - None yet. A second, pfet input pair decided the failing case at every corner, but its kickback misread held lines at the lowest codes at ff, sf and fs, and it added about 55 uW, so it was not adopted (see "Second, pfet input pair not adopted" in Design failures).
     - review:S1 (pending), and a latch row of the project's own at the five corners once a latch meets it
   * - H3
     - The critical charge with the word line high moved from 12 to 1,640 fC with the way the bitlines were held, and the datasheet gave one figure without its hold.
     - moderate
     - The qcrit bench prints the charge for the stated hold, for bl_eqwd and bl_bias as if a word line overlapped the equaliser, and for floating bitlines, with the macro's own periphery. The datasheet says which state the product can reach.
     - qcrit and tile_qcrit
   * - H4
     - The margin budget names fs, 1.6 V and 105 C as the least separation, but the margin rows ran at ss and ff only. At sf the corner pass's operating point was false for some codes after gmin stepping, and the bench failed.
     - serious
     - None landed yet. A version of the bench that takes its taps and its searches from transients with no operating point, refuses any stepped operating point and adds rows of the project's own at sf and fs met both skewed corners in 40 samples each in development runs, with no sample voided, but a sample took about 0.7 slot-minutes with eight running at once, so the 480 samples would put CI well past 60 minutes. Its CPU time must be cut before it lands.
     - margin rows at sf and fs, once the bench's CPU time is cut
   * - H5
     - CI took 84 minutes and 335 CPU-minutes on a clean clone, and 92 minutes in its landing run.
     - serious
     - .ci/run prints both figures against 60 minutes and 240 CPU-minutes, and the CPU document keeps a ceiling for every bench. The qcrit bench was brought back to about 2 CPU-minutes. The cuts to the pattern bench (bypass and longer steps) turned latch decisions at sf and ff and were undone, and no cut to the margin bench was found that keeps its figures, so CI is still over 240 CPU-minutes.
     - the figures that .ci/run prints
   * - H6
     - ``make pattern`` stopped at once on a fresh clone, because it did not build the tile's layout that the macro simulates.
     - minor
     - The target builds the layout first.
     - ``make pattern`` on a fresh clone, recorded in the README
   * - H7
     - The README and datasheet gave the margin at the code held from trim, the model's code and not a part's own.
     - serious
     - Both now name the code, and the margin at a part's code stands in signoff/pending.
     - margin:own_trim_code
