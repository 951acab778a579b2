Time-step stops at the logic's inputs at slow
=============================================

Failure
-------

converter_gates, the whole converter with the control logic as transistors,
stops with "Timestep too small" at the slow process, where tt and fast run
to their second trip. In the sign-off run (run sorvane) it stopped at
2.75 us on VR1 at the slow corner (ss, 3.0 V, 1.08 V, -40 C), and at 1.63 us
on the internal node of the buffer cell that drives CLK at the slow process
with 3.3 V and 27 C, where the supply_current row is judged. Both stops lie
before the first trip, so the wake and supply_current rows had no value with
the slow process, and stood in ``signoff/pending`` until the fix below.

An earlier converter_24p with the logic as transistors had stopped at slow on
CLK at 1.75 us (run dev3-converter_24p-slow, failure note 'Whole-converter
testbench start').

Cause
-----

Most likely nodes with little or no capacitance of their own: attempt 7,
which gives every node 1 fF to ground, removed every stop. Which nodes they
were was not traced. Every stop comes within a nanosecond of a CLK edge, when the
clock tree and every flip-flop of the logic switch at once. ngspice names the
node whose voltage failed to settle last, and that node moves with every
change of the deck: CLK, the clock driver's internal node, VR1, VCR. Newton
fails at some step, the step is cut again and again, and at steps near
1e-20 s it can no longer meet its tolerances. Raising the iteration limit
(itl4 = 100) did not move a stop, so the first failure is not a slow Newton.
The co-simulated converter benches, which run the same analog circuit and
cells at the logic's boundary at default tolerances, run through at slow; the
charge tolerance chgtol = 1e-17 C that the transistor logic needs (failure
note 'Transistor-level control logic in ngspice') takes the time step down to
where these stops happen.

Attempts
--------

Each is the converter_gates deck at slow, or at the slow process with 3.3 V
and 27 C, cut to 1.6 to 3.2 us. Runs 1 and 5 are sign-off runs; the others
ran outside the project's run folders.

1. CLK, RST_N and PD through 100 ohm from ideal sources, 50 fF of estimated
   routing on each pin, abstol 1e-14: stop at 1.50 us on VR1 (run
   converter_gates-slow). With rshunt = 1e12 as well: stop at 0.53 us on CLK.
2. The pins driven by kit cells (sg13g2_buf_2 on VDDD): ran to the end of the
   cut at 2.0 us. With sg13g2_buf_1 on a supply of their own: stop at 0.94 us
   on the driver's internal node; the same with itl4 = 100; at 0.30 us with
   the default sparse solver in place of KLU.
3. abstol left at its default of 1 pA (it had been 1e-14 A): the cut deck ran
   to 2.5 us in 623 CPU s.
4. On the deck of 3, 10 pF at each reference pin: stop at 2.13 us; rshunt =
   1e9: 1.25 us; vntol = 1e-5: 1.19 us; without rshunt: the same stop at
   1.627 us; CLK, RST_N and PD from smooth tanh sources with no corners:
   0.37 and 0.33 us; the default chgtol: stops at 25 to 37 ns, while the
   supplies ramp.
5. The deck of 3 in the sign-off run: the stops at 2.75 and 1.63 us above.
6. trtol = 1 in place of 7, on the deck that stopped at 1.63 us: ran past it
   to the end of the cut at 2.4 us in 1166 CPU s, about 490 CPU s a simulated
   microsecond against 240, which
   would put a whole converter_gates run near 50 CPU minutes against the aim
   of 30.
7. cshunt = 1e-15, which gives every node of the deck 1 fF to ground: the
   deck that stopped at 1.63 us ran to the end of its cut at 1.9 us, in
   508 CPU s; with cshunt = 1e-16 the same, in 518 CPU s; the slow corner's
   deck, which stopped at 2.75 us, ran to the end of its cut at 3.0 us with
   1 fF. With 1 fF and chgtol raised to 1e-16 or 1e-15 C, to win back run
   time, the deck of 1.63 us stopped at 0.38 and 0.31 us on the clock
   driver's node, so the charge tolerance stays at 1e-17 C.

Fix
---

converter_gates gives every node 1 fF to ground (``cshunt=1e-15``). No node
of a chip is without wiring, and 1 fF is about the capacitance of a few
micrometres of metal wire. The six runs of the bench then ran to their
second trip (run converter_gates-cshunt, 1726 to 1842 s of wall time each,
with the machine's eight cores shared by up to twelve runs):

=====================  =========  ========  =========
point                  wake (us)  idd (mA)  n_error
=====================  =========  ========  =========
tt                     4.990      1.243     +0.472
slow                   4.994      0.875     +0.297
fast                   4.488      1.915     -0.357
tt, 27 C, 3.3 V        4.990      1.243     +0.472
ss, 27 C, 3.3 V        4.992      1.105     +0.296
ff, 27 C, 3.3 V        4.488      1.426     -0.357
=====================  =========  ========  =========

At tt the figures are those of the run without it (the sign-off run of
2026-12-24: 4.99 us, 1.241 mA, +0.476), so the 1 fF moves the supply current
by 2 uA. The next sign-off run (run sorvane) gave the figures of the table.
The bench later took trtol = 10, with the same figures within 0.5 uA (failure
note 'Transistor-level control logic in ngspice').
