Supply ramp of the whole-converter testbenches
==============================================

Failure
-------

In the crossing run of the co-simulated converter_12p with the fast MOS and the
slow passives (ff, 3.6 V, 125 C, res and cap wcs), ngspice stopped with a time
step too small at 65.8 ns, 16 ns after VDDA had started to rise, and gave no
figure (run crossings). The same testbench ran at the other four crossings and
at tt, slow and fast.

Cause
-----

VDDA and the references rose from zero to full value in 100 ns, 36 V/us at
3.6 V. The shifters, the bias start-up and the op-amps' cascodes all switch
during that edge, and with the fast MOS Newton did not converge at any step
that the integrator could take. It is a limit of the simulation, not of the
circuit: the same deck with a 200 ns, 300 ns or 500 ns ramp runs through.

Fix
---

The shared harness (``benches/top.inc``) ramps VDDA and the references over
200 ns, from 50 to 250 ns, still ahead of PD release at 300 ns. The failing
case then ran through its first microsecond, and the whole run with a 500 ns
ramp counted n_error = -0.047 (development runs outside the project's run
folders).
