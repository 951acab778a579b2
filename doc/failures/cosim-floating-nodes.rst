Single stops of the co-simulated converter benches at logic edges
=================================================================

Failure
-------

Two runs stopped with "Timestep too small ... cause unrecorded" while the
same bench ran through in all its other runs:

* converter_12p at fast, mismatch sample 7 (seed 7), at 300.6 ns, 0.6 ns into
  the PD release edge (run converter_12p-fast-mismatch-pd300, in which the
  other seven samples ran through);
* converter_12p_caps_high at tt, at 3.221 us, 1.1 ns into a rising CLK edge
  during the wake wait, while the clock gate of the power control switched.
  The same deck had run through once before with PD released 10 ns earlier.

Cause
-----

Copies of both runs, cut short after the stop, stopped at the same instant
(4.5 and 51 CPU s). Neither stop moved with itl4 = 50, gmin = 1e-11 or the
KLU solver. Both ran through with rshunt = 1e12, which gives every node 1 pS
to ground. The circuit holds nodes that only capacitors and off switches
connect (the integrator's plates between transfers, VDDS in power-down), and
the threshold benches stopped the same way while C1's plates floated.
"Cause unrecorded" is what ngspice prints when an OSDI device fails to
converge, and it names no node.

Shifting the edges also cleared both stops (PD released at 310 ns, or the
unit capacitor's ramp ending 50 ns earlier), which shows how narrow the
failing conditions are. That was not taken as the fix.

Fix
---

The converter benches set rshunt = 1e12. At 2 V it draws 2 pA, which moves a
held 2.5 pF plate by less than 2 uV over a ramp. The step-count runs, the
records and the eight mismatch samples were all run again with it.
