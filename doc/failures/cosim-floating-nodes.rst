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

Later stops
-----------

With xtrtol = 20 (note 'Run time of the co-simulated converter benches'), two
runs on the circuit after the failure note 'Lost step at 12 pF and tt' stopped
with "Timestep too small ... cause unrecorded" at the same instant each time
they were run:

* converter_12p at the crossing of the fast process with -40 C, 3.6 V, at
  0.698 us, as the phases start (run crossings, commit a4aa642);
* converter_4p at tt, at 33.75 us in its second ramp, also with PD released
  10 ns later and with the sensor's gap 0.0045% narrower, but not with it
  0.0045% wider (runs converter_4p-tt, -tt-pd310 and -tt-gap2.2134, commits
  d82c433 and 8d0b6b7).

Copies of the first, cut at 1.2 us, stopped the same way with itl4 = 50, and
ran through with xtrtol = 10 or 7, with reltol = 1e-4 (three times the CPU
time), or with either integrator switch of that failure note as it had been.
So the stops hang on the time steps that xtrtol = 20 lets the integrator take,
not on one node. The co-simulated benches take xtrtol = 10, which the note on
their run time measured at 178 against 136 CPU s at slow and 12 pF with the
same figures.

At 4 pF, where a ramp holds 20 to 55 transfers, the counts moved with the
setting. On the circuit of that note's attempt 1, xtrtol = 10 counted 31 at
tt, 53 at slow and 21 at fast (runs converter_4p-tt-xtrtol10, -slow-xtrtol10
and -fast-xtrtol10, commit 6e7dc43), where 20 had counted 55 at slow and 21
at fast, and 32 at tt with the sensor's gap 0.0045% wider. The records at
4 pF are therefore taken at 10, the benches' setting.

