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

Every transistor of the combined SKY130 models carries its own model cards, about 0.75 MB a device, so a whole-macro run holds about 5.8 GB. Two such runs and the block benches running beside them exhausted the 24 GB of the machine once, and the kernel ended a pattern run. Eight such runs at once on 40 GB of swap thrashed, with each run at under 20% of a core. CI now runs four simulations at a time with swap to take the overflow, or three where no swap can be added.

Wide d_cosim ports
------------------

With one 61-bit output vector the pattern bench hung at the first write, because the Icarus shim of d_cosim holds one 32-bit word a port. The host's outputs are now ports of at most 32 bits in their declared order.

SPARSE solver on the whole macro
--------------------------------

The first whole-macro pattern run hit the 40-minute time-out, because the SPARSE solver reordered the matrix at nearly every step. The whole-macro decks use KLU, which cut a 20 ns test from 108 s to 18 s.

Trim bench reading a stale done
-------------------------------

The first trim self-checking bench read the done flag left over from the previous case and failed three cases. It now waits half a cycle after start.
