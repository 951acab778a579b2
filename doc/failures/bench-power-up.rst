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

Cause
-----

The latches and cross-coupled shifters of a whole converter give Newton no
single starting point, and the second Miller capacitor of each op-amp floats
while its reset switch is open. With ``uic`` every node starts at 0 V, and the
references stepped at once to 1.6 and 2.1 V into their 50 ohm resistors.

Fix, and what is still open
---------------------------

The whole-converter and power-down testbenches (``benches/top.inc``) start from
an operating point at full supplies with RST_N low. ``.nodeset`` lines give
Newton the safe state that RST_N forces (phases, level-shifter outputs, bias
power-down, comparator output), a 1 pA/V shunt on every node and 1000
operating-point iterations let it converge, and CLK starts 18 ns after RST_N
rises, so no flip-flop is clocked while it is held in reset. PD falls at
302 ns.

This start converges at tt and fast. At slow (ss, 3.0 V, -40 C, 1.08 V) the
converter benches' operating point fails (the power-down bench's, at slow and
125 C, converges), and at tt it converged or failed with nothing changed
but the order of two bench elements in the deck, so the start is fragile; the
slow rows of the whole converter are open in the pending list for this reason.

The other start, tried in development runs: VDDD ramped in the first 50 ns,
VDDA and the references from 50 to 150 ns with RST_N low, from the all-zero
operating point of the unpowered chip. A 0.6 us run of it held the safe state
through the ramps at tt, slow and fast, the power-down bench with it gave the
figures at slow and fast, but converter_24p with it at slow stopped at 1.75 us
with a too-small time step at CLK, and converter_12p with it at slow had not
finished after 100 minutes, sharing eight cores with ten other runs (runs
dev3-converter_24p-slow and dev3-converter_12p-slow). The same deck for
converter_24p at slow with 50 fF more on each of CLK, RST_N and PD ran past
2.5 us without a stop in one 28 CPU-minute run; an estimated wire load on the
macro's input pins is the next step to try, not yet taken.
