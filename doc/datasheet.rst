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

RESULTS_TABLE

Figures marked schematic come from transistor-level simulation of the xschem schematics with estimated wire loads. No layout is drawn yet, so no figure comes from an extracted layout, and the model rows have no figure yet.
