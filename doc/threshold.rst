Trip threshold of the ramp
==========================

The step count N is the number of integrator steps that the ramp needs to pass the comparator
threshold. Every error between the CVC output and the comparator decision moves the level at
which the ramp trips: op-amp B's offset and C1's switch charge enter every step, the
integrator's gain error scales each step, and the comparator's offset moves the threshold
itself. The threshold testbenches (``benches/threshold.inc``) measure their sum as one figure,
the ideal ramp level at which the comparator trips less VCR.

Testbench
---------

An integrator with op-amp B and a comparator takes the steps of a ramp from a VC held by a bench
source, with C1H in the first transfer as after a trip. VC is chosen so that the capacitor ratio
puts the ideal ramp exactly at 2.1 V after four transfers (threshold_12p, as at 12 pF) or two
(threshold_24p, as at 24 pF). The integrator then holds while the testbench searches VCR by
successive approximation over 2.064 to 2.136 V, with one comparator decision every 125 ns. Seven
decisions halve the bracket down to 0.56 mV, and two more, 2 mV above and below the last bracket,
fail the run if an earlier decision was wrong by more than that. The trip VCR is taken halfway
between the highest level that tripped and the lowest that did not, so a figure is good to
0.3 mV. A threshold outside the searched range, 36 mV either way, gives no figure and fails the
row. A positive error means that the ramp trips late and can need one step more.

The switch gates are driven at VDDA level from the bench through 100 ohm with 2 ns edges, and
the op-amp and the preamplifier take 10 uA from bench sources, so the run costs about 6 CPU
seconds a sample. An earlier version let VCR fall in 2 mV steps through 36 decisions 62.5 ns apart,
at about 15 CPU seconds a sample, each decision costing about 130 time steps (failure note 'CPU
time of the test run'). The integrator holds with ck1 and hx high, so that no plate floats through the
decisions. With C1's plates floating there, 5 of 16 mismatch samples stopped with a time step too
small at a comparator decision, and with reltol 1e-3 instead of 1e-4, 3 of 16.

Results
-------

Thirty fixed-seed mismatch samples at each corner, with op-amp B from its extracted layout and
the other blocks from their schematics. threshold_12p is the project's row threshold_error (limit
35 mV either way), run here on its own at each corner (``signoff sim signoff/sorvane.toml
threshold_12p --corner CORNER``), and threshold_24p is run by ``make threshold-24p``.

.. list-table::
   :header-rows: 1

   * - testbench
     - tt
     - slow
     - fast
     - runs
   * - threshold_12p, error (mV)
     - -16.0 to -3.7
     - -11.0 to +0.8
     - -17.2 to -4.8
     - threshold_12p-tt-search, -slow-search, -fast-search
   * - threshold_24p, error (mV)
     - -11.0 to -3.1
     - -7.6 to +0.3
     - -13.8 to -5.9
     - threshold_24p-tt, -slow, -fast

The earlier 2 mV ramp gave the same ranges to within its resolution at 12 pF (run sorvane):
-15.0 to -3.0 mV at tt, -11.0 to +1.0 mV at slow and -17.0 to -5.0 mV at fast.

The error is mostly systematic. At tt without mismatch, on the schematic and with the earlier ramp
(run threshold_12p-tt-nominal, error -9.0 mV), the integrator's held output lies 10.0 mV above the ideal level after four transfers:
the first transfer, with C1H, comes out 5.4 mV high and each later one 1.5 mV high, from the
channel charge of C1's switches. It makes the ramp trip early.

Step-count margin
-----------------

The first transfer carries one and a half steps, so the ideal count N = ceil(N_ratio - 0.5) lies
within half a step s of N_ratio, and a threshold error e shifts N - N_ratio by e/s. The step-count
rows (within one of N_ratio) therefore hold for any sensor value near the judged one while
|e| stays under s/2. The margin below is s/2 less the largest error of the thirty samples, with
C_F and C_R from the unit capacitor at the corner (1.000, 1.100 and 0.901 pF at tt, slow and
fast).

.. list-table::
   :header-rows: 1

   * - corner
     - Cx
     - step s (mV)
     - s/2 (mV)
     - largest error (mV)
     - margin (mV)
   * - tt
     - 12 pF
     - 140.6
     - 70.3
     - 16.0
     - 54.3
   * - tt
     - 24 pF
     - 328.0
     - 164.0
     - 11.0
     - 153.0
   * - slow
     - 12 pF
     - 123.6
     - 61.8
     - 11.0
     - 50.8
   * - slow
     - 24 pF
     - 294.2
     - 147.1
     - 7.6
     - 139.5
   * - fast
     - 12 pF
     - 161.2
     - 80.6
     - 17.2
     - 63.4
   * - fast
     - 24 pF
     - 369.3
     - 184.7
     - 13.8
     - 170.9

The CVC's own errors stand against the same margin. Its offset limit of 6 mV becomes 17 mV at
the ramp after four transfers and its slope limit of 2% becomes 10 mV, so the smallest margin,
50.8 mV at slow and 12 pF, still keeps 24 mV.
