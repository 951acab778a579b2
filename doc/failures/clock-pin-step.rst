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
before the first trip, so the wake and supply_current rows have no value with
the slow process. They stand in ``signoff/pending``.

An earlier converter_24p with the logic as transistors had stopped at slow on
CLK at 1.75 us (run dev3-converter_24p-slow, failure note 'Whole-converter
testbench start').

Cause
-----

Not found. Every stop comes within a nanosecond of a CLK edge, when the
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

Where it stands
---------------

The testbench keeps the kit-cell drivers (a chip's CLK, RST_N and PD come
from its logic, not from an ideal source through a resistor), on their own
supply ramped with VDDD so that the macro's VDDD current holds none of
theirs, and abstol at its default, which let tt and fast and every powerdown
run through. The power control keeps 50 fF on each pin as the estimated
routing to its receivers until the layout's extraction replaces it. The slow
process of converter_gates stays open; trtol = 1 is the one setting seen to
pass the stop, and its cost is the reason it is not taken.
