# pemtagcam

pemtagcam is a radiation-hardened content-addressable memory macro of 16 words by 16 bits on SKY130, the tag store of a translation buffer in a radiation-tolerant processor. A search compares a 16-bit key with every word in one cycle and returns one match bit per word. Each bit is a DICE storage cell with a dual-XOR compare, so a word matches only when the key matches both homologous copies of every bit. A seventeenth word, the replica, trims the shared sense reference in production. The supply range is 1.6 to 1.95 V and the temperature range is -40 to 105 C.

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
       | timing row, 16 rhcam_tcell, forced single miss   |     +------^-------+
       +--------------------------------------------------+            | vref
                                              trim[3:0] --> ref_ladder-+
```

## Results

Every figure below comes from transistor-level simulation of the schematics with estimated wire loads. No layout is drawn yet and the real-number model is not built, so no figure comes from an extracted layout or from the model. Each names the run that made it. The development runs are `signoff sim signoff/pemtagcam.toml BENCH` at the corner given, and the CI run is `signoff run` on a clean clone with the configuration of this revision.

| Row | Limit | Figure | Where | Source and run |
|---|---|---|---|---|
| function_tt | 0 errors | 0 errors in 42 searches, 17 words each | tt, 1.8 V, 27 C | schematic, CI run |
| function | 0 errors | 41 errors at ss, 35 at ff, 2 at sf, 734 at fs; not met | ss, ff, sf, fs | schematic, CI run |
| delay | at most 3.0 ns | 1.98 ns at -40 C, 1.80 ns at 105 C | ss, 1.6 V | schematic, CI run |
| margin | at least 60 mV | 566 to 615 mV at the fallback code 8, the trim having failed | ss and ff, 1.6 V, 200 samples each | schematic, CI run |
| trim_centre | at most 1 step | trim failed in every sample, printed as 99 | ss and ff, 1.6 V, 200 samples each | trim search in Icarus on schematic levels, CI run |
| cell_yield | 0 failures | 0 failures in 200 samples | ss, 1.6 V, -40 C | schematic, CI run |
| strike_storage | 0 upsets | 0 upsets from 28 fC on each storage node | all five corners | schematic, CI run |
| strike_compare | 0 false matches | 0 false matches from 2.8 fC on each compare node | all five corners | schematic, CI run |
| qcrit | at least 5.6 fC | no upset up to 40 fC, the top of the search | ss, 1.6 V, 105 C | schematic, CI run |
| power | at most 1.0 mW | 0.95 mW | tt, 1.8 V, 50 MHz | schematic, development run of power |
| model_delay | within 10% | not built | | |

doc/pattern.png, made by doc/plots.py from the pattern run at tt of the CI run, shows the first searches on the schematic. The rows that are not met, and every part of the specification not built yet, are listed with their reasons in signoff/pending. The search delay also misses its stretch figure of 1.8 ns, and the pattern at 1.5 V fails, as the function row does at every corner but tt.

## Use

The project needs ngspice, xschem, Icarus Verilog, Python 3 with pip, the SKY130 kit under PDK_ROOT (sky130A) and `signoff`, the sign-off tool of this design flow. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make pattern` | installs the Python packages, netlists the leaf cells, builds the logic for d_cosim, and runs the pattern bench of the whole macro at the typical corner |
| `make test` | installs the Python packages, builds everything, and runs the measurement tests and the trim logic's self-checking bench |

`make signoff` runs the whole sign-off, which `.ci/run` also does after the tests. A whole run takes over an hour, and each whole-macro simulation needs about 6 GB of memory, so CI runs four simulations at a time and adds a swap file for the overflow.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells as xschem schematics |
| spice | rhcam_tile, rhcam_array and the macro pemtagcam as SPICE subcircuits |
| rtl | controller and trim logic in SystemVerilog |
| tb | self-checking Icarus benches of the logic, and the trim harness of the margin bench |
| benches | ngspice decks of the benches, and the hosts that d_cosim runs in them |
| measure | Python measurement code run by the benches |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | datasheet, design review, design failures and CPU times |
| tests | pytest tests of the measurement code, with their cases |
