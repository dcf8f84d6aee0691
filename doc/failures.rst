Design failures
===============

Each entry is a failure met while the circuit was designed, with its cause and the fix.

SR stage offset in the sense latch
----------------------------------

The first sense latch read its two outputs with NAND gates of the SR stage directly. The load on each output then depended on the held state, which pulled the decision towards the old value and gave 58 mV of offset at the fast corner. Minimum inverters now buffer the outputs ahead of a NOR SR stage, and the offset without mismatch is 10 to 26 mV over the corners.

Larger latch input pair
-----------------------

A 4/1 input pair was tried to cut the offset. Its kickback into the 50 fF match line raised the offset to 77 mV at the fast corner and gave wrong decisions at 60 mV of input. The pair is back at 2/0.5.

Whole-macro run time
--------------------

The first delay bench gave ngspice a print step of 10 ps, which also capped its internal step, and the 145 ns run of the whole macro took over 14 minutes of CPU. The bench now prints at 100 ps, lets the truncation error set the step, and uses KLU.

Control-block comparisons in ngspice
------------------------------------

In an ngspice control block `<` and `>` redirect output, so vectors silently failed to appear and the first qcrit run read no upset. The benches use `lt` and `gt`.

Strike pulses
-------------

A PULSE source with a zero width takes the default width, so the strike current stayed on, and a 1 fs width made the time step too small at the slow corner. Strikes are PWL triangles moved in time with `alter`.

Equaliser at the slow corner
----------------------------

Minimum equaliser transmission gates left bl 110 mV off vmid at ss and -40 C, because the gates sit near threshold with body effect at mid-rail. They are 2.4 times wider now. At ss, -40 C and 1.6 V bl is still 65 mV above vmid 8 ns after wen falls. No row depends on it, because the word line is never high while wen is low.

Strike bench start-up
---------------------

The strike bench's operating point fell into gmin stepping at the sf corner for over nine minutes, and `reset` after `alterparam` rebuilt the circuit. It now starts with `uic` and initial conditions on the cells and vref, and changes sources with `alter`.

Transmission gates on mid-scale ladder taps
-------------------------------------------

A transmission gate from a mid-scale tap onto vref was 290 kohm at ss, -40 C and 1.6 V, because the tap sits above the NMOS threshold and below the PMOS one. Every ladder switch now sits at a rail. A code joins vdd and vss to a window of the string, and the worst switch path is 772 ohm at ss.

Precharge overlapping the search
--------------------------------

pre_n rose after the search lines had started to rise, because its driver was too small for 18 precharge gates. The driver and the NOR stage ahead of it are wider, and precharge now ends at least 108 ps before any search line rises.

Full match reading 1 at code 15
-------------------------------

A full match read 1 at code 15, because ml ends about 10 mV above vdd when precharge ends. The latch input device on the vref side is wider, which gives a deliberate offset towards a miss.

Late trip of the strobe inverter
--------------------------------

The PMOS-input trip inverter in search_timing trips near 0.6 V at ss and -40 C instead of 0.75 VDD, so sae comes late. An NMOS stack over a diode against a weak load made sae 663 ps late instead of 345 ps and was reverted. This is still open.

Single-bit miss discharged at sense
-----------------------------------

With 1/0.15 compare devices a single-bit miss is about 0.2 V at sense at ss, below tap 0, so every code passes and the trim fails in the margin bench. Compare data devices of 1/0.6 slowed the miss to 0.51 V at sense at ss and -40 C and 0.67 V at 105 C in the delay bench, with a search delay of 2.17 ns. In the whole-macro pattern bench at tt, however, three of the 17 full matches then read 0 (words 8 and 11 and the replica), each right after a key that differed from it. The likely cause is charge sharing between the match line and the inner stack nodes, which the longer data devices charge more slowly during precharge. The data devices are back at 1/0.15 and the slow discharge is still open.

Reduced truncation tolerance with d_cosim
-----------------------------------------

ngspice sets trtol to 1 whenever an XSPICE device is present, which made the pattern run of the whole macro take about 36 minutes of CPU. The benches with d_cosim set xtrtol to 7, the analog default, because the only XSPICE devices are the digital host and its bridges. The pattern run at tt then took about 16 minutes.

Memory of whole-macro runs
--------------------------

Every transistor of the combined SKY130 models carries its own model cards, about 0.75 MB a device, so a whole-macro run holds about 5.8 GB. Two such runs and the block benches running beside them exhausted the 24 GB of the machine once, and the kernel ended a pattern run. Eight such runs at once on 40 GB of swap thrashed, with each run at under 20% of a core. CI then ran four simulations at a time with swap to take the overflow, or three where no swap could be added, and the short benches could use only those four of the eight cores.

A whole-macro run touches only about 0.25 GB in 15 s of its transient (the referenced pages of a running tt pattern run), so swap takes its cold pages well once its set-up is over. Six runs started together on 32 GB of swap still thrashed, at 33 to 50% of a core each and still reading their model cards after six minutes, because the set-up touches all 5.7 GB of every run. The pattern and power benches now run their decks through measure.macro_run, which holds each run until one of the slots that memory allows is free (four on 24 GB with swap) and lets only two runs read their decks at once. The sign-off of the macro then takes one slot more than the machine has cores, and the short runs take the cores that the whole-macro runs leave.

Wide d_cosim ports
------------------

With one 61-bit output vector the pattern bench hung at the first write, because the Icarus shim of d_cosim holds one 32-bit word a port. The host's outputs are now ports of at most 32 bits in their declared order.

SPARSE solver on the whole macro
--------------------------------

The first whole-macro pattern run hit the 40-minute time-out, because the SPARSE solver reordered the matrix at nearly every step. The whole-macro decks use KLU, which cut a 20 ns test from 108 s to 18 s.

Trim bench reading a stale done
-------------------------------

The first trim self-checking bench read the done flag left over from the previous case and failed three cases. It now waits half a cycle after start.

Array supply at the hundredth node
----------------------------------

rhcam_array listed vdd and vss after its 98 signal ports, so vdd was the 100th node of its call inside pemtagcam. ngspice 45 turns a node at that place whose name equals a parameter into a separate local node, and the sign-off sets a parameter named vdd. Every DICE PMOS and the timing row's data gates therefore hung on a floating node named `{vdd}` in every whole-macro run, the DICE nodes sat near 0.2 V after power-up, and the pattern passed at tt by chance while the other corners failed. The supplies now come first in the ports of rhcam_array and rhcam_tile, and a test in `make test` expands the macro netlist and fails on a node name in braces or a device body that does not reach the macro's supply.

Strobe after a fully discharged miss
------------------------------------

The first timing row was a single-bit miss itself, timed through an inverter whose trip followed the PMOS threshold (about 0.6 V at ss, 1.6 V and -40 C), and a single-bit miss fell about 5.7 mV/ps. By sense it had reached 0.02 to 0.17 V, below tap 0 and below the latch's input range, so every trim failed. The timing row now has four forced columns and falls four times as fast, the detector trips near half the supply, and the compare search-line devices are 0.5/0.3, which keeps their gate area and carries about half of the current. A single-bit miss is now 0.40 of the supply at sense at ss, 1.6 V and -40 C and 0.52 at 105 C in the delay bench, and the delay fell from 1.98 ns to 1.35 ns.

Unnamed inner nodes of the extracted tile
-----------------------------------------

The first extraction of rhcam_tile named none of the DICE or compare nodes, because the sign-off flattens the GDS and keeps only the labels of the top cell, and every inner net of the cell has a twin under the DICE symmetry, so the match gives it no name either. A strike source on `x1.xw0b0.d` would then have made a new floating node, and the strike rows would have passed with no charge reaching the cell. The tile now labels d, dn, d1, dn1, cd, cdn, cd1 and cdn1 of all 16 cells in its top cell with the names that the benches use, and both benches print the smallest swing of any struck node.

Labels on diffusion lost on reading
-----------------------------------

Labels of the compare nodes placed on diffusion came back from the GDS on mvpdiff, a layer that no device uses, so the compare nodes stayed unnamed. Each compare node now carries a diffusion contact with local interconnect, and its label is on the local interconnect.

Strike node names built at run time
-----------------------------------

The strike bench built node names such as `{$cell}.d` in its control section. The sign-off renames `xt1.xw0b0.d` to `xt1.xw0b0_d` for the extracted tile only where the name is written out, so every measure failed on the extracted tile. The bench now lists the nodes by their full names.

Critical-charge search without an upset
---------------------------------------

The qcrit bench stopped at 40 fC without any upset, so its figure was a floor and not a critical charge. The charge now doubles from 40 fC until the struck node upsets and is then bisected in eight steps, up to a ceiling of 2560 fC, which is printed as a floor through upset_found = 0. The extracted tile upsets at 1172 fC at tt, and the schematic tile does not upset up to the ceiling at tt.

Tile boundary twice its size
----------------------------

The first layout set Magic's FIXED_BBOX from `box values`, which gives units of 5 nm where the property takes units of 10 nm, so the boundary of each cell came out twice as large and the tile's area figure was 973 um². The script now writes the boundary from the cell size in those units, and the area figure is 623 um².

Ladder at twice the resistance
------------------------------

The ladder's segments were doubled to halve its current, with 5.1 pF of MIM capacitance on vref. At ss, 1.6 V and -40 C vref was then still 22 mV short of the new tap 160 ns after a one-code step, against 10 mV. For a string, the time constant at the middle codes is the supply times the capacitance over four times the string current, however the segments are split. With at least 5 pF and eight cycles of hold, the current cannot fall below that of the 7.5 um segments. Segments of 8.5 um left 8.7 mV at ss, but 10.2 mV at ff, 1.6 V, 105 C with high resistors and capacitors, because res_high_po rises with temperature. The segments are back at 7.5 um, which leaves 8.0 mV at that crossing, and only the capacitors changed. A lower ladder current needs a longer hold in the trim, and the ladder now has 15 um segments with a hold of 16 cycles (power entry below).

Block bench figures not read
----------------------------

The ladder, latch and timing benches printed their figures as `ladder.tap0 = ...`, with the bench's name in front. The sign-off reads only plain names, so none of these figures reached a row. The benches now print plain names.

Latch at the low taps
---------------------

The latch bench's low-code case, a single-bit miss 60 mV above the code 2 tap after a lower level, reads wrong at tt, ss, sf and fs and at both crossings, and right only at ff and 1.95 V. At 0.32 of the supply both inputs sit near the threshold of the 3/0.3 input pair, so the latch does not resolve within the strobe. No fix is in place yet. A sign-off row on it would fail at most corners, so it stands only in the crossings configuration.

Power over the limit once the array was powered
-----------------------------------------------

With the array supply mended the power at tt was 1.054 mW. The first smaller search-line drivers were then offset by the extracted tile, whose search lines carry 2.75 fF of wiring a row against the 0.75 fF of the estimate, and the total rose to 1.116 mW (0.545 mW in the search-line drivers and lines). Drivers smaller again (final stage 6/3) and a bitline bias of half the current brought it to 1.056 mW. The ladder cannot draw less without a longer trim hold, so the row was still open.

The drivers' stages were then cut again to 1/0.5, 1.5/0.75 and 4/2, which took the search-line block from 0.491 to about 0.42 mW at tt, far more than a bench of one driver on a lumped load had predicted (20.4 to 19.1 uW a driver). Stages of 1.2/0.6 and 3/1.5 saved another 0.044 mW but put sae 985 ps after search at ss against the 1000 ps of the sense instant row. The ladder's segments were doubled to 15 um, with the trim's hold doubled to 16 cycles, which halved its current and took the reference block from 0.089 to 0.051 mW. The total in a development run was 0.950 mW at tt.

Latch offset outside the bisection range
----------------------------------------

The margin bench's offset search first covered -15 to 135 mV around the tap. With the released match line the offset spreads from about -50 to 110 mV over mismatch, so three of 32 samples found no trial on one side and the bench failed them, as it must. The search now covers -100 to 160 mV in five steps.

Transistor trim below the centre of the levels
----------------------------------------------

The first trim on transistors chose code 8 at tt against a centre of 10.9 from the replica's levels. The latch decides a single-bit miss while the line is still falling about 3 mV/ps, so a miss reads 0 at a tap about 250 mV below its level at sense and the window's lower edge lies about three codes low. The midpoint also rounded down. It now rounds up, which gives code 9 (1.9 steps off), and the lower edge is still open.

A block run of the latch alone, with its line falling 3 mV/ps through a fixed vref, placed the flip 147 ps after sae reaches a tenth of the supply at a vref of 0.75 V, 112 ps at 0.9 V and 68 ps at 1.3 V (tt, 1.8 V). Sizing cannot bring this near zero. A 3/0.15 input pair with an 8/0.15 tail and a strobe of twice the width cut it by about a fifth, and the trim bench then gave 1.78 steps at tt and 1.74 at fs against 1.84 and 1.79 for the design as it stands, so the change was not kept. The upper edge of the window is held at code 14 in every run, because a full match sits within 16 mV of tap 15 and the latch's kickback takes it below. For the trim to land within one step at fs, the lower edge would have to lie within one code of the miss level at sense, which needs a latch that decides within about 30 ps of sae or a match line held from sae onward. The row is out of reach with this latch after three attempts and stays in the pending list.

Lumped latch loads of a smaller latch
-------------------------------------

The trim and margin benches load sae and vref with lumped gates in place of the latches they leave out. Those gates still had the sizes of an earlier latch, with half the tail width and a 2.5/0.5 reference device, so sae rose early and fast in both benches. With the loads of the present latch the trim at ff moved from 1.32 to 0.26 steps and at fs from 2.87 to 1.79 steps, because the window's edges move by whole codes with small shifts of sae.

Latch at the low taps, further
------------------------------

The same 3/0.15 pair with an 8/0.15 tail still did not decide the latch bench's code 2 case at ss, 1.6 V and -40 C. An nfet input pair cannot decide with both inputs below its threshold, whatever its size. A latch with a second, pfet input pair would be needed, which is a new latch and was not tried. The trim's order, the full match first, keeps such a code failing rather than passing falsely.

Full match read as a miss at sf and 1.5 V
-----------------------------------------

With the 4/2 search-line drivers, the pattern at sf and 1.5 V, a stretch condition outside CI, read word 1's full match as a miss once (2 errors in 414 results). The same deck with a shorter run and more saved nodes read it correctly, with the latch's outputs fully split and the match line at 1.42 V against a vref of 1.10 V, so the decision depends on the time steps of the run. The design with 6/3 drivers gave no error there. The cause is not found, and the case is listed as a miss of the stretch row in the datasheet.


Model parameters ignored
------------------------

The first model read its parameter file through a case statement on the parameter's name. Icarus compares strings wrongly in a case statement, so no parameter was set and the model ran on its built-in values without any error. The names are now matched by an if chain, and the model's tests check that a changed strobe delay moves the model's delay by the amount its equation gives.

Model sense instant early
-------------------------

The first model started the discharge of every match line at the midpoint of the search line's rise. The timing row then reached the detector's trip in 71 ps at tt against 139 ps in the block run, and the model's sense came 68 ps early. The stacks conduct only once the search line is well above threshold, so the model has a stack onset, found from the block run by drawing the single-bit miss's straight fall back to the supply. The timing row's fall and the miss level at sense then agree with the block run within a few picoseconds and 10 mV.

Trim pins moved at a rising edge
--------------------------------

The logic top chose the trim search's code for the trim pins from the search's busy flag, which rises at a rising edge. When a code had been loaded after an earlier trim, a trim start moved the pins to the earlier trim's code at the rising edge that raised a user search, which was then sensed at the wrong code. The logic bench found it. The pins now follow a copy of busy taken at the falling edge, so they move only at falling edges.

Reset during a write
--------------------

Reset cleared the word line and wen at the same instant, so a write cut short by reset could end with the bitlines already equalising, and the model counted a sequencing breach. The logic bench found it. wen is now cleared by a copy of reset taken at the falling edge, after the word line has fallen, and the controller is not ready until then. The clock must run for at least one cycle of reset.

Latch noise at the balance point
--------------------------------

The first noise estimate held the latch with sae high and both inputs equal, at its balance point. There the cross-coupled pair sets the gain from the input to the outputs at only 0.16, and the estimate read 27 mV rms, which says nothing of a latch that integrates its input for about 100 ps. The estimate now takes the input pair and tail while they integrate, with their drains held near vdd by noiseless loads.

CI over its bar on a slower machine
-----------------------------------

The clean-clone CI runs of the model and logic took 90 and 101 minutes with four simulation slots. On the 8-core machine of the next runs the same benches took about twice as long (a pattern run 24 to 34 minutes against 9.9 to 12.5), and a margin sample ran at about half its own speed once every core was busy. Four slots left half the cores idle once the whole-macro runs had ended, which such a machine cannot afford within the 120 minutes that a landing allows. The whole-macro runs now wait in measure.macro_run for one of the slots that memory allows, the macro's sign-off takes one slot more than the machine has cores, and the trim on transistors and the block benches run in a configuration of their own beside it. The run then took 107 minutes, still 17 over the 90-minute bar. signoff starts the power run only after the 400 margin samples, and that one simulation with the planted faults after it took the last 31 minutes. The side configurations then started together from the beginning, and the model bench's decks ran at a lower priority than the power run. The next clean-clone run, on a machine of the same kind, took 51 minutes, with every bench about twice as fast as in the run of 107 minutes, so most of the difference was the host's speed. Fewer transients a margin sample and a shorter power run remain the ways to keep CI within its bar on a host as slow as that one.

Model bench read without the sign-off's start-up file
-----------------------------------------------------

The model bench wrote a .spiceinit of its own into each run folder to set one thread. ngspice reads a .spiceinit in the working folder in place of the one that SPICE_USERINIT_DIR names, so the block runs and the transistor delay deck of the model bench were read without the sign-off's settings, ngbehavior=hsa among them, while the delay bench was read with them. The same circuit at ss and -40 C gave 1.52261 ns in the model bench and 1.52414 ns in the delay bench of the CI run, and subcircuit expansion took about seven times as long. The bench now writes no start-up file, and in the next CI run it gave 1.52414 ns at ss, equal to the delay bench, in 5.7 to 6.9 minutes a corner against 8.7 to 9.8. The decks still set one thread in their control blocks.

Critical charge from one hold only
----------------------------------

The qcrit bench held each bitline at VDD/2 through 500 ohm from an ideal source and read 895 fC at ss, 1.6 V and 105 C. The same cell with the macro's own bl_eqwd and bl_bias read about 12 fC, because the equaliser's short lets the selected cells drag the pair and vmid down to about 0.35 V. The bench now runs the specification's hold beside the equalised and the floating holds, each on its own tile with the macro's word-line buffer, search-line drivers and precharge, and the datasheet gives all three with the reason that the controller never reaches the other two.

Operating point of the DICE after gmin stepping
-----------------------------------------------

A first version of the three-hold bench gave the cells .nodeset guesses and let the operating point find each hold's levels with the word line high. At ss and 105 C the operating point came out of dynamic gmin stepping with all four storage nodes at 0.74 V in every tile, and every charge upset the cell. The cells now start at their rails by .ic in standby, and the word line rises in the transient through its buffer.

Strikes in four columns at once
-------------------------------

A faster version struck d, dn, d1 and dn1 in four cells of the same word at the same time, one node a cell. The four strikes couple through the word line, and the node in column 1 upset at 1,040 fC at tt against more than 1,120 fC when struck alone. Each tile now takes one strike at a time.

Word line over equalised bitlines
---------------------------------

With the word line high and the equaliser on, cell w0b0 of the extracted tile loses its data at tt without any strike. Its four storage nodes settle near 0.62 V within 10 ns of the word line rising, while the other cells of the word keep theirs. No change was made to the cell, because the controller raises a word line only inside wen, with half a cycle on each side, and the model and the logic bench count any word line edge outside wen as a violation.

Supply step under uic in the strike bench
-----------------------------------------

Once the strike bench held its bitlines with bl_eqwd and bl_bias in place of 5 kohm to an ideal source, vmid read 1.12 V at ss and 1.38 V at ff just before the storage strikes, not half the supply. The bench starts with uic, and every node without an initial condition, the supply among them, starts at zero, so the supply stepped to its level at the first time point and coupled into vmid, which bl_bias takes about 40 ns to restore. The supply now has an initial condition at its level, and the equalisers' inner nodes start at their standby levels.

Held-line prototypes too slow or leaky
--------------------------------------

Three ways of holding a match line before the latch decides were tried in the margin bench's deck and none was built. A transmission gate per word reads 392 to 892 kohm at 0.8 to 0.9 V at ss, 1.6 V and -40 C, where neither of its devices has gate drive, so it cannot follow a single-bit miss at sense. Stopping the search lines at the drivers' last stage needs the node ahead of each last stage pulled up and the line then discharged, and with pull-ups small enough for the power row that put search to sae about 350 ps over sense_instant at ss. A footer per word left the line sharing its charge with the foot node, and the miss fell a further 560 mV after the footer turned off. Two more were tried after them. A 2/0.15 pull-down per search line on a stop signal held the line, but search to sae was 1,467 ps at ss, 1.6 V and -40 C, because the lines take about as long to fall as to rise. A transmission gate opened just before sae left the latch's input 365 mV above the line, and the latch's kickback then moved that input by hundreds of millivolts. The sense timing document gives the figures. The latch floor is left to a second, pfet input pair.

Power run killed for memory in a shared CI run
----------------------------------------------

A clean-clone CI run made while other simulations of the whole macro ran on the same machine ended SIGNOFF FAIL, because the kernel killed the power run's ngspice for memory and the power row had no value. measure.macro_run counts the whole-macro slots that memory allows on a machine of its own, and it cannot see simulations that it did not start. CI was run again with the machine to itself.

Second, pfet input pair not adopted
-----------------------------------

A prototype of the sense latch with a second input pair, four 1/0.15 pfet fingers a side on a pfet tail from an inverted sae, each side pulling the StrongARM's node down through a 1/0.15 nfet, decided the former failing case at code 2 at all five corners. On a line held on 45 fF it read every code from 0 to 14 right at tt and ss, but at ff a line 60 mV below codes 0 to 2 read 1, and at sf (code 1) and fs (codes 0, 2 and 3) some searches read wrong or did not settle within 1.5 ns. Where the pfet pair decides alone, its drains and tail rise when the inverted sae falls and lift the floating line through the pair's gate capacitance by about the 60 mV under test, while vref stays on its 5 pF. The latch's power rose from 4.3 to 7.2 uW, about 55 uW over 17 latches with the extra load on sae, which would put the macro near 1.005 mW against the power row's 1.0 mW, and the latch offset's budget line rose from 36 to 65 mV. The prototype was therefore not adopted. A smaller pfet pair, or a device on ml that cancels its kickback, is the change left. The same runs found the former latch's offset without mismatch at 0.94 of the supply to be 41.1 mV at tt and 44.2 mV at ff, above the 40 mV that latch_offset holds at 0.7 of the supply, where it is measured.

Time reversal in the Icarus shim
--------------------------------

The pattern and trim benches ran with a largest step of 1 ns, which set about a quarter of the pattern run's time points while the array sat idle between edges. With a largest step of 5 or 20 ns the trim bench at tt printed "time reversal" errors from the Icarus shim of d_cosim at clock edges. A long step that spanned an edge ran Icarus past the edge, and a step rejected after that took ngspice back before it. The pattern bench now places a time point on every edge of the host's clock with a repeating PWL source on a node of its own, so that no step spans an edge, and it allows steps of up to 10 ns between them. With bypass on as well, the bench ran with 8% fewer time points at tt and none fewer at ss, a fifth less load time a Newton iteration, and no such error at tt, ss or 1.5 V. The trim bench with the same edge points at tt took 10,389 accepted and 2,928 rejected points against 13,807, and no less CPU, because its stricter truncation error rejects the longer steps, so it keeps its 1 ns limit. The pattern bench later went back to its 1 ns limit as well, without the edge points (see "Bypass and longer steps turned latch decisions in the pattern bench").

Strike bench counted a start-up pulse of sae
--------------------------------------------

At fs the strike bench printed the word struck on its match line 18 mV above vref at sense. The bench counted the edges of sae from time zero, but under uic, with the supply starting at its level, search_timing pulses sae once at about 0.04 ns. The second edge was therefore the first search, in which no node is struck, and the 18 mV belonged to word 0 unstruck. The bump of the strike came out as -48.8 mV, the level of the unstruck search less that of the struck one. Each edge is now counted from its own search. At fs, in the mid-scale code that the bench holds, every single-bit miss sits 15 to 25 mV above vref at the sae edge with no strike, and the struck word 60.5 mV above it. The latch decides 170 ps after the edge, and by then the struck word is 216 mV below vref, so no false match results. The bench now prints that level as well.

Critical charge judged before a slow cell had recovered
--------------------------------------------------------

The qcrit bench judged each strike 1.5 ns after it. In the tile's configuration at ss and -40 C, a strike of 9 to 400 fC on d left the cell near 0.8 V on d and 0.66 V on dn1 at that time, and the cell recovered fully by 3.5 ns after the strike. The bench read that as an upset and gave 8.3 fC. The run now goes on for 5.5 ns after the strike, and the same corner gives 1,280 fC.

qcrit bench over its CPU share
------------------------------

With three holds side by side the qcrit bench took 47 transients and about 15 minutes at ss and 105 C, against a share of about 1 slot-minute. It bisected every node in eight steps, although only the lowest node gives the figure, and stepped at most 20 ps. It now searches the first node to within 10%, strikes each later node once at the largest charge that the lowest node so far survived, and searches a node further only if that upsets it. Bypass and a largest step of 40 ps take about 40% off the time of a transient. A largest step of 80 ps was tried and dropped, because it let the floating hold's cell keep its data through 1,810 fC at tt where steps of 10, 20 and 40 ps upset it. The run at the same corner takes nine transients of 8 ns and 1.9 minutes of CPU, and gives 905, 10.9 and 987 fC against the earlier 870, 10.8 and 925 fC, each within the 10% that the search now allows.

Bypass and longer steps turned latch decisions in the pattern bench
--------------------------------------------------------------------

With bypass on, the pattern bench at sf, 1.6 V and -40 C read the full match of word 5 in the sixth search as a miss, so the controller reported no hit (2 errors in 414 results), and at sf and 1.5 V five full matches were read as misses (10 errors). The CI run with the earlier settings had read every result at sf correctly. In the failing search match line 5 stood at 1.63 V against vref at 1.17 V when sae rose, and the latch still resolved toward a miss within one step of 84 ps. Bypass skips the evaluation of devices whose terminals have moved less than the tolerances, and the start of a StrongARM's regeneration rests on just such small differences. The same deck without bypass, with the edge points and the longer steps kept, read all 414 results correctly at sf, and the latch resolved toward the match. The same deck without bypass at ff and 1.95 V then read the full matches of words 0 and 1 in the first two searches as misses (4 errors), where the run with bypass and the CI run with the earlier settings had read them correctly, so the longer steps and edge points turn decisions as well. The pattern bench is back on its earlier settings, KLU with steps of at most 1 ns. The earlier miss at sf and 1.5 V (see "Full match read as a miss at sf and 1.5 V") had the same form without bypass, so the start of the latch's regeneration in the whole-macro run depends on its steps even with the earlier settings. The stretch condition at sf and 1.5 V was not run again without bypass.

Margin bench without operating points over its CPU time
-------------------------------------------------------

At sf, 1.6 V and -40 C the margin bench's operating point gave false ladder taps, and with a check that refuses any stepped operating point, 7 of 20 samples at ss and -40 C and 17 of 20 at sf were voided at the searches as well. A version of the bench that runs its taps and its searches as transients with no operating point voided no sample at ss, ff, sf or fs, and met margin and trim centring at sf and fs in 40 samples each in development runs, fs being the worst corner at 210 mV. Its searches need a truncation tolerance of 2, since the default put the sense instant 15 ps late and a single-bit miss 115 mV high, and a sample then took about 0.7 slot-minutes with eight running at once, against 0.44 for the bench in CI. Looser steps moved a single-bit miss by 49 to 67 mV. That version stays off the main line until its CPU time is cut, and the bench in CI keeps its operating points, with the fault of H4 in the design review open.

Margin stated at the model trim's code
--------------------------------------

The README and the datasheet gave the sense margin at the code held from trim at 1.8 V and 27 C, as if it were the code that a part keeps. The margin bench takes that code from the trim logic run in Icarus against the model, with the replica's levels and latch offset at sense. A part's own trim searches the replica on transistors, and its latch decides a single-bit miss while the line is still falling, so its window opens two to three codes below the miss level and it chooses a lower code (design review, finding H1). A development run of the margin bench's deck (schematic stand-ins of the word and replica with the extracted tile's match-line wiring), with a pass added that trims the replica on transistors at 1.8 V and 27 C and holds that code at 1.6 V, found the margin below 60 mV in some samples at ss and 105 C and at fs and 105 C, on the single-bit-miss side at ss. The bench's rows run ss only at -40 C and ff only at 105 C at the model's code, so none of them saw it. The pass was not added to the bench. The documents now name the code at which each margin figure is taken, and the margin at a part's own code stands in signoff/pending until a latch decides on a held line.
