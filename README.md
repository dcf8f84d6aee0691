# pemtagcam

pemtagcam is a radiation-hardened content-addressable memory macro of 16 words by 16 bits on SKY130, the tag store of a translation buffer in a radiation-tolerant processor. A search compares a 16-bit key with every word in one cycle and returns one match bit per word. Each bit is a DICE storage cell with a dual-XOR compare, so a word matches only when the key matches both homologous copies of every bit. A seventeenth word, the replica, trims the shared sense reference in production. The core of 4 by 4 cells is drawn in Magic, and every bench that places it simulates its extraction. The supply range is 1.6 to 1.95 V and the temperature range is -40 to 105 C.

```
          key[15:0]  search                  wdata[15:0]  wen
              |        |                          |        |
      +-------v--------v-------+          +-------v--------v------+
      | sl_driver x16          |          | bl_eqwd x16           |<-- vmid -- bl_bias
      | search_timing          |<-- mlt   +-----------+-----------+
      +---+----------------+---+    |                 | bl, bln x16
          | sl, sln x16    | pre_n, sae               |
wl[16:0]  |                |        |                 |
------>+--v----------------v--------+-----------------v--+     +--------------+
       | array, 17 rows x 16 columns of rhcam_cell        |-ml->| ml_precharge |
       | 16 rhcam_tile (4 x 4) + replica row              |     | sense_latch  |--> match[16:0]
       | timing row, 16 rhcam_tcell, 4 forced columns     |     +------^-------+
       +--------------------------------------------------+            | vref
                                              trim[3:0] --> ref_ladder-+
```

## Results

Every figure below comes from transistor-level simulation. The array's 16 tiles, and the tile rows of the delay, strike and qcrit benches, are the extraction (capacitance only) of the drawn tile, and the periphery, the replica and timing rows and the other benches are schematics with estimated wire loads. The model's figures come from the real-number model rtl/pemtagcam_model.sv on parameters from block runs at the same corner. The CI run is `.ci/run` on a clean clone of this design, which took 51 minutes (3,067 s) and 343 CPU-minutes on the 8-core machine (doc/cpu.rst gives the times by bench), and the development runs are `signoff sim signoff/pemtagcam.toml BENCH` at the corner given.

| Row | Limit | Figure | Where | Source and run |
|---|---|---|---|---|
| function_tt | 0 errors | 0 errors in 414 results (23 searches, 17 words and the controller's result each) | tt, 1.8 V, 27 C | extracted tiles in the macro, CI run |
| function | 0 errors | 0 errors at every corner | tt, ss, ff, sf, fs | extracted tiles in the macro, CI run |
| function_1v5 (stretch) | 0 errors | 0 errors | ss and ff at 1.5 V | extracted tiles in the macro, CI run |
| delay | at most 3.0 ns | 1.52 ns at -40 C, 1.47 ns at 105 C (stretch 1.8 ns met) | ss, 1.6 V | extracted tile row four across, CI run |
| margin | at least 60 mV | 249 to 434 mV at ss, 223 to 368 mV at ff, at the code that the trim logic chooses at 1.8 V and 27 C against the model with each sample's levels at sense. At the code that a part's own trim chooses on transistors, a development run of the margin bench's deck with that trim added found the margin not met at ss, 1.6 V and 105 C, with some samples below 60 mV (signoff/pending) | ss and ff, 1.6 V, 200 samples each | schematic stand-ins of the word and replica with the extracted tile's match-line wiring, CI run |
| margin_untrimmed (stretch) | none | 56 to 389 mV at the mid-scale code 8 | ss and ff, 1.6 V, 200 samples each | as margin, CI run |
| trim_centre | at most 1 step | at most 0.85 steps at ss and 0.84 at ff | ss and ff, 1.6 V, 200 samples each | the logic's trim search against the model with the levels and offset of each sample, CI run |
| cell_yield | 0 failures | 0 failures in 200 samples | ss, 1.6 V, -40 C | schematic, CI run |
| strike_storage | 0 upsets | 0 upsets from 28 fC on each storage node | all five corners | extracted tiles and four schematic replica cells, bitlines held by bl_eqwd and bl_bias, development runs |
| strike_compare | 0 false matches | 0 false matches from 2.8 fC on each compare node | all five corners | extracted tiles, bitlines held by bl_eqwd and bl_bias, development runs |
| qcrit | at least 5.6 fC | 905 fC with the bitlines held apart at VDD/2 through 500 ohm, as the specification states, within 10% above the threshold. With the macro's own equaliser in their place it is 10.9 fC, a state that the controller never enters (datasheet, Critical charge with the word line high) | ss, 1.6 V, 105 C | extracted tile, clean-clone CI run of e84db28 |
| power | at most 1.0 mW | 0.950 mW (0.343 array and match lines, 0.425 search-line drivers and lines, 0.131 strobe and latches, 0.051 ladder and bitline bias) | tt, 1.8 V, 50 MHz | extracted tiles in the macro, CI run |
| model_delay | within 10% | 2.7% at tt, 2.1% at ss, 6.4% at ff, 1.6% at sf, 3.8% at fs | each corner at its own supply and temperature | model on block-run parameters against the extracted tile row four across, CI run |
| logic_bench | 0 failures | 0 failures in Icarus and in Verilator | RTL | logic bench around the model, CI run |
| logic_reset | 0 unknown outputs | 0 of 94 output bits | RTL | reset test in Icarus, CI run |
| flow_violations | 0 | 0 | routed logic, sky130hd | stock OpenROAD flow, CI run |
| flow_slack | at least 0 ns | 0.191 ns (hold, fast corner), setup 0.694 ns at the slow corner | slow and fast with a 5% derate | routed logic with extracted RC, CI run |

The project's own rows on the block benches (ladder settling and kickback, ladder current, latch offset, equaliser timing and peak current, sense instant and precharge timing) are met at the five corners in the CI run, in the blocks' configuration, which ends SIGNOFF OPEN on its one pending row. The trim on transistors, a row of the project's own in that configuration, lands 0.22 steps from the centre of the replica's levels at ss and 0.93 at sf, but 1.87 at tt, 1.29 at ff and 2.79 at fs, so it is not met. It is listed as out of reach with this latch and sense timing after three recorded attempts. The macro's configuration ends SIGNOFF PASS with all 15 of its rows met, and the drawn tile's configuration ends SIGNOFF PASS in the same CI run, with no DRC error, an LVS match, its planted fault caught and a critical charge of 1,005 to 1,260 fC at tt, ss and ff from the earlier qcrit bench. The present bench gives 1,174 fC at tt, 1,280 fC at ss and -40 C and 987 fC at ff, in the tile's configuration of the clean-clone CI run of e84db28, which also passed its DRC, LVS and planted fault. The rows that are not met, and every part of the specification not built yet, are listed with their reasons in signoff/pending. doc/pattern.png and doc/margin.png, made by doc/plots.py from the CI run, show the first searches at tt and the margin over the 400 samples at the code that the trim logic chooses against the model.

## Use

The project needs ngspice, xschem, Magic, Icarus Verilog, Verilator, the OpenROAD flow with Yosys under FLOW_HOME, Python 3 with pip, the SKY130 kit under PDK_ROOT (sky130A) and `signoff`, the sign-off tool of this design flow. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make pattern` | installs the Python packages, netlists the leaf cells, builds the logic for d_cosim, draws the tile, and runs the pattern bench of the whole macro at the typical corner, at 1.8 V and 1.5 V (11 minutes on a fresh clone with an empty HOME, 0 errors) |
| `make test` | installs the Python packages, builds everything, and runs the measurement tests, the expanded-netlist supply test and the trim logic's self-checking bench |

`make signoff` runs the whole sign-off of the macro: signoff/pemtagcam.toml holds the specification's rows, and signoff/pemtagcam_blocks.toml the block benches and the trim on transistors with their rows of the project's own. `.ci/run` runs both after the tests, with the configuration of the drawn tile. A whole-macro simulation needs about 6 GB of memory, so the pattern and power benches run their decks through measure.macro_run, which holds each run until one of the slots that memory allows is free (four on 24 GB with swap) and lets two at a time read their decks. CI gives the macro's sign-off one slot more than the machine has cores, runs the other configurations beside it, and adds a swap file for the cold pages of the whole-macro runs. A CI run took 51 minutes on an 8-core machine, and 107 on a slower host of the same kind, as doc/cpu.rst records. `make layout` draws the tile into build/gds, and `make crossings` runs the block benches at the crossings of the ranges, outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells as xschem schematics |
| spice | rhcam_tile, rhcam_timing, rhcam_array and the macro pemtagcam as SPICE subcircuits |
| layout | the Magic script of the drawn tile |
| rtl | controller, trim search, logic top and the real-number model in SystemVerilog |
| tb | self-checking benches of the logic, its reset test, the model's delay bench and the trim harness of the margin bench |
| benches | ngspice decks of the benches, and the hosts that d_cosim runs in them |
| measure | Python measurement code run by the benches, and the runner that holds whole-macro runs to the memory |
| signoff | the sign-off configurations of the macro, of its blocks and of the drawn tile, the locked limits and the pending list |
| crossings | the configuration of the crossing runs, outside CI |
| flow | the OpenROAD flow script of the logic top, with its constraints |
| doc | datasheet, sense timing, design review, design failures, crossings and CPU times, with the scripts of their pictures |
| tests | pytest tests of the measurement code and of the expanded netlist, with their cases and the planted faults |
