Op-amp bandwidth short with the slow process at 125 C
=====================================================

Failure
-------

With the 60 uA tail and the 240/2 um input pair, the open-loop deck with the
ck1 load at Cx = 24 pF gave 18.3 MHz at slow_hot (ss, 3.0 V, 125 C) and 19.2 MHz
at fast_mos_slow_passives, against the 20 MHz that the crossings ask of the
schematic so that the drawn op-amp keeps the specification's 17 MHz (runs
opamp_ac-slow_hot-base and opamp_ac-fast_mos_slow_passives-base).

A longer nulling resistor (rppd l = 7 um in place of 5 um) lifted the
unity-gain frequency to 21.5 MHz at slow_hot with 64 degrees or more at every
corner, but the slope of the CVC at slow fell from -0.43% to -1.21% (runs
cvc_slope-slow-base and cvc_slope-slow-rz7).

Cause
-----

Both the hot corners lose gm/ID in the input pair, and the slow passives add
10% to the Miller capacitor. The longer resistor does not speed the loop: it
moves the compensation zero below the reset loop's crossover, where the
switched second Miller capacitor is in. The summing node then approached VR1
with a time constant near 30 ns during ck2 and was still 2.4 mV off when ck2a
fell (1.0 mV with the 5 um resistor), and that error scales with Cx.

Fix
---

The tail takes 70 uA (seven bias units) and each half of the pair is 280/2 um,
so gm1 rises by a sixth at the same current density, and the resistor stays at
5 um. The op-amp draws 552 uA at tt. The crossings then gave 21.5 MHz at
slow_hot and 22.6 MHz at fast_mos_slow_passives, at least 60.9 degrees of phase
margin and 72.2 degrees of loop margin, and the CVC slope at slow became
-0.13% (runs opamp_ac-CORNER-t70, stability-CORNER-t70 and cvc_slope-slow-t70).
