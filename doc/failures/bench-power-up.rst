Whole-converter testbench start
===============================

Failure
-------

The whole-converter testbench first stopped before time zero: the operating
point failed through gmin and source stepping, and the transient operating
point then stopped with a too-small time step. Started with ``uic`` instead,
the run stopped at 10 ps with trouble at node VR1. With supply ramps and CLK
running from the start, flip-flops held in reset while clocked left floating
internal nodes, and the run stopped within the first microsecond.

An operating point at full supplies, started from ``.nodeset`` lines that give
the safe state, converged at tt and fast but not at slow, and at tt it
converged or failed with nothing changed but the order of two bench elements
in the deck.

Cause
-----

The latches and cross-coupled shifters of a whole converter give Newton no
single starting point, and the second Miller capacitor of each op-amp floats
while its reset switch is open. With ``uic`` every node starts at 0 V, and the
references stepped at once to 1.6 and 2.1 V into their 50 ohm resistors.

Fix
---

The whole-converter and power-down testbenches (``benches/top.inc``) start
from the unpowered chip, whose operating point is all zeros. VDDD rises in the
first 50 ns, VDDA and the three references rise together from 50 to 150 ns
with RST_N still low, which is the order the architecture asks of the system,
RST_N rises at 200 ns and CLK starts at 220 ns, so no flip-flop is clocked
while it is held in reset. PD falls at 302 ns. A 0.6 us run of this start at
tt, slow and fast showed the safe state (ck2 and bias_pd high on both
supplies) through the ramps and bias_pd falling after PD release. The
time-step settings are those of the note on transistor-level control logic.
