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

One search takes a cycle of 20 ns at 50 MHz. The key is presented at the falling edge before the search while the search lines are held low. search rises at the rising edge and falls at the falling edge. While search is high the search lines carry the key and its complement, and every word whose match line falls is a miss. The strobe sae rises when the timing row, a forced single-bit miss on its own match line, falls through a skewed inverter. The 17 sense latches then compare their match lines with vref and hold the result until the next strobe. Precharge starts only after the search lines have fallen.

A write takes two cycles. wen and wdata rise at the first rising edge, the selected word line is high during the low phase of that cycle, and wen falls at the next falling edge. While wen is low the bitlines are equalised to VDD/2.

The reference vref is one of 16 codes of a res_high_po ladder. A code c joins the supply rails to a window of the string, so vref is (c + 4)/19 of the supply and code 15 is vdd itself. The trim logic writes a pattern into the replica and searches it with the same key and with one bit inverted at every code. It applies the midpoint of the codes at which both read correctly. It reports a failure and leaves code 8 when no code passes, when every code passes or when the window touches code 0. A window that reaches code 15 is accepted with code 15 as its upper edge.

Results
-------

Every figure below comes from transistor-level simulation of the schematics with estimated wire loads. No layout is drawn yet and the real-number model is not built, so no figure comes from an extracted layout or from the model. Each names the run that made it. The development runs are ``signoff sim signoff/pemtagcam.toml BENCH`` at the corner given, and the CI run is ``signoff run`` on a clean clone with the configuration of this revision.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Source and run
   * - function_tt
     - 0 errors
     - 0 errors in 42 searches, 17 words each
     - tt, 1.8 V, 27 C
     - schematic, CI run
   * - function
     - 0 errors
     - 41 errors at ss, 35 at ff, 2 at sf, 734 at fs; not met
     - ss, ff, sf, fs
     - schematic, CI run
   * - delay
     - at most 3.0 ns
     - 1.98 ns at -40 C, 1.80 ns at 105 C
     - ss, 1.6 V
     - schematic, CI run
   * - margin
     - at least 60 mV
     - 566 to 615 mV at the fallback code 8, the trim having failed
     - ss and ff, 1.6 V, 200 samples each
     - schematic, CI run
   * - trim_centre
     - at most 1 step
     - trim failed in every sample, printed as 99
     - ss and ff, 1.6 V, 200 samples each
     - trim search in Icarus on schematic levels, CI run
   * - cell_yield
     - 0 failures
     - 0 failures in 200 samples
     - ss, 1.6 V, -40 C
     - schematic, development run of cellyield
   * - strike_storage
     - 0 upsets
     - 0 upsets from 28 fC on each storage node
     - all five corners
     - schematic, development runs of strike
   * - strike_compare
     - 0 false matches
     - 0 false matches from 2.8 fC on each compare node
     - all five corners
     - schematic, development runs of strike
   * - qcrit
     - at least 5.6 fC
     - no upset up to 40 fC, the top of the search
     - ss, 1.6 V, 105 C
     - schematic, development run of qcrit
   * - power
     - at most 1.0 mW
     - 0.95 mW
     - tt, 1.8 V, 50 MHz
     - schematic, development run of power
   * - model_delay
     - within 10%
     - not built
     - 
     - 


The rows that are not met, and every part of the specification not built yet, are listed with their reasons in signoff/pending. The search delay also misses its stretch figure of 1.8 ns, and the pattern at 1.5 V fails, as the function row does at every corner but tt.

.. image:: pattern.png

The plot above shows the first searches of the pattern at tt in the CI run, on the schematic: word 0 one bit off, word 0 as a hit, then word 1 the same way. doc/plots.py made it from that run's waveform file. The small ringing after each edge is most likely numerical, from the trapezoidal integration, and has not been checked with Gear integration.

Block figures
-------------

These come from the block benches on the schematic, in development runs of ``signoff sim signoff/pemtagcam.toml BENCH``.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Value
     - Where
   * - ref_ladder
     - taps, codes 0 to 14
     - 0.340 to 1.489 V in steps of about 80 mV, code 15 is vdd
     - ss, 1.6 V, -40 C
   * - ref_ladder
     - ladder current
     - 37 uA at ss, 55.9 uA at ff and 1.95 V
     - ss, ff
   * - ref_ladder
     - worst switch path onto vref
     - 772 ohm at ss, 484 ohm at ff
     - ss, ff
   * - ref_ladder
     - error 160 ns after a step from code 7 to 8
     - 6.9 mV at ss, 3.8 mV at ff
     - ss at -40 C, ff
   * - ref_ladder
     - vref kick from 17 latches at the next sae
     - 4.8 mV at ss, 5.8 mV at ff
     - ss at -40 C, ff
   * - bl_eqwd
     - peak supply current at the wen edges
     - 0.39 mA at tt, 0.19 mA at ss, 0.50 mA at ff
     - tt, ss, ff
   * - bl_bias
     - divider current
     - 5.7 uA at ss, 8.1 uA at ff
     - ss, ff
   * - search_timing
     - search to sae
     - 902 ps at ss, 525 ps at tt, 394 ps at ff
     - ss, tt, ff
   * - sense_latch
     - decision time at 60 mV of input
     - 425 ps at ss
     - ss

The equaliser leaves bl 65 mV above vmid 8 ns after wen falls at ss, -40 C and 1.6 V. No row depends on it, because the word line is never high while wen is low.
