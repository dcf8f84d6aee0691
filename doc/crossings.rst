Crossings
=========

The sign-off corners pair slow transistors with high resistors and capacitors, and fast transistors with low ones. The crossings pair them the other way, both at 1.6 V: slow transistors at -40 C with low resistors and capacitors, and fast transistors at 105 C with high ones. Each block's shortest bench runs once at each crossing, outside CI, with the configuration crossings/crossings.toml. It holds the block rows of the sign-off, a write and hold row for the cell without mismatch, and a row on the latch's decisions.

The results below come from ``make crossings``, which runs ``signoff run crossings/crossings.toml -j 2 --out build/crossings``. Every figure is from the schematics with estimated wire loads. The run ends in SIGNOFF FAIL, on the latch's decisions.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_passives_low
     - ss
     - 1.6 V
     - -40 C
     - low
   * - ff_hot_passives_high
     - ff
     - 1.6 V
     - 105 C
     - high

Blocks and benches
------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
   * - rhcam_cell
     - cellyield, one cell with its bitline and word-line drivers, no mismatch
   * - bl_eqwd, bl_bias
     - eqwd, one column of 17 cells written both ways
   * - sl_driver, search_timing, ml_precharge, rhcam_tcell
     - timing, one search with the timing row and 17 latches
   * - sense_latch
     - latch, decisions at 60 mV and offset by bisection
   * - ref_ladder
     - ladder, taps, code steps and back-to-back searches

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_passives_low
     - ff_hot_passives_high
     - Status
   * - cell_write_hold
     - 0 failures
     - 0
     - 0
     - met
   * - ladder_settling
     - at most 10 mV
     - 0.9 mV
     - 6.8 mV
     - met
   * - ladder_kickback
     - at most 10 mV
     - 4.8 mV
     - 4.3 mV
     - met
   * - ladder_current
     - at most 60 uA
     - 26.9 uA
     - 18.8 uA
     - met
   * - latch_offset
     - within 40 mV
     - 17.6 mV
     - 21.5 mV
     - met
   * - latch_decisions
     - 0 wrong
     - 1
     - 1
     - missed
   * - eqwd_peak_current
     - at most 1.0 mA
     - 0.19 mA
     - 0.34 mA
     - met
   * - eqwd_gap_on
     - at least 0 ps
     - 251 ps
     - 147 ps
     - met
   * - eqwd_gap_off
     - at least 0 ps
     - 267 ps
     - 166 ps
     - met
   * - eqwd_write
     - 0 errors
     - 0
     - 0
     - met
   * - sense_instant
     - at most 1000 ps
     - 932 ps
     - 610 ps
     - met
   * - precharge_lead
     - at least 50 ps
     - 138 ps
     - 100 ps
     - met
   * - precharge_gap
     - at least 50 ps
     - 544 ps
     - 354 ps
     - met

The ladder's taps near the top of the range sit up to 35 mV below (c + 4)/19 of the supply at ss_cold_passives_low, because the switch trees are a larger share of the string when the resistors are low. The trim takes this up, since it works on codes.

Findings
--------

The ladder settled too slowly at ff_hot_passives_high in a first run, with segments of 8.5 um. vref was 10.2 mV short of the new tap eight cycles after a one-code step, because res_high_po rises with temperature and the capacitors are high there, so this crossing and not the slow corner sets the time constant. The segments went back to 7.5 um, and the row was met with 8.0 mV. The ladder now has 15 um segments with a trim hold of 16 cycles, which halves its current, and the row is met with 6.8 mV. The row stays in this configuration.

The latch decides wrongly at both crossings in its low-code case, a single-bit miss 60 mV above the code 2 tap. Both inputs sit near the threshold of the input pair, so the latch does not resolve within the strobe. The same case fails at tt, ss, sf and fs of the sign-off corners and passes only at ff, 1.95 V. A 3/0.15 input pair with an 8/0.15 tail did not mend it. It is not mended here, and the row stays as a listed miss.

Not run at the crossings: the whole-macro pattern and power benches, delay, strike, qcrit and margin, and the cell yield run over mismatch at the skewed corner.
