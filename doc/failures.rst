Design failures
===============

Each entry is a failure met while the circuit was designed, with its cause and the fix.

SR stage offset in the sense latch
----------------------------------

The first sense latch read its two outputs with NAND gates of the SR stage directly. The load on each output then depended on the held state, which pulled the decision towards the old value and gave 58 mV of offset at the fast corner. Minimum inverters now buffer the outputs ahead of a NOR SR stage, and the offset without mismatch is 10 to 26 mV over the corners.

Larger latch input pair
-----------------------

A 4/1 input pair was tried to cut the offset. Its kickback into the 50 fF match line raised the offset to 77 mV at the fast corner and gave wrong decisions at 60 mV of input. The pair is back at 2/0.5.

Strobe after the miss had discharged
------------------------------------

With compare devices of 1/0.15 the timing row falls about 6 mV/ps at the slow corner, twice the rate in the plan. The skewed inverter and the sae buffer add about 350 ps, so a single-bit miss was near 0 V at sense and both latch inputs sat below the input pair's threshold at the low codes. A shorter sae chain and a stronger trip inverter did not help. The fix at the cause is a slower match-line discharge from longer compare devices.

Whole-macro run time
--------------------

The first delay bench gave ngspice a print step of 10 ps, which also capped its internal step, and the 145 ns run of the whole macro took over 14 minutes of CPU. The bench now prints at 100 ps, lets the truncation error set the step, and uses KLU.
