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

The ladder keeps its range: code c gives (c + 4)/19 of the supply, from 0.21 to 1.0 of the supply in steps of 0.053 of the supply (85 mV at 1.6 V). A full match sits near vdd, so the upper edge of the window is code 14 or 15, and the window's midpoint lies up to half a step below the centre of the two levels. The lower edge lies at the single-bit-miss level net of offset, near codes 4 to 7, at least two steps above tap 0.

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

Margin budget
-------------

A part is trimmed once at 1.8 V and 27 C and keeps its code. The taps track the supply, so the code's threshold keeps its share of the supply, while the window's centre moves with the share of a single-bit miss. That share rises with temperature by about 0.12 at every process corner, from 0.39 to 0.56 at 1.6 V, and moves by up to 0.08 between trim and use at one process corner. The centre, halfway between the full match and the miss, moves by half of that. The budget takes the least separation, at fs, 1.6 V and 105 C.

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
   * - half a ladder step
     - 43 mV
   * - drift of the window's centre from trim at 1.8 V and 27 C to use at 1.6 V, -40 C or 105 C
     - 65 mV
   * - vref disturbance and settling, back-to-back searches
     - 10 mV
   * - full-match droop, leakage and coupling, ladder mismatch
     - 20 mV
   * - remainder, against 60 mV
     - 98 mV

Delay
-----

The delay at ss and 1.6 V was 1.43 ns at -40 C and 1.39 ns at 105 C against 3.0 ns, in the development runs above, with vref settled at its tap. With the smaller search-line drivers a development run gave 1.53 ns at -40 C and 1.46 ns at 105 C, so the stretch figure of 1.8 ns is still met.
