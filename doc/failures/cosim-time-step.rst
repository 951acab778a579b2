Time-step stops of the co-simulated converter benches
=====================================================

Failure
-------

With the control logic co-simulated, converter_24p stopped with "Timestep too
small ... cause unrecorded" in three settings:

* trapezoidal integration, maximum step 5 ns, at tt: at 0.971 us, on a CLK
  rising edge a few cycles after wake;
* Gear, maximum step 20 ns, at slow: at 71 ns, while VDDA ramps;
* Gear, maximum step 15 ns, at slow: at 20 ns, while only VDDD ramps.

Cause
-----

The stops at slow are in the analog part, not at the co-simulation boundary.
In the 20 ns case no bridge or co-simulation output changed near the stop. With
the three XSPICE devices removed and the output cells' inputs tied to ground
(the reset levels of the wrapper), the 15 ns case stopped at the same time and
ngspice named the node VR1, which is held by 50 ohm from its source while the
kit's MOS around it are still unpowered. A long step taken out of the
all-zero operating point leaves Newton with no convergent step after it, and
"cause unrecorded" is what ngspice prints when the trouble lies with an OSDI
device. Over the first 0.4 us at slow, maximum steps of 3, 4, 5, 6, 7, 8, 10
and 12 ns ran through, and 15 and 20 ns stopped.

Fix
---

The converter benches integrate with Gear at ngspice's default tolerances and
keep the maximum step at 5 ns. Gear with reltol 1e-4 also ran, but took 2.4
times the CPU time of the default (344 against 142 s for converter_24p at tt).
