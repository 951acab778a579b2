Comparator testbench steps that assumed a small offset
======================================================

Failure
-------

A 30-sample mismatch run of the comparator testbench at tt (``signoff sim`` with
``--samples 30``) lost 5 samples in the measurement. Three stopped with "no
falling decision at 2 mV overdrive" and two with "no CLR pulse arrived while TRIP
was high".

Cause
-----

The steps of plus and minus 2 mV are taken from INN, so they no longer straddle
the trip point of a sample whose offset is near or beyond 2 mV (-2.5, +2.6 and
+3.0 mV among the samples that failed). In the last two the 2 mV step before the
clear pulse left TRIP low, so the clear was never tried on a high TRIP.

Fix
---

A step of 10 mV now comes between the last 2 mV step and the clear pulse. The
2 mV delay is taken only when the measured offset is within 1.5 mV, and otherwise
the run log says that it was not taken. The delay of the decision at the trip
point itself, with less than one ramp step (0.2 mV) of overdrive, is printed in
every run as ``delay_trip_ns``, since a larger overdrive only shortens the
regeneration of the latch.
