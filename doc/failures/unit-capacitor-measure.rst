Unit capacitor read 2.4% high
=============================

Failure
-------

The first cvc_slope run at tt gave an error of +2.36% with a unit capacitor read
as 1.0237 pF, while the converter itself behaved as if C_F were 20.00 pF (slope
24.997 mV/pF).

Cause
-----

The unit capacitor was charged by 1 V in 10 ns and its charge was taken as the
trapezoidal integral of the source current. ngspice restarts with backward Euler
at every breakpoint of the PWL source, and for those steps the trapezoidal sum of
the current is not the charge that the integrator stored.

Fix
---

The unit capacitor is now charged by a 100 ns ramp, and measure/capacitor.py
divides the mean current over the middle 60% of the swing by the fitted slope of
the voltage, away from the breakpoints. The same run then read 1.0003 pF and an
error of 0.015%.
