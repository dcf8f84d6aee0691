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

RESULTS_TABLE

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
