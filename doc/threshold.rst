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
(threshold_24p, as at 24 pF). The integrator then holds, and VCR falls past the held output in
2 mV steps, one comparator decision every 62.5 ns. The trip VCR is taken halfway between the
last decision that stayed low and the first that went high, so a figure is good to 1 mV.
A positive error means that the ramp trips late and can need one step more.

The switch gates are driven at VDDA level from the bench through 100 ohm with 2 ns edges, and
the op-amp and the preamplifier take 10 uA from bench sources, so the run costs about 17 CPU
seconds a sample. The integrator holds with ck1 and hx high, so that no plate floats through the
decisions. With C1's plates floating there, 5 of 16 mismatch samples stopped with a time step too
small at a comparator decision, and with reltol 1e-3 instead of 1e-4, 3 of 16.

Results
-------

Thirty fixed-seed mismatch samples at each corner, with op-amp B from its extracted layout and
the other blocks from their schematics. threshold_12p is the project's row threshold_error in the
sign-off run (run sorvane, limit 35 mV either way), and threshold_24p is run by
``make threshold-24p``.

.. list-table::
   :header-rows: 1

   * - testbench
     - tt
     - slow
     - fast
     - runs
   * - threshold_12p, error (mV)
     - -15.0 to -3.0
     - -11.0 to +1.0
     - -17.0 to -5.0
     - sorvane
   * - threshold_24p, error (mV)
     - -11.0 to -3.0
     - -7.0 to +1.0
     - -13.0 to -5.0
     - threshold_24p-tt, -slow, -fast

The error is mostly systematic. At tt without mismatch, on the schematic (run
threshold_12p-tt-nominal, error -9.0 mV), the integrator's held output lies 10.0 mV above the ideal level after four transfers:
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
     - 15.0
     - 55.3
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
     - 7.0
     - 140.1
   * - fast
     - 12 pF
     - 161.2
     - 80.6
     - 17.0
     - 63.6
   * - fast
     - 24 pF
     - 369.3
     - 184.7
     - 13.0
     - 171.7

The CVC's own errors stand against the same margin. Its offset limit of 6 mV becomes 17 mV at
the ramp after four transfers and its slope limit of 2% becomes 10 mV, so the smallest margin,
50.8 mV at slow and 12 pF, still keeps 24 mV.
