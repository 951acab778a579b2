Phase margin and gm2 short at the fast corner
=============================================

Failure
-------

The first sizing had an 80 uA tail, a 120/2 um input pair, a 1500/0.4 um output
PMOS and a two-square rppd nulling resistor of about 580 ohm. A plain ngspice run
of the open-loop deck with the ck1 load at 24 pF gave 82.6 dB, 21.5 MHz and 52.8
degrees at the fast corner, with gm2 at 5.87 mS, against 58.6 degrees at tt and
64.1 degrees at slow.

Cause
-----

At 125 C the output PMOS loses gm/ID at a fixed current density (12.9 against 15.4
at tt at 0.33 uA/um in the kit's tables), so gm2 and the non-dominant pole fall together. The small
nulling resistor left the zero of the compensation branch far above the unity-gain
frequency, where it gave back little phase.

Fix
---

The output PMOS is sized at the fast corner for gm/ID 13.5 (1700 um, 6.4 mS in the
opamp_ac run at fast), the second stage takes 460 uA and the tail 60 uA, and the
nulling resistor is five squares (1.34 kohm) so the zero sits at 1.6 times the
unity-gain frequency. ``signoff sim dev.toml opamp_ac --corner fast`` then gave
84.3 dB, 21.1 MHz and 64.0 degrees.
