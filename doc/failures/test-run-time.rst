CPU time of the test run
========================

Failure
-------

``make test``, which runs both sign-off configurations whole, took 241 and
222 CPU minutes in the CI runs of commits 50bb6b9 and 5121732, against the
guidance of 200 CPU minutes. At 200 a CI machine with two cores still ends
within its 120 minutes.

Cause
-----

Nearly all of it is simulation in the sign-off run of the converter. From the
wall times of run sorvane, with eight single-thread runs on the eight cores:

======================================  =====  ===========
bench                                   runs   CPU minutes
======================================  =====  ===========
converter_gates                         6      139 to 167
cvc_offset                              90     33 to 37
threshold_12p                           90     23
powerdown                               3      21
converter_12p and converter_24p         6      16
everything else, both configurations           under 10
======================================  =====  ===========

converter_gates runs twice at the typical corner, because the supply_current
row's point (3.3 V, 27 C, 1.2 V) is the typical corner itself. A cvc_offset
sample took 21.7 CPU s, about 60% of it in the first 1.2 us, where the supplies
ramp and the bias starts while the phases already switch. Every phase edge
costs 35 to 63 time steps below 10 ps as the level shifters turn over, and
device evaluation is 85% of the time.

Attempts
--------

1. cvc_offset from an operating point at full supply with every phase low,
   sampled at the second ck1 (run cvc_offset-tt-op-start): 12 of 30 samples
   failed their operating point, and two of the others read -778 and -15 mV,
   because the summing node and the integrator float with every switch open.
2. The same from the safe state, ck2, ck2a and rst high at the start (runs
   cvc_offset-tt-safe-start, and -rshunt with rshunt = 1e12): 17 samples gave
   the offsets of the ramped start, but 13 of 30 failed their operating point
   both times. On sample 4, where gmin and source stepping fail, they
   converge at once with op-amp B and the comparator taken out, so B in unity
   gain is where the operating point fails; itl1 = 1000, gmin = 1e-10 and
   reltol = 1e-4 did not help.
3. Tolerances of the cvc path, on one sample at tt: trtol = 10 took 19.8 CPU
   s, chgtol = 1e-16 19.7 s and itl4 = 30 or 100 the same 13260 Newton
   iterations, against 20.6 s. No gain.
4. Supplies ramped from zero as before, with ck2, ck2a and rst held in the
   safe state until the phases start at 1.2 us, so nothing switches while the
   bias starts, and the sampled ck1 at 1.7 us still follows one whole cycle.
   30 samples at tt took 440 against 650 CPU s, with every offset within
   2.1 uV of the bench before (runs cvc_offset-tt-held-start and
   cvc_offset-tt-base). Kept.
5. converter_gates, on its deck at the slow process, 3.3 V and 27 C cut to
   1.9 us, outside the project's run folders: trtol = 20 and 40 stopped at
   0.30 and 0.04 us (runs converter_gates-cut-trtol20 and -trtol40). Raised
   only once the supplies are up and PD is released, at 0.7 us, trtol = 20
   stopped at 1.06 us on CLK, trtol = 40 at 0.72 us on VR1 and chgtol =
   1e-16 at 1.38 us on the clock driver's node (runs -trtol20-late,
   -trtol40-late, -chgtol16-late). The bench keeps trtol = 10 and chgtol =
   1e-17.
6. xtrtol = 20 on the co-simulated converter benches, a third less CPU time
   with the same figures (failure note 'Run time of the co-simulated
   converter benches'). Kept.
7. powerdown with trtol = 10 in place of 7: 313 against 353 CPU s at fast, for
   0.7315 against 0.7316 uA (runs powerdown-fast-trtol10 and
   powerdown-fast-base). Kept.
8. A shorter power-down record, with the current window nearer the header's
   turn-off: not taken. The current still falls after the rail has settled,
   at slow 0.106, 0.075, 0.068 and 0.064 uA in windows from 1.5, 2.0, 2.5 and
   2.8 us (run sorvane), so an earlier window would fail the measurement's own
   settling check.

9. converter_gates with 2 fF to ground on every node in place of 1 fF: 385
   against 430 CPU s on the cut deck of attempt 5 (runs
   converter_gates-cut-cshunt2f and -cut-trtol10), but the whole bench then
   stopped at 0.30 us on the clock driver's node at the fast process with
   3.3 V and 27 C (run converter_gates-cshunt2f). Not taken.
10. threshold_12p with VCR searched by successive approximation, seven
    decisions 125 ns apart and two checks 2 mV outside the last bracket, in
    place of a 2 mV ramp through 36 decisions 62.5 ns apart. Each decision
    costs about 130 time steps at reltol = 1e-4, and the ramp's decisions were
    70% of a run. 30 samples took 235 to 242 CPU s at each corner (runs
    threshold_12p-tt-search, -slow-search and -fast-search), against about
    460 s of wall time with the ramp (run sorvane), and every sample at tt
    lies within 1.1 mV of its figure from the 2 mV ramp (note 'Trip threshold
    of the ramp'). Kept.

11. converter_gates with chgtol = 1e-16 from the start, on the cut deck of
    attempt 5, with five arrangements of the bench's input drivers: as they
    are, two sg13g2_buf_1 in a chain on CLK alone and on CLK, RST_N and PD,
    sg13g2_buf_4 on CLK, and 1 kohm before the CLK buffer (runs
    converter_gates-cut-chgtol16, -chain, -chain3, -buf4 and -r1k). Each
    stopped, at 0.30 to 0.81 us, on VR1, a clock net or the driver's node, so
    the charge tolerance sets the stops and the driver does not. From 0.7 us
    on, chgtol = 1e-16 had run at about 93 CPU s a simulated microsecond
    against 226, two and a half times as fast.

Fix
---

The benches keep attempts 4, 6, 7 and 10. From the runs named there, they save
about 30 CPU minutes against the CI run of 5121732, an estimate that adds the
savings of single runs. converter_gates, about 140 CPU minutes, is left as it
was.

The CI run of commit 0e726c9 (``bash .ci/run`` on a fresh clone with an empty
HOME) still took 223 CPU minutes, in 36.7 minutes on 8 cores. With eight runs
on the eight cores a run's time moves from one CI run to the next by more than
the changes saved (powerdown took 410 to 446 s against 372 to 400 s in the CI
run of 5121732, with a ninth less work). The failure is therefore not mended:
``make test`` stays over the guidance of 200 CPU minutes. converter_gates,
whose six runs took 139 minutes of wall time in that CI run, is where a remedy
has to come from.

The held start also moves the slow corner's offsets nearer their settled
values. Three slow samples run for six cycles with the old start (run
cvc_offset-slow-six-cycles, outside the project's run folders) settle at
-0.945, -0.917 and -0.915 mV by the fifth ck1. The old bench read them at
the fourth ck1 as -1.053, -0.948 and -0.932 mV, and the held start reads
-0.962, -0.919 and -0.916 mV (run cvc_offset-slow-held-start).

Later runs
----------

The wall time came to be held as well: ``make test`` within 30 minutes on 8
cores. The CI run of commit 75c6eac took 32.4 minutes and 119 CPU minutes for
the converter's sign-off run alone; the drawn core's was not reached, because
the converter's failed. From the file times of its run folders: 112 s of build
before the first simulation, then runs in the order of the rows, so that
converter_gates started 341 s into the converter's run, behind cvc_offset,
the step-count benches and powerdown, and its slow run took 1545 s.

12. Ten decks ran ngspice with its OpenMP default of two threads, since only
    the others set num_threads = 1 (a copy of converter_12p at tt took 51 s of
    wall time and 99 s of CPU with two threads, 66 s and 65 s with one). Every
    deck now sets one thread. Kept.
13. The layout scripts made each PCell in a KLayout of its own, about 2 s
    each for 40 PCells on a first build: 78 s for the three cells. They now
    run at once, each with one KLayout that makes all its PCells over its
    standard input, in a temporary folder of its own (the kit's PCell library
    writes its preprocessed modules to fixed names there, and two KLayouts at
    once had failed on one of them). A first build takes 3 s, with the same
    polygons in every cell. Kept.
14. The drawn core's sign-off run goes beside the converter's at nice 10, on
    the cores that converter_gates leaves idle. Kept.
15. powerdown went back to trtol = 7 (benches/powerdown.sp says why), at 298
    to 322 s a run.

The CI run of commit a4aa642 then passed in 24.9 minutes on 8 cores and took
112 CPU minutes: build 27 s, converter_gates started at 241 to 255 s and took
918 to 1202 s, the converter's spec check 1422 s and its faults 46 s, and the
drawn core's run ended before the converter's. The CI run of commit d82c433,
with attempts 12, 14 and 15 and the cells drawn at once but with a KLayout a
PCell, had taken 30.3 minutes and 127 CPU minutes while record runs outside CI
shared the machine.

16. The co-simulated benches went from xtrtol = 20 to 10, because with 20 two
    record runs stopped (note 'Single stops of the co-simulated converter
    benches at logic edges'): converter_12p and converter_24p took 90 to 143 s
    a run in place of 68 to 106 s.

The CI run of commit 613cd8d, the final circuit, passed in 29.4 minutes and
128 CPU minutes while three converter_4p record runs shared the machine at
the lowest priority; its converter_gates runs took 1096 to 1428 s against 918
to 1202 s in the run of a4aa642. With these changes ``make test`` is within
both limits, and the failure is mended.
