Leakage of the always-on power control
======================================

Failure
-------

The first cut of the power control, with the switched logic rail already off,
drew 0.725 uA from VDDD at fast (ff, 1.32 V, 125 C) in a deck of the power
control and the synthesised logic alone. With the level shifters' input
inverters and the 0.28 uA of VDDA this would have left almost none of the
1 uA of the specification's power-down limit.

Cause
-----

An operating point of each always-on cell in its power-down state, at the same
corner, accounted for the whole figure. Three choices made most of it:

* the two buf_8 drivers, of the header gate (91 nA, output high) and of FOUT
  (150 nA, output low);
* the two dlygate4sd3 cells of the power-on reset (39 nA each);
* the header at the minimum length of 0.45 um (82 nA off for 1000 um).

Fix
---

The header gate is driven by an inv_1 (5 nA), which also slows the header's
turn-on and so limits the rush into the rail. FOUT is driven by its own and2_2
isolation gate (38 nA). The power-on reset delay is an RC of the kit's rppd and
cap_cmim, which leaks nothing. The header is 1000 um at 0.6 um (48 nA). The PD
receiver drives the logic's PD input directly, and the RST_N receiver and the
reset gate are an inv_1 and a nor2_1. The same deck then drew 0.333 uA from
VDDD, and the whole power-down testbench at fast drew 0.741 uA on both
supplies (run powerdown-fast).
