Op-amp B offset over its budget
===============================

Failure
-------

With a 120/2 um input pair, a 320/0.6 um PMOS mirror and an 80 uA tail, 30 seeded
mismatch runs of the op-amp as a unity-gain follower at 1.6 V (tt, the kit's
``mos_tt_mismatch``, plain ngspice) gave an input offset of 0.37 mV mean and 1.37 mV
sigma, so 4.1 mV at 3 sigma against the 3 mV budgeted for op-amp B in the Sorvane
architecture, section Budgets. The same runs with mismatch on the pair alone gave
0.90 mV sigma, and with mismatch on the mirror alone 0.98 mV.

Cause
-----

The kit's per-device threshold sigma is 7 mV um for the sg13_hv NMOS and 4.5 mV um
for the PMOS, and each device also has 3 nm of length sigma. At l=0.6 um that length
term alone moves the mirror current by 0.5%, which is about 0.4 mV at the input for
each mirror device, whatever its width. At 50 um2 a device the
threshold term alone gives the pair 1.4 mV of sigma.

Fix
---

The pair is 240/2 um (480 um2) and the tail 60 uA, with the mirror kept at 320/0.6
um, which raises the pair's gm/ID and lowers the share of the mirror. The same 30
runs then gave 0.12 mV mean and 1.01 mV sigma, so 3.1 mV at 3 sigma, just over the
budget. By the gm/ID tables, a mirror at l=1 um would halve the length term but
would need about 0.2 V more gate voltage than the output PMOS, which adds about 1 mV
of systematic offset.
