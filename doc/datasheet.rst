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

Logic ports
-----------

The logic top, pemtagcam_logic, is synthesisable SystemVerilog for sky130_fd_sc_hd. It holds the controller, the trim search and the trim register, and drives the macro's inputs. All its inputs are sampled at the rising edge of clk, except rst_n, which is asynchronous.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - 50 MHz clock, both edges used
   * - rst_n
     - input
     - 1
     - asynchronous reset, low active, held for at least one clock cycle
   * - request
     - input
     - 1
     - a write or a search is asked for, taken when ready is high
   * - request_write
     - input
     - 1
     - 1 for a write, 0 for a search
   * - request_address
     - input
     - 5
     - word to write, 0 to 15, or 16 for the replica
   * - request_data
     - input
     - 16
     - data of a write
   * - request_key
     - input
     - 16
     - key of a search
   * - ready
     - output
     - 1
     - the request of this cycle is taken
   * - result_valid
     - output
     - 1
     - high for one cycle from the falling edge that ends a search
   * - result_match
     - output
     - 16
     - the match of each word in the last search
   * - result_hit
     - output
     - 1
     - some word matched
   * - result_index
     - output
     - 4
     - the lowest matching word
   * - trim_start
     - input
     - 1
     - start the trim search, taken when trim_busy is low
   * - trim_load
     - input
     - 1
     - load trim_value into the trim register
   * - trim_value
     - input
     - 4
     - code to load, from fuses or a test
   * - trim_busy
     - output
     - 1
     - the trim search owns the macro, and ready is low
   * - trim_done
     - output
     - 1
     - the last trim search has ended, held until the next start
   * - trim_fail
     - output
     - 1
     - the last trim search found no usable window and left code 8
   * - trim_code
     - output
     - 4
     - the trim register, at the trim pins except while a search runs
   * - trim_window_found, trim_window_low, trim_window_high
     - output
     - 1, 4, 4
     - the window of the last trim search
   * - wl, wen, wdata, key, search, trim
     - output
     - 17, 1, 16, 16, 1, 4
     - to the macro's inputs of the same names
   * - match
     - input
     - 17
     - from the macro

rst_n must be released in step with clk, from a register of the processor, because the logic has no reset synchroniser and the flow times its release as a recovery and removal path. Each output of the logic reaches the macro through a sky130_fd_sc_hd__buf_2 in the benches. match is read only at the falling edge that ends a search, so the latches' unknown state at power-up never reaches result_match.

Operation
---------

One search takes a cycle of 20 ns at 50 MHz. The key is presented at the falling edge before the search while the search lines are held low. search rises at the rising edge and falls at the falling edge. While search is high the search lines carry the key and its complement, and every word whose match line falls is a miss. The strobe sae rises when the timing row falls through a detector that trips near half the supply. The timing row has four columns forced to miss, so it falls four times as fast as a single-bit miss, which is then between 0.4 and 0.6 of the supply at sense. The 17 sense latches then compare their match lines with vref and hold the result until the next strobe. Precharge starts only after the search lines have fallen. The sense timing document gives the scheme and its margin budget.

A write takes two cycles. wen and wdata rise at the first rising edge, the selected word line is high during the low phase of that cycle, and wen falls at the next falling edge. While wen is low the bitlines are equalised to VDD/2. Reset takes the word lines low at once and wen low at the next falling edge, so a write cut short by reset still ends with its bitlines driven.

The table gives one write and two back-to-back searches as the logic drives them, half a cycle a column. A row is high where it reads 1.

.. list-table::
   :header-rows: 1

   * - Signal
     - cycle 1, high
     - cycle 1, low
     - cycle 2, high
     - cycle 2, low
     - cycle 3, high
     - cycle 3, low
     - cycle 4, high
     - cycle 4, low
   * - request taken
     - write
     -
     -
     -
     - search A
     -
     - search B
     -
   * - wen
     - 1
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
   * - wl of the word
     - 0
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - key
     - old
     - old
     - old
     - old
     - old
     - A
     - A
     - B
   * - search
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
     - 0
   * - match and result
     - held
     - held
     - held
     - held
     - held
     - held
     - A sensed
     - A captured

Search A is taken at the rising edge of cycle 3, its key reaches the pins at the falling edge of cycle 3, and search is high in the first half of cycle 4. Its match appears about 1.5 ns after search rises at the slow corner and is captured at the falling edge of cycle 4, when result_valid rises. Search B follows one cycle later in the same way, so one search completes every cycle.

.. image:: search.png

The plot shows one search at tt in the model bench's run of the delay deck, the extracted tile row four across, from the CI run: word 0 is a full match and word 1 a single-bit miss. The timing row falls first, sae rises when it crosses half the supply, and match1 falls while match0 stays high. doc/plots.py made it.

Trim procedure
--------------

The reference vref is one of 16 codes of a res_high_po ladder. A code c joins the supply rails to a window of the string, so vref is (c + 4)/19 of the supply and code 15 is vdd itself. A part is trimmed once in production, at 1.8 V and 27 C, and keeps its code through trim_load from fuses at every later power-up.

1. Raise trim_start for one cycle while trim_busy is low. trim_busy rises and ready stays low until the search ends.
2. The trim search writes its pattern b4c3 into the replica. At every code from 0 to 15 it holds the code at the pins for 16 cycles, so that vref settles, then searches the replica with the same key and with bit 5 inverted, the full match first.
3. It keeps the codes at which the full match reads 1 and the single-bit miss reads 0, and takes the midpoint of the lowest and highest, rounded up.
4. The code enters the trim register at the falling edge after trim_done rises. trim_fail is set and code 8 is kept when no code passes, when every code passes or when the window touches code 0. A window that reaches code 15 is accepted with code 15 as its upper edge.

A trim search takes about 360 cycles, 7.2 us at 50 MHz. A code loaded by trim_load reaches the pins at the next falling edge. The ladder settles within 10 mV in 16 cycles of a one-code step, so searches in the first 16 cycles after a code change see a reference still moving.

.. image:: levels.png

The plot gives the 16 taps as a share of the supply, and the single-bit miss (dashed) and the full match (dotted) at sense, at each corner in the model bench's block runs of the CI run. The trim window opens at the first tap above the miss, net of the latch's offset and its late decision, and closes below the full match.

Results
-------

Every figure below comes from transistor-level simulation. The array's 16 tiles, and the tile rows of the delay, strike and qcrit benches, are the extraction of the drawn tile, capacitance only. The periphery, the replica and timing rows and the other benches are schematics with estimated wire loads. The model's figures come from the real-number model, run on parameters from block runs at the same corner. The CI run is ``.ci/run`` on a clean clone of this design, and each figure names its source.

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
     - 1.52 ns at -40 C, 1.47 ns at 105 C
     - ss, 1.6 V
     - extracted tile row four across, CI run
   * - delay_stretch
     - at most 1.8 ns
     - 1.52 ns, met
     - ss, 1.6 V
     - extracted tile row four across, CI run
   * - margin
     - at least 60 mV
     - 249 to 434 mV at ss, 223 to 368 mV at ff, at the code that the trim logic chooses at 1.8 V and 27 C against the model with each sample's levels at sense. Not met at the code that a part's own trim chooses on transistors, with some samples below 60 mV at ss, 1.6 V and 105 C in a development run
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
     - the logic's trim search against the model with each sample's levels and offset, CI run
   * - cell_yield
     - 0 failures
     - 0 failures in 200 samples
     - ss, 1.6 V, -40 C
     - schematic, CI run
   * - strike_storage
     - 0 upsets
     - 0 upsets from 28 fC on each storage node
     - all five corners
     - extracted tiles and schematic replica cells, bitlines held by bl_eqwd and bl_bias, development runs
   * - strike_compare
     - 0 false matches
     - 0 false matches from 2.8 fC on each compare node
     - all five corners
     - extracted tiles, bitlines held by bl_eqwd and bl_bias, development runs
   * - qcrit
     - at least 5.6 fC
     - 905 fC, bitlines held apart at VDD/2 through 500 ohm
     - ss, 1.6 V, 105 C
     - extracted tile, development run ``signoff sim signoff/pemtagcam.toml qcrit --corner ss``
   * - power
     - at most 1.0 mW
     - 0.950 mW
     - tt, 1.8 V, 50 MHz
     - extracted tiles in the macro, CI run
   * - model_delay
     - within 10%
     - 2.7% at tt, 2.1% at ss, 6.4% at ff, 1.6% at sf, 3.8% at fs
     - each corner at its own supply and temperature
     - model on block-run parameters against the extracted tile row four across, CI run
   * - logic_bench
     - 0 failures
     - 0 failures in Icarus and in Verilator
     - RTL
     - logic bench around the model, CI run
   * - logic_reset
     - 0 unknown outputs
     - 0 of 94 output bits unknown after reset
     - RTL
     - reset test in Icarus, CI run
   * - flow_violations
     - 0
     - 0 routing, layout DRC, antenna, slew, capacitance and fanout violations
     - routed logic, sky130hd
     - stock OpenROAD flow, CI run
   * - flow_slack
     - at least 0 ns
     - 0.191 ns, hold at the fast corner; setup 0.694 ns at the slow corner
     - ss, 100 C, 1.60 V and ff, -40 C, 1.95 V, with a 5% derate
     - routed logic with extracted RC, CI run
   * - trim_transistors, own row
     - at most 1 step
     - 0.22 at ss, 0.93 at sf, 1.29 at ff, 1.87 at tt, 2.79 at fs; not met, out of reach with this latch
     - each corner
     - trim logic through d_cosim on the replica row, CI run

The rows that are not met, and every part of the specification not built yet, are listed with their reasons in signoff/pending. Power by block at tt is 0.343 mW for the array and match lines, 0.425 mW for the search-line drivers and lines, 0.131 mW for the strobe and latches and 0.051 mW for the ladder and bitline bias. The pattern bench prints inner levels during the searches. In the CI run at tt the four DICE nodes of word 0 sit within 0.2 mV of the rails with the written data, vref stays between 1.307 and 1.329 V against a tap of 1.326 V at code 10, and match line 0 swings from 1.82 V to -0.08 V, the undershoot coming from the falling search lines. The stretch row at 1.5 V runs at ss and ff in CI. A development run at sf and 1.5 V read one full match as a miss (2 errors in 414 results), and a rerun of the same deck with more saved nodes read it correctly, so that case is a listed miss whose cause is not found. The strike bench holds the mid-scale code 8. Its bitlines are held by the macro's own bl_eqwd (wen low) and bl_bias, as in standby, and sit within 8 mV of half the supply before the storage strikes at every corner. The bench prints, for word 0 in the search whose match line is struck, the bump of the strike against the same word in the unstruck first search (ml_bump_mv), its level below vref at the sae edge (struck_below_vref_mv) and at the instant where its latch's outputs are half the supply apart (struck_below_vref_decided_mv), and that instant after sae (decide_after_sae_ps).

.. list-table::
   :header-rows: 1

   * - Strike on match line 0 at fs, 1.6 V, 105 C, code 8
     - Figure
   * - bump of 2.8 fC against the unstruck search
     - 48.8 mV
   * - struck word below vref at the sae edge
     - -60.5 mV
   * - struck word below vref where the latch decides
     - 215.6 mV
   * - latch decision after sae
     - 170 ps

These come from a development run of ``signoff sim signoff/pemtagcam.toml strike --corner fs``, on the extracted tiles. At fs and code 8 every single-bit miss of the bench sits 15 to 25 mV above vref at the sae edge even with no strike, so the strike's margin at that edge is negative. The latch decides on the level that the line reaches while it regenerates, as the design review's finding H1 describes, and by then the struck word is well below vref, so no false match results. A strike that peaks at the decision instant would move the line by the same 49 mV against 216 mV. In development runs at ss the struck word sits 231 mV below vref at the edge and 396 mV below it where the latch decides, 154 ps after sae, at tt 141 and 285 mV, 91 ps after sae, and at sf 263 and 441 mV, 107 ps after sae. The ff corner was not rerun after this change to the bench's measures, and the earlier values of these figures at every corner were read from the wrong search (see "Strike bench counted a start-up pulse of sae" in Design failures).

Critical charge with the word line high
---------------------------------------

The specification states the critical charge with the word line high and the bitlines at VDD/2. The bitlines can be held there in more than one way, and the critical charge depends strongly on the way, so the qcrit bench strikes one cell of the extracted tile in three holds side by side. Each hold has its own tile, and each tile has its own word-line buffers (sky130_fd_sc_hd__buf_2, as the logic drives the macro), its own sl_driver instances with search low and its own ml_precharge instances with pre_n low through a buffer. The run starts in standby with every cell at its rails, and word 0 of each tile rises at 0.1 ns. Each storage node of cell w0b0 is then struck in turn, in the polarity that pushes it away from its value, one transient of 4 ns for each charge tried. A strike counts as an upset when the cell's separation (d against dn, or d1 against dn1) at 4 ns is below half its value before the strike. A first run of 20 ns with no strike checks that every cell of word 0 keeps its data in the hold, and a hold that loses a cell on its own has a critical charge of zero and is not searched.

The search on the first node (dn) starts at 640 fC in the held and floating holds and at 10 fC in the equalised hold. The charge doubles or halves until the cell upsets at one charge and keeps its data at half of it, and the geometric mean of the two is then tried until they lie within 10% of each other. The figure is the lowest charge that upset the cell, so it lies up to 10% above the threshold. Only the lowest node counts, so each later node (dn1, d and d1 in that order) is struck once at the largest charge that the lowest node so far survived. Only a node that upsets there is searched further, first 10% lower and then by halves. The node that a figure names is the one whose search set it, and another node's threshold can lie within the same 10%. The three holds share each transient, so a run takes as many transients as its slowest hold, nine at ss and 105 C.

.. list-table::
   :header-rows: 1

   * - Hold
     - Bitlines
     - Figure
     - ss, 1.6 V, 105 C
     - ss, 1.6 V, -40 C
     - ff, 1.95 V, 105 C
     - tt, 1.8 V, 27 C
   * - held
     - apart at VDD/2 through 500 ohm each from a stiff source, the condition that the specification states, struck at 2.5 ns
     - qcrit_fc, the qcrit and tile_qcrit rows
     - 905 fC, bl 0.801 V and bln 0.744 V at the strike
     - 1,280 fC, bl 0.800 V and bln 0.721 V
     - 987 fC, bl 0.986 V and bln 0.854 V
     - 1,174 fC, bl 0.903 V and bln 0.795 V
   * - equalised
     - by the macro's own bl_eqwd (wen low) and bl_bias, as if a word line overlapped the equaliser, struck at 2.5 ns
     - qcrit_equalised_fc
     - 10.9 fC, bl 0.376 V, bln 0.300 V and vmid 0.337 V, the cell's high node at 1.110 V
     - 0 fC, the hold alone upsets cell w0b0 within 20 ns
     - 18.3 fC, bl 0.517 V, bln 0.422 V and vmid 0.468 V
     - 0 fC, the hold alone upsets cell w0b0 within 20 ns
   * - floating
     - released at VDD/2 at time zero on the column's own capacitance, struck at 0.6 ns, about 0.4 ns after the word line has risen
     - qcrit_floating_fc
     - 987 fC, bl 0.809 V and bln 0.636 V at the strike
     - 1,174 fC, bl 0.807 V and bln 0.700 V
     - no upset up to the search's ceiling of 2,560 fC
     - 1,810 fC, bl 0.911 V and bln 0.262 V

All figures come from the extracted tile with schematic periphery. The ss column at 105 C is a development run of ``signoff sim signoff/pemtagcam.toml qcrit --corner ss``, which runs at 105 C as the row states, and the other three columns are one development run of ``signoff sim signoff/rhcam_tile.toml qcrit --corner ss,ff,tt`` at the tile configuration's own corners. The worst node was dn in every search but that of the equalised hold at ss and 105 C, where it was dn1. The bench prints the swing of each struck node at the first charge of its search (probe_swing_d_v and the rest), and at 640 to 1,280 fC, near the held and floating figures, a low node struck upward swings by 14 to 22 V in the simulation and a high node struck downward by 5 to 6 V, far past the level at which their junctions would hold them in silicon. Those figures therefore show that the cell holds far beyond the limit, and not where a real part would upset. The equalised figures lie in the range where the node stays within about a volt of the rails.

The bench before this search bisected every node in eight steps with a largest step of 20 ps and judged each strike at 4 ns. At ss and 105 C it gave 870 fC held, 10.8 fC equalised and 925 fC floating in 47 transients and about 15 minutes, and at tt in the tile's configuration 1,130 fC, 0 fC and 1,755 fC. The present bench gives 905, 10.9 and 987 fC at ss and 105 C, each the upper end of a bracket of 10% that holds the earlier figure, in nine transients and 1.9 CPU-minutes. Bypass, which turned a latch decision in the pattern bench, was kept here after that check, since every earlier figure at ss and 105 C and at tt lies in the bracket that the present bench finds. At ss and -40 C the earlier judgement at 4 ns would have read a slow recovery as an upset at 8.3 fC (see "Critical charge judged before a slow cell had recovered" in Design failures).

With the equaliser on, the short between bl and bln lets each selected cell's pull-down drag the pair and vmid down, because bl_bias is a divider of about 120 kohm. The cell's high node then sits near 1.1 V, and its low node is pulled up through the access device, which leaves little loop gain. At ss and 105 C the pair settles at 0.38 and 0.30 V about 2 ns after the word line rises, and a strike of 10.9 fC upsets the cell. At tt, and at ss and -40 C, the pair and vmid ring for several nanoseconds after the word line rises, and cell w0b0 of the tile ends with all four storage nodes near 0.62 V, its data lost without any strike, while the other three cells of the word keep theirs.

The capacitance of the floating column is the tile's own, extracted, and 38.4 fF on bl and 35.4 fF on bln for the rest of the column: three more tiles with their word lines low (11.9 fF on bl and 10.9 fF on bln each), one replica cell (0.7 fF) and the 2 fF of wire across the replica row. The tile's and the replica cell's figures were measured at ss and 105 C in a development run that ramps the bitlines by 0.4 V/ns around VDD/2 and divides the current by the slope. They are 5% lower at tt and 10% lower at ff and 105 C, and the bench uses the ss figures at every corner. The drains of the column's bl_eqwd are left out, since that block never leaves the bitlines floating.

The macro never reaches the equalised or the floating state with a word line high. pemtagcam_ctrl raises a word line at the falling edge half a cycle after wen rises, lowers it at the next rising edge, and lowers wen at the falling edge after that. Both enables come from registers on opposite clock edges, so the word line lies inside wen with half a cycle (10 ns at 50 MHz) on each side at every corner and supply, and bl_eqwd switches from equaliser to drivers and back through enables that do not overlap (the eqwd_gap rows). A reset clears the word-line registers at once and wen only at the next falling edge, through a register that samples rst_n, so a write cut short by reset ends with its bitlines still driven. If rst_n falls just before a falling edge, wen falls at that edge, one register delay after the word line, and the order still holds. Before the first reset the registers are unknown and a word line can be high with the equaliser on, while the stored data are unknown as well, so rst_n must be asserted at power-up before the contents matter. The model counts a violation whenever a word line rises or falls with wen low, and the logic bench in Icarus and Verilator requires none, through writes, searches, trim runs and a reset in the middle of a write. The pattern bench runs the same controller through d_cosim on the transistors at every corner.

.. image:: delay.png

The plot gives the search-to-match delay of a single-bit miss on transistors and in the model at each corner at its own supply and temperature, from the model bench, and on transistors at ss at both ends of the temperature range, from the delay row, all in the CI run.

.. image:: pattern.png

The plot above shows the first searches of the pattern at tt in the CI run: word 0 as a hit, which is a single-bit miss for word 1, then word 1 as a hit, then word 2. doc/plots.py made it from that run's waveform file. The small ringing after each edge is numerical, from the trapezoidal integration. The same edges in the delay bench with Gear integration show under 0.1 mV of it, and no figure moves by more than 2%.

.. image:: margin.png

The histogram shows the sense margin over the 200 samples at each corner of the CI run, made by doc/plots.py from its figures. Each sample's margin is taken at the code that the trim logic chose for it against the model with its levels at sense, not at the code that its own trim on transistors would hold.

Model
-----

rtl/pemtagcam_model.sv is a real-number model of the macro with the macro's ports. It stores a write at the falling word line into both homologous copies of every bit, and a word matches only when the key matches both copies. Each delay and level is an expression of named parameters.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Expression
   * - sense instant after search rises
     - driver_delay + stack_onset + timing_capacitance x supply x (1 - trip_share) / (8 x stack_current) + strobe_delay
   * - match-line level at sense
     - supply - full_droop - stacks x stack_current x (sense - driver_delay - stack_onset) / match_capacitance - compare charge / match_capacitance
   * - vref
     - tap share at the code on the trim pins x supply
   * - decision
     - match when the level lies above vref by more than the latch's offset
   * - match after sae
     - latch_base + latch_slope x ln(100 mV / the latch's input difference)
   * - energy of a search
     - 16 x driver_energy + missing words x match_energy + further missing bits x stack_energy + strobe_energy + 17 x latch_energy + static power x 20 ns
   * - storage strike
     - flips one copy only above qcrit_hold or, with the word line high, qcrit_wordline
   * - compare strike before sense
     - takes its charge off the match line

A word with one bit off opens two stacks, one in each copy. The critical charges are the strike and qcrit rows' figures, not block runs. With the word line high the model takes 870 fC, the figure of the earlier eight-step search at ss, which lies within the 10% below the present qcrit figure of 905 fC and assumes the bitlines held apart at VDD/2 through 500 ohm. The macro's own equaliser would give 10.9 fC at ss and 105 C and none at tt, but the controller never raises a word line while wen is low, so the model does not carry that hold. In standby it takes 28 fC, the largest charge the strike row shows leaving a node unchanged and so a lower bound. In the model a storage strike above the critical charge flips one copy and leaves it flipped until the word is written again. In the DICE itself two homologous copies that differ are not a stable state. A word whose copies differ in one bit opens one stack there and lies near the trimmed threshold at sense, so the model's answer for it follows its levels and not the rule that both copies must match. The model bench checks at each corner that a storage strike below the critical charge leaves the word, that one above flips one copy, and that a compare strike of 2.8 fC leaves a full match a match. The model bench, ``model``, runs the blocks at each corner on the corner's netlists. One deck holds the 16 search-line drivers, a single-bit-miss row, a row that misses in eight bits, a full-match row, the timing row, search_timing, the ladder and the 17 latches, with two latches on held lines 100 and 300 mV below a held reference. A second deck reads the 16 taps and the ladder's current. The bench writes the parameter file, runs the model in Icarus on the delay bench's pattern and code, runs the delay bench's deck at the same corner beside the block runs, and prints both delays and model.delay_error_pct. No parameter comes from the delay deck. The trim search of the margin bench runs the logic against the model, with the replica's levels at sense and its latch offset taken from each mismatch sample.

The planted circuit fault that moves a figure of the model draws the last stage of the sense strobe at the minimum width of 0.42 um. In one development run at ss, 1.6 V and -40 C, with the delay deck's earlier start 360 ns after the ramp, the delay rose from 1.53 to 4.55 ns on transistors, past the 3.0 ns of the delay row, and the model's delay rose from 1.49 to 4.33 ns with it, because its strobe delay (0.31 to 2.96 ns) and latch resolution (0.40 to 0.77 ns) come from the same patched blocks. model_delay stayed met at 4.5%, and the delay row catches the fault.

Power and energy
----------------

The power row is met at 0.950 mW at tt, 1.8 V and 50 MHz with seeded random keys, which is 19.0 pJ a cycle, in the CI run on the macro with extracted tiles. The model gives 15.5 pJ a search for random keys at tt in the CI run, 12.0 pJ at ss and 20.0 pJ at ff. The model is lower than the power bench by about a fifth, mostly in the search-line drivers (0.37 pJ a bit in the block run against 0.53 pJ a bit in the power bench) and in the array. The block run drives its lines with a fixed key, while the power bench changes the key before every search and its array carries the extracted tiles' wiring and the DICE cells' leakage. A write takes 3.5 pJ at tt in the model's block run of the CI run, with an estimated 30 fF on each bitline.

Sense latch noise
-----------------

ngspice has no periodic noise analysis, so the latch's input-referred noise is an estimate from .noise. The bench latch_noise holds the latch's input pair and tail at their sizes while they integrate, with sae high, both inputs at the delay bench's tap and the drains held near vdd by noiseless loads, and integrates the input-referred density from 1 kHz to 5 GHz, the inverse of twice an integration time of 100 ps. A development run at tt (``signoff sim signoff/pemtagcam.toml latch_noise --corner tt``) gives 0.64 mV rms with 184 uA in the pair. No row uses the bench, so CI does not run it. This is well below the latch's offset without mismatch (16 to 34 mV) and the sense margin at the code that the trim logic chooses against the model (at least 223 mV), so noise takes no share of the margin budget.

Stability and start-up
----------------------

.. list-table::
   :header-rows: 1

   * - Block
     - Amplifier in feedback or self-biased point
     - Row
   * - rhcam_cell, rhcam_tcell
     - none. The DICE is bistable by design and takes its state from the first write.
     - none needed
   * - sl_driver, search_timing, ml_precharge, bl_eqwd
     - none. Open-loop logic stages and switches.
     - none needed
   * - sense_latch
     - none. The latch regenerates by design and is reset while sae is low. Its SR stage is unknown at power-up, and the logic reads match only after the first sense.
     - none needed
   * - ref_ladder, bl_bias
     - none. Resistor strings with transmission gates and capacitors, whose levels follow the supply without feedback.
     - none needed

No block has an amplifier in feedback or a self-biased point, so no stability or start-up row applies. The benches start from a supply ramp with initial conditions and no operating point. vref reaches its tap within 10 mV 16 cycles after a one-code step. From power-up its 5 pF take about 300 ns to charge, so the delay deck starts vref at its tap, and the pattern bench's first search comes after its 17 writes, about 780 ns after the ramp.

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

These come from the block benches on the schematic. The ranges and worst corners are from the clean-clone CI run, and the tt and ss values of the ladder from development runs of ``signoff sim signoff/pemtagcam.toml ladder`` before the last reduction of the search-line drivers. Each block bench carries rows of the project's own in the configuration of the blocks, signoff/pemtagcam_blocks.toml, met at the five corners in the CI run.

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

Not yet verified
----------------

- trim_transistors, the trim on transistors, is out of reach with this latch and sense timing after three recorded attempts, and the latch floor of the design review (S1) likewise. Both stand in signoff/pending with their best figures.
- The sense margin at the code that a part's own trim chooses on transistors is not met. The margin row is taken at the code that the trim logic chooses against the model with each sample's levels at sense. A part's own trim chooses a lower code, because its latch decides a single-bit miss while the line is still falling, as the design review's finding H1 describes. A development run of the margin bench's deck with that trim added to its production pass, on the bench's schematic stand-ins of the word and replica, found some samples below 60 mV at ss, 1.6 V and 105 C, on the single-bit-miss side. The margin bench does not run that trim, and the item stands in signoff/pending.
- The stretch row at sf and 1.5 V, outside CI, read one full match as a miss in one development run. With bypass and longer steps, a later run there read five full matches as misses, and those settings were dropped because they turned latch decisions at sf and 1.6 V and at ff and 1.95 V. The latch's decision in the whole-macro run depends on the run's steps, and sf at 1.5 V has not been run again with the earlier settings.
- The model's energy is about a fifth below the power bench, and no row bounds it.
- The write energy uses an estimated bitline load, not the extracted tile's.
- Noise is an estimate from .noise on the latch's input pair, not a transient noise run of the whole latch.
- Only the 4 by 4 tile is drawn. The periphery, the replica row and the timing row are schematics with estimated wire loads.
- The qcrit bench with its three holds and the strike bench with bl_eqwd and bl_bias ran in the clean-clone CI run of e84db28, which gave the same critical charges as the development runs (905, 10.9 and 987 fC at ss and 105 C, and the tile's figures at tt, ss and ff) and the same struck levels at fs. The qcrit bench takes 1.9 CPU-minutes at ss and 105 C in a development run, above its ceiling of 1.0 in the CPU budget.
- At fs and the mid-scale code every single-bit miss of the strike bench sits above vref at the sae edge, the struck one by 60.5 mV, and only the latch's decision 170 ps later, 216 mV below vref, keeps it a miss. The strike bench's new measures ran at fs, ss, tt and sf, not at ff.

