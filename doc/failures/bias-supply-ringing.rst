Bias supply current ringing under trapezoidal integration
==========================================================

Failure
-------

The first runs of the start-up testbench used ngspice's default trapezoidal
integration with a 20 ns step limit. At tt the output currents settled at 10.07 uA,
yet the VDDA current wandered between 34 and 44 uA with no node moving, and in
power-down it read -2.9 uA, so the supply appeared to take charge back. The run was
a plain ngspice run of an early copy of the bias_start deck at tt.

Cause
-----

The trapezoidal rule rings on the charge-based PSP capacitances when the step is
long against their time constants, and the ringing shows in the branch current of
the supply source rather than in any node voltage. The long power-down and settled
stretches of this testbench let ngspice take its longest steps exactly there.

Fix
---

The deck sets ``method=gear`` and ``reltol=1e-4``. The same run then gave a steady
38.0 uA at tt, equal after either start, and under 1 nA in power-down, while the
output currents moved by less than 0.1%.
