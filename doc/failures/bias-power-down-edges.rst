Start-up windows judged across the power-down edges
====================================================

Failure
-------

The first measurement judged the power-down state at the instant PD crossed VDDA/2
on release, and the settled state of the ramp start up to the instant PD crossed it
on assertion. After the first inverter of the level shifter was resized, every
corner failed with ``i(vreta) still carries 0.283 uA in power-down`` (0.125 uA at
slow, 0.243 uA at fast) in ``signoff sim dev.toml bias_start``. A crossing run at ff,
-40 C and 3.6 V (``--corner fast --at temp=-40``) also showed the start-up gate at
0.138 V at the assertion edge, close to the 0.2 V that counts as conducting.

Cause
-----

The pull-up switch of the start-up branch conducts as soon as PD falls below about
VDDA - 0.6 V, so the bias begins to wake before PD reaches its midpoint. The faster
shifter edge moved that point ahead of the sample taken. On assertion, PD couples
through the overlap capacitance of the start-up clamp onto the start-up gate for
under 1 ns.

Fix
---

The measurement ends every window 0.1 us before a PD edge. The power-down state is
judged as the largest output current over the 2 us before release, and the settled
state of the ramp start over the 2 us before assertion. With this all three corners
pass, and a synthetic record with a 0.5 V spike at the assertion edge is part of the
tests.
