Transistor-level control logic in ngspice
=========================================

Failure
-------

The whole-converter and power-down testbenches simulate the synthesised
control logic as the kit's sg13g2 standard cells, down to their lv PSP
transistors. With ngspice's default tolerances these runs stopped with
"Timestep too small" at chaotic times between 0.2 and 5 us, with the trouble
reported at CLK, PD, RST_N, VR1 or an internal flip-flop net, and nodes inside
the flip-flops were seen at -5.8 V and +4.8 V just before the stop.

Cause
-----

A smaller deck of two toggle flip-flops (sg13g2_dfrbpq_1, each with an
sg13g2_inv_1 from Q back to D, the second clocked by the first's Q), CLK at
16 MHz through 100 ohm with 2 ns edges, showed two separate faults at tt, 1.2 V:

* Wrong logic. With the default charge tolerance chgtol = 1e-14 C the time
  step is not limited by the cells' internal charges, which are only a few fC
  at a 1.2 V swing. The simulator crossed a Q edge of under 0.1 ns in one step
  of 0.69 ns and accepted it, trapezoidal integration then rang on Q, and
  flip-flops missed edges: after 157 clock edges the first flip-flop had made
  40 rising edges before the stop instead of 79. With chgtol = 1e-16 the
  second flip-flop was still wrong; with chgtol = 1e-17 both counted right.
* Stops. At a node held by a small resistor from an ideal source (CLK and
  RST_N through 100 ohm, VR1 through 50 ohm, a supply branch) Newton failed
  to converge once the step had shrunk far enough for the transistors' charge
  terms to outweigh the resistor, and the step was cut to zero. Trapezoidal
  integration stopped in every variant tried with chgtol = 1e-17, at 0.25 to
  9 us depending on the clock phase and corner. Gear integration of order 2
  did not stop.

Attempts, all on the whole converter at Cx = 24 pF and tt unless named:

1. Trapezoidal with reltol 1e-4, with rshunt 1e7 to 1e12, with gmin (which the
   compiled PSP model ignores), with KLU, itl4, xmu, trtol and maxord 1, with
   smooth sources, input capacitances and no input resistors: stopped between
   0.2 and 5 us.
2. Gear with chgtol = 1e-16 and trtol = 40: the logic alone ran 12 us at the
   three corners in 620 to 690 s, but the whole converter stopped at 1.13 us
   (CLK), and at 1.44 us (VR1) without trtol.
3. Relaxed tolerances, reltol 5e-3, vntol 5e-5, abstol 1e-11 and rshunt 1e11:
   stopped at 0.53 us on an internal net of the logic with trapezoidal
   integration, and at 0.88 us (VR1) with Gear.
4. Trapezoidal with chgtol = 1e-17 and abstol = 1e-14 on the whole converter:
   stopped at 0.56 us (VR1); with vntol = 1e-7 as well it ran to 7.13 us in
   18 CPU minutes, with FOUT edges at 5.16 and 6.16 us (two cycles a ramp, as
   N = 2 at 24 pF asks), and then stopped at CLK. The same settings on the
   two-flip-flop deck stopped at 0.66 to 9.8 us even with CLK and RST_N driven
   through 1 milliohm, so the stops come from trapezoidal integration of these
   charges, not from the 100 ohm inputs.
5. Gear with chgtol = 1e-17 and abstol = 1e-14 on the two-flip-flop deck:
   10 us with every edge counted right at tt, at slow (1.08 V, -40 C), at fast
   (1.32 V, 125 C) and with the clock moved by 1 ns and 3.3 ns, about 31000
   time steps and 50 s each. Backward Euler (maxord 1) with the same
   tolerances stopped at 8.4 us.

Fix
---

Every testbench that runs the standard cells or switches the level shifters
sets ``method=gear chgtol=1e-17 abstol=1e-14`` in its deck, with a comment that
points here. With it the whole converter ran to the end at tt and fast, with
every ramp a whole number of cycles (runs dev2-converter_12p-tt,
dev2-converter_24p-tt, dev-converter_12p-fast, dev-converter_24p-fast).

The testbenches with the logic as transistors later left abstol at its
default of 1 pA, with which a deck at slow ran past a stop that it met at
1e-14 A; chgtol, which sets the time step on the cells' charges, stays at
1e-17 C. converter_gates stopped at the slow process until every node was
given 1 fF to ground (failure note 'Time-step stops at the logic's inputs at
slow'); with 1 fF, chgtol = 1e-16 and 1e-15 C still stopped it.

The cost. Gear takes about twice the steps of trapezoidal
integration, about 6000 steps a microsecond at 60 ms a step, so a
whole-converter run took 30 to 46 CPU minutes (converter_12p at tt 2744 s),
against the 10 minutes aimed at. KLU was slower than the default sparse solver
on the first 1.2 us. The 990 lv transistors of the control logic are about
four fifths of the devices. The one stop seen with Gear, at CLK after 1.75 us
of converter_24p at slow, came with the ramped start of the note on the
testbench start. The step-count benches later co-simulated the RTL (note
'Co-simulated control logic'), and only converter_gates and powerdown keep
the logic as transistors.

converter_gates, which runs from power-down through the wake wait to the
second trip, about 6.5 us, took 1304 to 1935 s a run in the sign-off run
(run sorvane, eight runs sharing the eight cores), 167 of the run's 270 CPU
minutes, and over the 30 CPU-minute aim with the slow process. Tried on a cut
deck at the slow process with 3.3 V and 27 C, to 1.9 us, with 1 fF a node and
four other runs on the machine (478 CPU s):

* reltol = 2e-3: 368 CPU s; the whole bench then stopped at tt and at slow
  at 0.30 and 0.31 us, just after PD release (run converter_gates-reltol2m).
* reltol = 2e-3 with trtol = 10, and reltol = 5e-3: stopped at 0.33 us and
  0.02 us.
* Gear of order 3 and 4 (maxord): 480 and 479 CPU s, no gain.
* Trapezoidal integration with 1 fF a node: stopped at 0.31 us.
* trtol = 10 in place of 7: 430 CPU s. The whole bench ran at all six points
  in 140 CPU minutes, 1154 to 1602 s a run with six runs on the eight cores,
  with wake and n_error as before and the supply current within 0.5 uA (run
  converter_gates-trtol10). The bench keeps it.

The bench therefore stays near 25 CPU minutes a run, six runs in each
sign-off run, the typical one twice because the supply_current row's point is
the typical corner itself.
