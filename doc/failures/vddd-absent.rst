Level shifters with VDDD absent
===============================

Failure
-------

With VDDA and the references up and VDDD held at 0 V, the converter of commit
f2dbed9 drew 283.5 uA from VDDA, and VR2 drove 1488 uA into VR1, in the
vddd_absent testbench at tt and 125 C (run vddd_absent-tt-before). The bias
power-down input was undefined as well.

Cause
-----

Without VDDD every shifter input and its complement sit at 0 V, so both
pull-downs of each latch are off. From a VDDA-first start both latch nodes
rise with VDDA, and OUT and OUT_B are then both low. Every transmission gate's
PMOS conducts, the ck1 and ck2 switches of the sensor's drive plate join VR2
to VR1, and the bias and op-amps run with PDA low. Had VDDD been switched off
with VDDA up, each latch would instead have kept its last state for as long
as its floating node held.

Fix
---

A VDDD detector on VDDA drives HOLD high whenever VDDD is absent. HOLD turns
on an NMOS beside one pull-down of every shifter, which sets the latch to the
phase's safe level with no static current: ck1, hx and cmp_clk low, ck2, ck2a,
int_rst and bias_pd high, so the bias is off and the comparator cleared. The
detector's pull-up is gated by VDDD below two diode-connected PMOS, so it
draws 31 nA at ff and 125 C while VDDD is up and nothing while it is absent.
The same testbench then gave 0.089 uA from VDDA and 0.040 uA from VR1 at tt,
and 0.263 uA and 0.111 uA at fast (runs vddd_absent-tt-step10n and
vddd_absent-fast, both at 125 C).
