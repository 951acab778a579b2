Run time of the co-simulated converter benches
==============================================

Failure
-------

On the extracted CVC core, the step-count benches ran past their 3 CPU
minutes. converter_12p at tt took 241 CPU s over its 10.5 us (a first run
whose folder was later reused), and converter_24p took 172 and 189 CPU s at
tt and slow over 7.5 us (runs converter_24p-tt-gear-three-ramps and
converter_24p-slow-gear-three-ramps). Both decks ran three ramps after wake.

Cause
-----

The cost is close to 22 CPU s a simulated microsecond at every point of the
run, wake wait included, and does not come from the extraction. The first
3 us of converter_12p at tt took 64 CPU s on the extracted core and 67 on the
schematics, with 16718 and 16681 Newton iterations. Device evaluation of the
405 PSP transistors is 85% of it, about 3 ms an iteration. Half of the time
points fall in the 3.5 ns after each rising CLK edge, where the boundary
cells, the power control, the level shifters and the switches turn over in
20 to 50 ps steps.

Solver settings gave little. KLU saved 3% (matrix time only) and itl4 = 30
changed nothing, because the rejected points fail on truncation error, not
on Newton. Trapezoidal integration with xmu = 0.4 needed 39% fewer
iterations and ran converter_24p at slow in 118 CPU s, but stopped
converter_12p at tt at 6.75 us with a time step too small on VR1
(converter_12p-tt-trap).

Fix
---

The benches stop at the second FOUT edge, which ends the second judged ramp,
and the third ramp is no longer recorded. The .tran end stays as the bound
for a ramp that needs more steps, so a legal N = 5 at slow 12 pF still gives
two edges. Integration stays Gear. converter_12p at tt then took 161 CPU s
with the same figures (converter_12p-tt-stop).

Later, converter_12p at slow took 219 CPU s in a sign-off run of the single
bench (run converter_12p-slow-cputime), and 202 CPU s for its ngspice run
alone on the idle machine, over the 3 CPU minutes. Setting trtol = 10 in the
options changes nothing here, because ngspice holds trtol at the value of the
xtrtol variable when XSPICE devices are in the deck (it says so in the log).
The six step-count runs took 1110 against 1103 CPU s with the same figures
(runs converter-trtol10 and converter-trtol7).

Second fix
----------

``benches/ctrl_cosim.inc`` sets xtrtol itself. The deck of converter_12p at
slow was run by ngspice alone in copies of its run folder, outside the
project's run folders (runs converter_12p-slow-maxstep10, -xtrtol10,
-xtrtol10-maxstep10 and -xtrtol20):

==========================================  ========  ==================
setting                                     CPU s     figures
==========================================  ========  ==================
xtrtol = 7, 5 ns maximum step (before)      202       N = 4, 4
maximum step 10 ns                          196       the same
xtrtol = 10                                 178       the same
xtrtol = 10, maximum step 10 ns             165       the same
xtrtol = 20                                 136       the same
==========================================  ========  ==================

"The same" is n_error, both counts and the wake time to within 0.1 ns, with
the supply current within 0.01%. The benches take xtrtol = 20 and keep the 5 ns
maximum step. Each of the six step-count runs then took 87 to 143 CPU s in
all, the extraction of the three drawn cells included, with every count and
wake time as before (runs converter_12p-tt-xtrtol20 and the five like it):
n_error +0.443 / -0.044 / -0.101 at 12 pF and +0.476 / +0.300 / -0.354 at
24 pF, tt / slow / fast.

The benches later went back to xtrtol = 10, because with 20 two runs stopped
with a too-small time step (note 'Single stops of the co-simulated converter
benches at logic edges').
