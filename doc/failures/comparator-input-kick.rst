Comparator overdrive read during the clock kick
===============================================

Failure
-------

The first version of the measurement read the input overdrive (INP less INN at the
pins) at the CLK crossing of VDDA/2. At tt it reported 9.57 mV for the 10 mV steps
and 1.89 mV for the 2 mV steps, about 4% short in both.

Cause
-----

When CLK rises, the StrongARM input devices kick the preamplifier outputs, and the
gate-drain capacitance of the 90 um input pair carries the kick back to INP and
INN. Through the testbench's 50 ohm sources it was about 1.0 mV on INP and 0.6 mV
on INN at the crossing of a 10 mV step. It differs between the pins in proportion
to the overdrive, because the overdrive unbalances the preamplifier, and it decays
within a few nanoseconds.

Fix
---

The measurement now reads the overdrive 5 ns before the CLK crossing, where the
inputs are quiet, so the offset is referred to the undisturbed input. The kick on
op-amp B's output inside the converter has not been simulated, and it will differ
from this testbench because that output is not a 50 ohm source.
