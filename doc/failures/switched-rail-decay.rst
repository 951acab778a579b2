Slow decay of the switched rail
===============================

Failure
-------

With the header open and VDDS left floating, the power-down current could not
be taken from a settled circuit at slow or tt. At slow (ss, 1.08 V, 125 C) VDDS
was still 0.90 V at the end of the 4.4 us record and fell by 39 mV across the
averaging window (run powerdown-slow-floating). At tt an earlier 3.6 us record
ended with VDDS at 0.57 V and still falling. Only at fast did the rail settle,
near 9 mV, about 1.2 us after the header opened (run powerdown-fast-floating).

Cause
-----

Once the header is off, the rail's charge drains only through the leakage of
the unpowered logic, a few nA at ss. The rail settles where the header's
off-current equals that leakage, which at slow takes tens of microseconds.
While it falls, the header sees less than the full VDDD across it and leaks
less than it will once the rail is down, so a current taken in that time is
low. The logic also sits half powered in the meantime, and a short PD pulse
would wake it from an unknown level.

Fix
---

An sg13_hv NMOS clamp (1 um by 0.45 um) from VDDS to ground shares the
header's gate, so it turns on as the header turns off. It sinks 5 uA at 50 mV
at ss and 125 C and leaks 0.1 nA when off at ff and 125 C. VDDS is now held
at 0.14 mV within 0.2 us of the header opening at tt, and the current is the
header's off-current at full VDDD plus the always-on cells and VDDA. The
measurement refuses a record in which VDDS moves by more than 1% of VDDD
across its averaging window. At 125 C the power-down current is 0.190 uA at tt
(run powerdown-tt), 0.064 uA at slow (run powerdown-slow) and 0.732 uA at fast
(run powerdown-fast).
