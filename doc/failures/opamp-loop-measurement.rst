Loop gain measurement in the stability testbench
================================================

Failure
-------

The first stability run (``signoff sim dev.toml stability --corner tt``) failed in
its post script, because the loop gain of A in ck1 at 24 pF had a phase of -172
degrees at 1 Hz. After that was mended, the loop gain of B in transfer started with
40 degrees of lead at 1 Hz and failed the same check, which then accepted only 20
degrees either side of zero. Voltage injection alone also gave B in transfer 103.2
degrees when injected at the inverting input and 96.5 degrees when injected at the
output, at tt.

Cause
-----

The 1 GH inductor that gives the floating summing node its DC path resonated with
the 52 pF on that node at 0.7 Hz, inside the sweep. The lead of B in transfer is
real: the off switches leak onto the summing node and give the loop a zero near
1 Hz. The two injection points disagree because the integrator's summing node
carries only about 7 pF, so its impedance is not small against that of the input
pair's gates.

Fix
---

The DC paths are 1 TH, which moves the resonance to 0.02 Hz. The post script now
rejects only a loop gain that starts more than 90 degrees from zero, which still
catches an inverted loop. Every case is measured by Middlebrook's double injection,
a voltage-injected copy and a current-injected copy of the front end in the same AC
sweep, which does not depend on the impedances at the break. B in transfer then
reads 94.6 degrees at tt.
