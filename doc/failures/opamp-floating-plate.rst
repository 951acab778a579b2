Operating point lost on the floating second Miller plate
========================================================

Failure
-------

The first open-loop deck, a plain ngspice run of the op-amp with the ck1 load at tt,
found no operating point. Dynamic gmin stepping, true gmin stepping and source
stepping all failed, ngspice fell back to a transient operating point, and the
output sat at 3.3 V with the first stage at 0 V. A unity-gain follower with RST low
failed the same way, while the same follower without the second Miller capacitor
converged at once.

Cause
-----

While RST is low, the top plate of the second Miller capacitor is joined to the
rest of the circuit only by the capacitor itself and by the off PMOS switch. The
kit's PSP devices add no conductance from that node, so the DC matrix has no
solution for it.

Fix
---

The plate is left floating on purpose, so that it keeps the charge that the last
reset phase left on it. Its voltage still follows the output while the switch is
open, and the switch closes with the output's swing across it (note 'Reset kick
on the second Miller plates'). The testbenches
that hold RST low (opamp_ac and stability) set ``.options rshunt=1e12``, which puts
1e12 ohm from every node to ground. The follower then converged by gmin stepping
with the output 0.35 mV above INP, and the plate rested at 0.45 V, where the off
switch's junctions stay reverse biased. In power-down and in the safe state RST is
high, so the converter benches that start there need no such option.
