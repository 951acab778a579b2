Comparator hysteresis from the SR latch load
============================================

Failure
-------

The first cut connected the StrongARM outputs straight to the NAND SR latch. The
comparator testbench at tt, run on the schematic with ``signoff sim``, put the trip
point of the rising ramp 2.65 mV above that of the falling ramp.

Cause
-----

Each StrongARM output drove one gate input of the SR latch, and the charge that a
NAND input device takes when its output node falls depends on the state held in the
latch. The two StrongARM outputs were therefore loaded unequally, in a way set by
the last decision, and the latch threshold moved by about 30 mV in favour of that
decision. The preamplifier gain of about 11 referred this to 2.65 mV at the input.

Fix
---

Two equal inverters now buffer each StrongARM output, so the regenerating nodes
see the same load whatever the latch holds. The same testbench then gave a
hysteresis within the 0.2 mV resolution of its ramp at tt, slow and fast, which
confirms the cause.
