Comparator testbench stopped by a too-small time step
=====================================================

Failure
-------

A ten-sample mismatch run of the comparator testbench at tt (``signoff sim`` with
``--samples 10``) lost one sample: ngspice stopped at 4.801 us with "Timestep too
small" and "trouble with node ib". The nominal runs at tt, slow and fast were not
affected.

Cause
-----

The stop falls in the middle of the CLR rising edge that clears a high TRIP, for
every sample that failed. With ``method=gear reltol=1e-4`` and the default
``trtol`` of 7, the first 5.5 us of the testbench failed for 3 of 100 mismatch
seeds. With the mirror pull-down removed, IB did not move at the failing point,
and the failures went on. Removing the pull-down, lengthening it, 20 fF or a
100 Mohm shunt on IB, ``rshunt``, ``vntol``, ``abstol`` or trapezoidal integration
each left between 1 and 7 failures in 100 seeds. The stop is a failure of the
simulator's time-step control at that edge rather than a fault of the circuit.

Fix
---

The testbench sets ``trtol=5``. The first 5.5 us then ran for all of 200 seeds. A
whole nominal run at tt by hand took 25.5 s of CPU against 27.5 s with the default,
while a ``trtol`` of 1 or 3 took about 43 s.
