pemtagcam datasheet
===================

pemtagcam is a 16-word by 16-bit binary content-addressable memory macro on SKY130 for the tag store of a radiation-tolerant translation buffer. Each bit is a DICE storage cell with a dual-XOR compare. A word reports a match only when the key matches both homologous copies of every bit, so a strike that flips one copy for a moment cannot hide a miss. A replica word with its own match line and latch trims the shared sense reference in production.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - vdd, vss
     - supply
     - 1 each
     - 1.6 to 1.95 V, also the wells and substrate
   * - wl
     - input
     - 17
     - word lines, one-hot, wl[16] is the replica
   * - wen
     - input
     - 1
     - write, drivers on and equaliser off while high
   * - wdata
     - input
     - 16
     - write data
   * - key
     - input
     - 16
     - search data
   * - search
     - input
     - 1
     - evaluate while high, precharge while low
   * - trim
     - input
     - 4
     - reference code, 0 is the lowest threshold
   * - match
     - output
     - 17
     - 1 when the word matched, held from one sense to the next

The SPICE subcircuit lists the ports in the order vdd, vss, wl0 to wl16, wen, wdata0 to wdata15, key0 to key15, search, trim0 to trim3 and match0 to match16.

Operation
---------

One search takes a cycle of 20 ns at 50 MHz. The key is presented at the falling edge before the search while the search lines are held low. search rises at the rising edge and falls at the falling edge. While search is high the search lines carry the key and its complement, and every word whose match line falls is a miss. The strobe sae rises when the timing row falls through a detector that trips near half the supply. The timing row has four columns forced to miss, so it falls four times as fast as a single-bit miss, which is then between 0.4 and 0.6 of the supply at sense. The 17 sense latches then compare their match lines with vref and hold the result until the next strobe. Precharge starts only after the search lines have fallen. The sense timing document gives the scheme and its margin budget.

A write takes two cycles. wen and wdata rise at the first rising edge, the selected word line is high during the low phase of that cycle, and wen falls at the next falling edge. While wen is low the bitlines are equalised to VDD/2.

The reference vref is one of 16 codes of a res_high_po ladder. A code c joins the supply rails to a window of the string, so vref is (c + 4)/19 of the supply and code 15 is vdd itself. The trim logic writes a pattern into the replica and searches it with the same key and with one bit inverted at every code. It applies the midpoint of the codes at which both read correctly, rounded up. Each code is held sixteen cycles before its two searches, and the full match is searched before the miss. It reports a failure and leaves code 8 when no code passes, when every code passes or when the window touches code 0. A window that reaches code 15 is accepted with code 15 as its upper edge.

Results
-------

Every figure below comes from transistor-level simulation. The array's 16 tiles, and the tile rows of the delay, strike and qcrit benches, are the extraction of the drawn tile, capacitance only. The periphery, the replica and timing rows and the other benches are schematics with estimated wire loads. The real-number model is not built, so no figure comes from the model. The CI run is ``.ci/run`` on a clean clone of this design, and each figure names its source.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Source and run
   * - function_tt
     - 0 errors
     - 0 errors in 414 results, 23 searches
     - tt, 1.8 V, 27 C
     - extracted tiles in the macro, CI run
   * - function
     - 0 errors
     - 0 errors at every corner
     - tt, ss, ff, sf, fs
     - extracted tiles in the macro, CI run
   * - function_1v5, stretch
     - 0 errors
     - 0 errors
     - ss and ff, 1.5 V
     - extracted tiles in the macro, CI run
   * - delay
     - at most 3.0 ns
     - 1.53 ns at -40 C, 1.46 ns at 105 C
     - ss, 1.6 V
     - extracted tile row four across, CI run
   * - delay_stretch
     - at most 1.8 ns
     - 1.53 ns, met
     - ss, 1.6 V
     - extracted tile row four across, CI run
   * - margin
     - at least 60 mV
     - 249 to 434 mV at ss, 223 to 368 mV at ff, at the held code
     - ss and ff, 1.6 V, 200 samples each
     - schematic stand-ins with the extracted match-line wiring, CI run
   * - margin_untrimmed, stretch
     - none
     - 56 to 389 mV at code 8
     - ss and ff, 1.6 V, 200 samples each
     - as margin, CI run
   * - trim_centre
     - at most 1 step
     - at most 0.85 steps at ss, 0.84 at ff
     - ss and ff, 1.6 V, 200 samples each
     - trim search in Icarus on each sample's levels, CI run
   * - cell_yield
     - 0 failures
     - 0 failures in 200 samples
     - ss, 1.6 V, -40 C
     - schematic, CI run
   * - strike_storage
     - 0 upsets
     - 0 upsets from 28 fC on each storage node
     - all five corners
     - extracted tiles and schematic replica cells, CI run
   * - strike_compare
     - 0 false matches
     - 0 false matches from 2.8 fC on each compare node
     - all five corners
     - extracted tiles, CI run
   * - qcrit
     - at least 5.6 fC
     - 895 fC
     - ss, 1.6 V, 105 C
     - extracted tile, CI run
   * - power
     - at most 1.0 mW
     - 0.950 mW
     - tt, 1.8 V, 50 MHz
     - extracted tiles in the macro, CI run
   * - model_delay
     - within 10%
     - not built
     -
     -
   * - trim_transistors, own row
     - at most 1 step
     - 0.22 at ss, 0.93 at sf, 1.29 at ff, 1.87 at tt, 2.79 at fs; not met, out of reach with this latch
     - each corner
     - trim logic through d_cosim on the replica row, CI run

The rows that are not met, and every part of the specification not built yet, are listed with their reasons in signoff/pending. Power by block at tt is 0.343 mW for the array and match lines, 0.425 mW for the search-line drivers and lines, 0.131 mW for the strobe and latches and 0.051 mW for the ladder and bitline bias. The pattern bench prints inner levels during the searches. In the CI run at tt the four DICE nodes of word 0 sit within 0.2 mV of the rails with the written data, vref stays between 1.307 and 1.329 V against a tap of 1.326 V at code 10, and match line 0 swings from 1.82 V to -0.08 V, the undershoot coming from the falling search lines. The stretch row at 1.5 V runs at ss and ff in CI. A development run at sf and 1.5 V read one full match as a miss (2 errors in 414 results), and a rerun of the same deck with more saved nodes read it correctly, so that case is a listed miss whose cause is not found. The strike bench holds the mid-scale code 8, where a struck single-bit miss at fs sits only 15 mV below vref at sense. No false match results, and a part trimmed to its own code has more room.

.. image:: pattern.png

The plot above shows the first searches of the pattern at tt in the CI run: word 0 as a hit, which is a single-bit miss for word 1, then word 1 as a hit, then word 2. doc/plots.py made it from that run's waveform file. The small ringing after each edge is numerical, from the trapezoidal integration. The same edges in the delay bench with Gear integration show under 0.1 mV of it, and no figure moves by more than 2%.

.. image:: margin.png

The histogram shows the sense margin at the held code over the 200 samples at each corner of the CI run, made by doc/plots.py from its figures.

Drawn tile
----------

The core is drawn as rhcam_tile, four words by four bits of one drawn rhcam_cell placed by abutment, by the Magic script layout/rhcam_tile.tcl. Each cell is two identical halves side by side, one holding d and dn1 and the other d1 and dn, so each storage node faces its homologous node half a cell away. The script measures the distance from the drawn shapes and prints it. The tile has its own configuration, signoff/rhcam_tile.toml, with DRC, LVS, extraction and a critical-charge row on the tile alone. Every bench that places the tile simulates its extraction, capacitance only.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - cell
     - 5.400 by 7.195 um, 38.9 um2
     - ``make layout``
   * - tile
     - 21.600 by 28.780 um, 621.6 um2
     - ``make layout``
   * - homologous distance, diffusion edge to diffusion edge
     - 2.205 um, d to d1 and dn to dn1
     - ``make layout``
   * - DRC, KLayout deck and Magic's full rules
     - 0 errors
     - ``signoff run signoff/rhcam_tile.toml``, development run
   * - LVS
     - match
     - ``signoff run signoff/rhcam_tile.toml``, development run
   * - match-line wiring of one word across the tile
     - 5.1 fF
     - ``signoff extract signoff/rhcam_tile.toml``
   * - search-line wiring across the tile's four rows
     - 11.0 fF
     - ``signoff extract signoff/rhcam_tile.toml``

.. image:: tile.png

doc/tile.py made the picture above from the GDS that ``make layout`` builds.

Block figures
-------------

These come from the block benches on the schematic. The ranges and worst corners are from the clean-clone CI run, and the tt and ss values of the ladder from development runs of ``signoff sim signoff/pemtagcam.toml ladder`` before the last reduction of the search-line drivers. Each block bench carries rows of the project's own in the configuration, met at the five corners in the CI run.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Value
     - Row, limit
   * - ref_ladder
     - ladder current
     - 20.3 uA at ss, 25.1 uA at tt, 30.5 uA at ff
     - ladder_current, at most 60 uA
   * - ref_ladder
     - vref capacitance, five MIM capacitors of 22.25 by 22.25 um
     - 5.02 pF typical, 4.44 to 5.57 pF over the capacitor corners
     -
   * - ref_ladder
     - error 16 cycles of 20 ns after a one-code step
     - 5.5 mV at ss, 3.3 mV at tt
     - ladder_settling, at most 10 mV
   * - ref_ladder
     - vref at sense against its tap, back-to-back searches with 17 latches
     - 3.5 mV at ss, 5.6 mV at tt
     - ladder_kickback, at most 10 mV
   * - bl_eqwd
     - peak supply current of one column at the wen edges
     - 0.17 to 0.50 mA, the largest at ff
     - eqwd_peak_current, at most 1.0 mA
   * - bl_eqwd
     - gap between equaliser off and drivers on, and back
     - 110 and 126 ps at ff, the least of the corners
     - eqwd_gap_on and eqwd_gap_off, at least 0 ps
   * - search_timing
     - search to sae
     - 430 to 932 ps, the latest at ss
     - sense_instant, at most 1000 ps
   * - search_timing
     - precharge end ahead of the search lines, and start after them
     - 80 and 240 ps at ff, the least of the corners
     - precharge_lead and precharge_gap, at least 50 ps
   * - sense_latch
     - offset without mismatch
     - 16.1 to 33.9 mV, the largest at ff
     - latch_offset, within 40 mV

The equaliser leaves bl 65 mV above vmid 8 ns after wen falls at ss, -40 C and 1.6 V. No row depends on it, because the word line is never high while wen is low.
