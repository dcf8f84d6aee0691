Sense timing
============

The sense instant is set by the timing row, an eighteenth match line that every search discharges several times faster than a single-bit miss. Its detector trips near half the supply, and two inverters carry the trip to sae. A single-bit miss is then between 0.4 and 0.6 of the supply at sense at every corner and temperature, and the lower edge of the trim window lies inside the ladder, between codes 1 and 14.

The first cut timed sae from a timing row that was itself a single-bit miss, through an inverter whose trip followed the PMOS threshold. At ss, 1.6 V and -40 C that inverter tripped near 0.6 V, and a single-bit miss had fallen to 0.02 to 0.17 V by sense, below tap 0 and below the input range of the latch. Every trim failed.

Timing row
----------

The timing row, rhcam_timing, is 16 rhcam_tcell compare cells on the same search lines as the words. Columns 0, 5, 10 and 15 have their data gates at vdd and the other twelve at vss, so every search opens eight stacks on it, four times as many as a single-bit miss opens on a word. Its capacitance is that of a word, so it falls four times as fast. The forced columns are spread along the row so that the far end of the search lines is in the path.

Compare devices
---------------

The search-line device at the foot of each compare stack is 0.5/0.3 in place of 1/0.15. Its gate area is the same, so the search-line load and the threshold mismatch are unchanged, and it carries about half of the current. A single-bit miss then falls about 3 mV/ps at ss, 1.6 V and -40 C instead of 5.7 mV/ps, so the 200 ps from the detector's trip to sae move it by about 0.6 V and not by 1.1 V. The data device at the match line stays 1/0.15, because a longer one charged the inner stack node too slowly during precharge and cost full matches in the first cut.

Detector and strobe
-------------------

The detector is an inverter of 2/0.15 over 1/0.15, which trips near half the supply at the five corners. Inverters of 6/0.15 over 3/0.15 and 24/0.15 over 12/0.15 follow it and drive sae to the 17 latches. The strobe is not gated by search, because the timing row is precharged high whenever search is low, so sae is low then. The precharge path of search_timing is unchanged.

Ladder
------

The ladder keeps its range: code c gives (c + 4)/19 of the supply, from 0.21 to 1.0 of the supply in steps of 0.053 of the supply (85 mV at 1.6 V). A full match sits near vdd, so the upper edge of the window is code 14 or 15, and the window's midpoint lies up to half a step below the centre of the two levels. In the levels at sense the lower edge lies at the single-bit-miss level net of offset, near codes 4 to 7, at least two steps above tap 0, and the trim logic run against the model finds it there. The trim on transistors finds its lower edge two to three codes below the miss level, because the latch decides while the miss is still falling, as the held-line section below says.

Levels at sense
---------------

The levels below come from the delay bench (one extracted tile row four across, schematic periphery, mid-scale code) in development runs of ``signoff sim signoff/pemtagcam.toml delay``. The search-line drivers were cut again after these runs (final stage 4/2 in place of 6/3), which slows the search lines and moves the sense instant later. The datasheet gives the figures of the design as it stands. The ss rows are from the design as it stands. The tt and ff rows are from a run before the last two reductions of the search-line drivers, which slowed the search lines and raised the share at ss by about 0.03.

.. list-table::
   :header-rows: 1

   * - Condition
     - Single-bit miss at sense, share of the supply
     - Full match at sense
     - Delay
   * - ss, 1.6 V, -40 C
     - 0.43
     - 1.63 V
     - 1.43 ns
   * - ss, 1.6 V, 105 C
     - 0.56
     - 1.61 V
     - 1.39 ns
   * - tt, 1.8 V, -40 C and 105 C
     - 0.45 and 0.53
     - 1.79 V
     - 0.77 and 0.83 ns
   * - ff, 1.95 V, -40 C and 105 C
     - 0.46 and 0.54
     - 1.94 V
     - 0.53 and 0.62 ns

Sense latch
-----------

The input pair is symmetric, 3/0.3 on each side, with the gate area of the former 2/0.5 pair, and the tail is 4/0.15. The former pair had a wider vref device, which gave an offset of 85 to 110 mV towards a miss and put the upper edge of the window at code 13. A full match can now read 1 at code 15, where vref is vdd, and the trim accepts a window that reaches code 15.

Below about 0.75 V on vref at ss and -40 C, and 0.70 V at fs and 105 C, neither input device conducts before a falling miss has passed the threshold, so the latch does not decide and the SR stage keeps the previous result. The trim searches the full match before the miss at every code, so an undecided miss keeps the full match's 1 and that code fails. The window's lower edge at cold is therefore set by this floor rather than by the miss level, one or two codes above it.

A second input pair of pfet fingers was prototyped to remove the floor and was not adopted, because its kickback misread held lines at the lowest codes at ff, sf and fs and it added about 55 uW (see "Second, pfet input pair not adopted" in Design failures).

Margin budget
-------------

A part is trimmed once at 1.8 V and 27 C and keeps its code. The taps track the supply, so the code's threshold keeps its share of the supply, while the window's centre moves with the share of a single-bit miss. That share rises with temperature by about 0.12 at every process corner, from 0.39 to 0.56 at 1.6 V, and moves by up to 0.08 between trim and use at one process corner. The centre, halfway between the full match and the miss, moves by half of that. The budget takes the least separation, at fs, 1.6 V and 105 C, and holds only at the model trim's code, the code that the trim logic chooses against the model with the levels at sense, which the margin bench holds. A part's own trim on transistors chooses a code up to about 2.8 steps from the centre of the levels, as the held-line section below says, and a development run of the margin bench's deck with that trim added, on the bench's schematic stand-ins of the word and replica, found the margin at that code below 60 mV in some samples at fs, 1.6 V and 105 C, and at ss, 1.6 V and 105 C.

.. list-table::
   :header-rows: 1

   * - Part, at sense, 1.6 V
     - Budget
   * - half the separation of full match and single-bit miss, share 0.56
     - 352 mV
   * - latch offset, word against replica, 200 samples
     - 36 mV
   * - single-bit-miss level, word against replica, 200 samples
     - 80 mV
   * - half a ladder step, at the model trim's code
     - 43 mV
   * - drift of the window's centre from trim at 1.8 V and 27 C to use at 1.6 V, -40 C or 105 C
     - 65 mV
   * - vref disturbance and settling, back-to-back searches
     - 10 mV
   * - full-match droop, leakage and coupling, ladder mismatch
     - 20 mV
   * - remainder against 60 mV, at the model trim's code only
     - 98 mV

Delay
-----

The delay at ss and 1.6 V was 1.43 ns at -40 C and 1.39 ns at 105 C against 3.0 ns, in the development runs above, with vref settled at its tap. With the smaller search-line drivers a development run gave 1.53 ns at -40 C and 1.46 ns at 105 C, so the stretch figure of 1.8 ns is still met.

Held-line sensing (plan)
------------------------

This section is the plan for the next change of the sense timing. It is not built yet, and the sections above describe the design as it stands.

In the design as it stands the latch decides while a single-bit miss is still falling. Its output crosses half the supply 104 to 171 ps after sae rises, and the miss falls a further 136 to 226 mV meanwhile, so the trim on transistors chooses codes up to 2.8 steps from the centre of the levels at sense. In the planned scheme the evaluation ends before the latch decides. The timing row's trip brings every search line down, so that no compare stack conducts, and sae rises only once the lines are low. Each match line then holds the level that it had when its stacks turned off, and the latch compares a held line with vref.

Isolation rejected
~~~~~~~~~~~~~~~~~~

An isolation device per word between the match line and its latch was considered first and rejected. A transmission gate of a 1/0.15 nfet and a 2/0.15 pfet, its gates at the rails, was swept in ngspice at ss, 1.6 V and -40 C. It conducts 1.8 to 6.4 kohm at 0.4 to 0.6 V and 3.4 to 7.9 kohm at 1.2 to 1.4 V, but 34 kohm at 0.7 V, 392 kohm at 0.8 V, 892 kohm at 0.9 V and 114 kohm at 1.0 V, because at that supply neither device has gate drive near mid-rail. A single-bit miss crosses that range at sense, so a latch input of about 11 fF would lag the line by hundreds of picoseconds and the held level would depend on the gate's threshold. The same gate at fs, 1.6 V and 105 C stays below 10.5 kohm at every level.

Scheme
~~~~~~

sl_driver gains an input, evaluate, which is high from the start of a search until the hold. In each of the two chains a 1/0.15 pfet pulls the node ahead of the final inverter high while evaluate is low, and one 1.5/0.15 nfet, shared by the pull-downs of that stage in both chains, cuts them, so the final inverter's nfet discharges the line with no contention. Only one line of a pair is high in a search, so the shared device carries one stage's current. evaluate adds 3.5 um of gate per driver, 56 um in all, and sl and the line's rise are unchanged while evaluate is high.

search_timing drives evaluate from the detector, so that evaluate falls soon after the trip and rises again when the timing row is precharged. sae is timed from a replica line at the far end of the drivers, a quarter-scale copy of a driver's last stage with a quarter of a search line's load, gated by evaluate as the drivers are. sae rises when the replica line falls below 0.1 of the supply, so that the stacks are off at every corner before the latch starts. The timing row keeps its place and its forced columns set when the hold comes.

The hold cannot place a single-bit miss both above the latch's floor of about 0.75 V and low enough for the margin, so the sense latch gains a pfet input pair beside its nfet pair, and the held miss is set at 0.33 to 0.50 of the supply, where half the separation of the levels is 400 to 536 mV at 1.6 V and tap 0 lies at least two steps below it. The kickback of the decision lands on the match line as today.

Timing targets
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Quantity
     - Target
     - Reason
   * - search to sae, ss, 1.6 V, -40 C and 105 C
     - at most 950 ps
     - sense_instant keeps its 1,000 ps
   * - detector output to evaluate falling
     - at most 100 ps at ss
     - evaluate's load cut to 56 um and its wire
   * - far end of a line below 0.1 of the supply, after evaluate falls
     - at most 150 ps at ss
     - stacks off before sae, ff and 105 C included
   * - evaluate to sae
     - at least the far end's fall to 0.1 of the supply, at most 60 ps more, at every corner
     - the latch decides on a held line
   * - held single-bit miss, share of the supply
     - 0.33 to 0.50 at every process corner, both temperature ends and both supply ends
     - within the range of the latch with both input pairs, and half the separation at least 400 mV at 1.6 V
   * - fall of a held miss from sae to the latch's decision
     - at most 10 mV at every corner
     - the decision sees one level

Prototype figures
~~~~~~~~~~~~~~~~~

A prototype of the scheme ran in the margin bench's deck (the word and replica as compare stacks, 16 drivers, the timing row, the strobe and two latches on schematic transistors, code 10) with eight forced columns, a 3/0.15 pull-up and a 1.5/0.15 series device per chain, and evaluate driven from the detector by an inverter of 20/0.15 over 10/0.15. It held the lines, but its stop path was too slow.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip to evaluate
     - Search to sae
     - Miss at sae
     - Miss 300 ps and 1 ns after sae
     - Full match 1 ns after sae
   * - tt, 1.8 V, 27 C
     - 187 ps
     - 750 ps
     - 0.608 V
     - 0.585 and 0.584 V
     - 1.683 V
   * - ss, 1.6 V, -40 C
     - 273 ps
     - 1,129 ps
     - 0.477 V
     - 0.464 and 0.464 V
     - 1.514 V
   * - ss, 1.6 V, 105 C
     - 271 ps
     - 1,093 ps
     - 0.710 V
     - 0.685 and 0.679 V
     - 1.511 V
   * - fs, 1.6 V, 105 C
     - 229 ps
     - 949 ps
     - 0.783 V
     - 0.755 and 0.751 V
     - 1.517 V
   * - ff, 1.95 V, 105 C
     - 151 ps
     - 602 ps
     - 0.677 V
     - 0.638 and 0.631 V
     - 1.810 V

The miss moves by at most 7.3 mV from 300 ps to 1 ns after sae, so the line is held once the lines are down. The prototype's ff corner and its ss corner at 105 C took the nominal resistor and capacitor models. Search to sae at ss misses its 1,000 ps by 129 ps and the held miss at ss and -40 C lies at 0.29 of the supply, because evaluate carries 144 um of gate and 30 fF of wire from one inverter. At sf the prototype's operating point failed, as the margin bench's does there, and no figure was taken. The full match drops about 95 mV after sae by the latch's kickback, as it does today. The miss still fell 13 to 39 mV in the first 300 ps after sae, while the latch decides, so the prototype's sae came too early at every corner. The design therefore cuts evaluate's load about threefold, which must save at least 180 ps at ss in the prototype before the blocks are drawn, and times sae from a replica line.

Prototype after the review
~~~~~~~~~~~~~~~~~~~~~~~~~~

The prototype was then run as the review's fixes describe it: one 1.5/0.15 series device per driver, 1/0.15 pull-ups, evaluate from the detector through an inverter of 12/0.15 over 6/0.15, and sae from a full-size replica driver loaded as a search line of the margin deck (15 um of compare gates and 49.5 fF), through an inverter that trips low and a NAND with evaluate. The replica line tracked the far end of the real lines within 6 ps. The times below are from the timing row's fall through half the supply, in the same deck at code 10.

.. list-table::
   :header-rows: 1

   * - Corner
     - evaluate falls
     - Line through half the supply
     - Line below 0.1 of the supply
     - sae
     - Search to sae
     - Held miss
   * - tt, 1.8 V, 27 C
     - 150 ps
     - 400 ps
     - 488 ps
     - 756 ps
     - 1,136 ps
     - 0.484 V
   * - ss, 1.6 V, -40 C
     - 223 ps
     - 579 ps
     - 675 ps
     - 1,133 ps
     - 1,724 ps
     - 0.340 V
   * - fs, 1.6 V, 105 C
     - 182 ps
     - 486 ps
     - 609 ps
     - 902 ps
     - 1,407 ps
     - 0.704 V

With a 1/0.15 pull-up the node ahead of each final inverter takes about 200 ps at ss to turn that inverter over, and the line then takes about 100 ps more to fall through half the supply. Even with sae at the moment the far end of the lines falls below 0.1 of the supply, search to sae at ss would be about 1,350 ps, 350 ps over sense_instant, and the pull-ups that would make it faster bring back the load and the power that the review removed. Stopping the search lines therefore cannot meet sense_instant with drivers of today's size, and the plan is not built. A footer device per word between the compare stacks and vss, turned off by evaluate, was tried next in the same deck (a 4/0.15 nfet per word, the stacks' sources on a foot node of their own, and sae three inverters after evaluate). It does not hold the line either. At ss, 1.6 V and -40 C the single-bit miss went on falling from 0.81 V when evaluate fell to 0.46 V at sae and 0.25 V 1 ns later, because the line shares its charge with the foot node, which rose to 0.25 V. Search to sae was 1,127 ps there. A held line in this array therefore needs a hold that neither passes a mid-rail level through a switch at 1.6 V nor leaves a discharge path with capacitance behind it. No such scheme has been found, and the latch floor of review:S1 is left to a second, pfet input pair, which the review also proposed.

Direct pull-down and a tracking gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two more holds were run in the same deck at ss, 1.6 V and -40 C, at code 10.

The first gives each search line a 2/0.15 nfet to vss on a signal, stop, and cuts the pull-up of each driver's last stage with a 10/0.15 pfet shared by its two lines, the last stage's pfet widened to 6/0.15 to keep the rise. The detector is widened to 4/0.15 over 2/0.15, two inverters (12/0.15 over 6/0.15, then 48/0.15 over 24/0.15) drive stop, all 16 columns of the timing row are forced, and sae waits for a replica driver's line to fall, through an inverter that trips low and a NAND with stop. The line then holds, and the single-bit miss moved by 13 mV in the nanosecond after sae, most of it the latch's kickback. The path is too slow.

.. list-table::
   :header-rows: 1

   * - Step
     - Time at ss, 1.6 V, -40 C
   * - search to a line through half the supply
     - 443 ps
   * - line to the timing row's trip
     - 147 ps
   * - trip to stop through half the supply
     - 305 ps
   * - stop to the lines below 0.2 of the supply
     - 242 ps
   * - those lines to sae
     - 331 ps
   * - search to sae
     - 1,467 ps
   * - held single-bit miss
     - 0.652 V, 0.41 of the supply

The lines' own capacitance sets the limit. A 2/0.15 pull-down takes about 240 ps to bring 100 fF below 0.2 of the supply at this corner, about as long as the driver takes to raise it, and the timing row cannot trip before the lines are up. Search to sae would be about 1,140 ps even with sae at the instant the lines fall, 140 ps over sense_instant, and a wider pull-down on 32 lines puts a few hundred micrometres of gate on stop, which the power row cannot carry.

The second puts a transmission gate of a 2/0.15 nfet and a 4/0.15 pfet between each match line and its latch, the nfet's gate one inverter after the detector and the pfet's two, so that the gate opens just before sae. When the nfet's gate fell, the single-bit miss was at 0.632 V while the latch's input had stopped at 0.997 V, because the gate stops conducting as the line passes 0.7 to 1.0 V. The latch's kickback then moved the isolated input by about 240 mV for the miss and 380 mV for a full match, since the input has only the latch's own capacitance. Isolation therefore fails on tracking and on kickback, as its sweep predicted.

Budget lines
~~~~~~~~~~~~

The margin budget gains three lines for the hold, each word against replica: the residual discharge between sae and the decision (at most 10 mV), the coupling of the falling search lines into a held line through the compare devices' overlap (common to the word and the replica, so only its mismatch counts), and the kickback on a held line, which is today's. The prototype moved a held miss at ss by 0.146 of the supply from -40 C to 105 C, against 0.12 today, so the drift line grows to about 79 mV and is recomputed from prototype runs at 1.8 V and 27 C and at the use conditions of each process corner before design. A held miss at 0.50 leaves half the separation at 400 mV at 1.6 V, against a budget of about 280 mV with the new lines.

Rows that cover it
~~~~~~~~~~~~~~~~~~

The latch bench gains a row of the project's own at the five corners. It counts the codes at which a held line 60 mV above the tap fails to read 1, or one 60 mV below fails to read 0, from one code below the lowest held single-bit miss at any corner up to code 14, and it must be 0. The line floats on a match line's capacitance from its release before sae, vref comes from the ladder with 17 latches on it, and a decision counts only when the match output has settled within 1.5 ns of sae, inside the delay row's budget. The trim on transistors must then be met at every corner. The margin bench takes each sample's margin, at each use condition, at the code that the trim logic would choose from that sample's own transistor window at 1.8 V and 27 C, found with searches on transistors at each edge and one code beyond, and a row of the project's own counts the samples where that code and the harness's differ by more than one. delay, sense_instant, model_delay and power keep their limits, and power must absorb the hold, about 25 uW at typical by estimate for evaluate's 56 um and wire, plus the replica line and the second input pair, against a margin of 50 uW in the last CI run (0.950 mW against 1.0 mW). The prototype's power is measured before the blocks are drawn. Before any block is drawn, the prototype is run at every process corner at both temperature ends and both supply ends, its operating point reached from a supply ramp, since at sf it failed as the margin bench's does.
