Real-number model
=================

The model (``model/sorvane_model.sv``) is the converter written as its charge equations around the
control RTL itself. It runs in Icarus with real-valued variables, and every number in it comes from
a parameter file that the model testbench writes from block runs at one corner. The RTL
``rtl/sorvane_ctrl.sv`` is compiled in unchanged, behind a behavioural copy of the always-on power
control.

Equations
---------

In every ck1 the CVC output settles to

    VC = VR1 + slope (Cx - C_R) + offset

with slope and offset measured at the corner and C_R taken as three units at that corner. C1
samples VC when ck1 opens its switch. In a reset cycle int_rst holds the integrator output VO at
VR1, and the transfer in the following ck2 carries C1H as well:

    VO = VR1 + (15/16)(1 + g1)(VC - VR1 + e1)

Every later transfer adds one step:

    VO = VO + (10/16)(1 + g)(VC - VR1 + VosB + Q1/C1)

where g is the integrator's gain error, VosB op-amp B's offset and Q1 the channel charge that C1's
switches leave on C2 in each step (design review DR6). The comparator decides at the rising edge of
cmp_clk whether VO - VCR exceeds its offset, and TRIP follows after its delay. The SR latch holds
the decision until the next one and is cleared while bias_pd is high.

Until the bias has run for bias_start_us after bias_pd falls, every decision is the StrongARM's own
imbalance (unbiased_decision, a trip). This is the stale decision of design review DR4, which the
RTL must mask through the wake wait.

Power control
-------------

The power control follows the always-on netlist as logic. The power-down latch is set by pd_ack while
PD is high and cleared by PD low. The header brings the switched rail up 20 ns after the latch
clears and takes it down 10 ns after the latch sets, and the power-on reset holds the logic for a
further 20 ns. While the rail is down every output of the logic is unknown, so only the isolation
keeps the phases defined. The AND isolation of ck1, hx, cmp_clk and FOUT acts at once and the OR
isolation of ck2, ck2a, int_rst and bias_pd acts 5 ns later, so ck1 is off before ck2 is on. The
latch starts cleared, so a chip that powers up with PD high enters power-down through the logic.

Parameters
----------

The model testbench (bench model, ``python3 -m model.bench``) simulates the blocks from the corner's
netlist, with the drawn op-amp, CVC switches and C_R/C_F array from their extracted layout. The
switch gates are driven from bench sources at VDDA level through 100 ohm with 2 ns edges, and the
op-amps and the comparator take 10 uA from bench current sources. Figures of bench model in the CI
run of commit 613cd8d (run sorvane), with the reset switch of the integrator widened (failure note
'Lost step at 12 pF and tt'):

.. list-table::
   :header-rows: 1

   * - parameter
     - block run
     - tt
     - slow
     - fast
   * - op-amp DC gain (dB)
     - op-amp open loop at 2.0 V, AC at 1 Hz
     - 85.6
     - 85.2
     - 84.4
   * - opamp_b_offset_mv
     - op-amp B in unity gain at VR1, reset compensation in
     - +0.041
     - +0.019
     - +0.043
   * - cvc_slope_mv_per_pf
     - CVC with its integrator load at 4 and 20 pF
     - 24.93
     - 22.65
     - 27.74
   * - cvc_offset_mv
     - as above
     - -0.31
     - -1.00
     - +0.54
   * - int_gain_error_pct
     - integrator from VC held at 100 and 400 mV above VR1
     - +0.37
     - +0.09
     - +0.29
   * - c1_charge_fc
     - as above, less VosB
     - +5.48
     - +2.29
     - +7.37
   * - first_gain_error_pct, first_offset_mv
     - as above, the reset cycle's transfer
     - +0.33, -0.65
     - +0.08, -1.63
     - +0.82, -1.02
   * - comparator_offset_mv
     - VCR searched by successive approximation with the input at 2.1 V
     - -0.065
     - +0.065
     - +0.065
   * - comparator_delay_ns
     - cmp_clk at VDDA/2 to TRIP at VDDD/2, 10 mV of overdrive
     - 0.65
     - 0.92
     - 0.63
   * - c_r_pf
     - three units of a cap_cmim charged by 1 V
     - 3.001
     - 3.299
     - 2.703

The comparator's offset lies within the 0.13 mV resolution of its search at every corner. The
testbench also writes vr1, vr2 and vcr (1.6, 2.1 and 2.1 V, its own sources), c1_pf (ten units of
a quarter of the measured unit), bias_start_us (4 us, the startup row's limit) and
unbiased_decision (1). One run took 12 to 14 s of wall time at each corner in that CI run.

Model against the transistors
-----------------------------

The same testbench runs five CVC and integrator chains at Cx = 4, 8, 16, 20 and 24 pF. Each makes a
reset cycle without C1H and then one plain transfer, and the step per clock is the increase of VO
between the two slot-7 readings. The model is run at the same capacitance with VCR out of reach. Rows
model_step_8p, model_step_16p and model_step_24p hold the error within 2%. The same CI run:

.. list-table::
   :header-rows: 1

   * - Cx
     - tt transistor step (mV)
     - tt error (%)
     - slow transistor step (mV)
     - slow error (%)
     - fast transistor step (mV)
     - fast error (%)
   * - 4 pF
     - 16.80
     - +0.20
     - 9.86
     - -0.18
     - 24.75
     - +0.87
   * - 8 pF
     - 79.44
     - -0.07
     - 66.50
     - +0.01
     - 94.54
     - -0.03
   * - 16 pF
     - 204.64
     - -0.07
     - 179.88
     - -0.02
     - 234.69
     - -0.47
   * - 20 pF
     - 267.25
     - -0.08
     - 236.59
     - -0.04
     - 304.17
     - -0.34
   * - 24 pF
     - 329.95
     - -0.10
     - 293.26
     - -0.03
     - 368.95
     - +1.01

The chains leave C1H out of their reset cycle so that the plain transfer starts one step above VR1,
below VCR, as every plain transfer of the converter does. With C1H in, the plain transfer at 24 pF and
fast ran from 2.16 to 2.52 V, above VCR where the converter has already tripped, and fell 2.4% short
of the model (run model-fast, commit 25d8611). There the floating plate of op-amp B's reset Miller
capacitor, which rests at 3.16 V after the reset and follows VO, reached 3.98 V, and the junction of
its switch conducted (design review R14, and the failure note 'Reset kick on the second Miller plates').

The model's step is a straight line in Cx by construction, so the stretch row model_linearity
reads only the rounding of the step (below 1e-6 %).

Errors referred to Cx
---------------------

Every plain transfer carries VosB and Q1/C1, so over a ramp they act as a fixed sensor error of
C_F/(VR2 - VR1) times their sum. The gain error scales Cx - C_R and is given at 4 pF. The comparator's
offset moves the trip once a ramp and is given at 4 pF as well. A positive figure means that the
converter reads high. The same CI run:

.. list-table::
   :header-rows: 1

   * - error (fF)
     - tt
     - slow
     - fast
   * - op-amp B's offset
     - +1.6
     - +0.9
     - +1.5
   * - C1's switch charge
     - +87.7
     - +36.7
     - +117.9
   * - gain error at 4 pF
     - +3.7
     - +0.6
     - +3.8
   * - integrator per step, in all (step_offset_ff)
     - +93.0
     - +38.1
     - +123.2
   * - comparator at 4 pF (comparator_offset_ff)
     - +0.1
     - -0.1
     - -0.2
   * - CVC offset
     - -12.3
     - -43.9
     - +19.4

C1's switch charge is most of the integrator's part of the error of design review R11, and the
comparator's part is below 1 fF at every corner. At slow the CVC's offset outweighs the integrator's
part in the model, so its steps are smaller than the ratio's there and the model counts above the
rule; at tt and fast the integrator's part leads and the counts lie below it. Without the PMOS of the
summing-node switch (attempt 1 of the failure note 'Lost step at 12 pF and tt') the same bench put
C1's switch charge at +19.4, -29.4 and +40.2 fF (CI run of commit d82c433). The whole converter at
4 pF on transistors (bench converter_4p, outside CI, runs converter_4p-tt, converter_4p-slow and
converter_4p-fast on commit 613cd8d) and the model at 4 pF (the sweep below) count:

.. list-table::
   :header-rows: 1

   * - corner
     - N_ratio
     - rule
     - N on transistors
     - N of the model
   * - tt
     - 32.03
     - 32
     - 30, 30
     - 30
   * - slow
     - 50.19
     - 50
     - 48, 48
     - 51
   * - fast
     - 22.23
     - 22
     - 20, 20
     - 20

The model counts as the transistors at tt and fast and three steps more at slow. The count at 4 pF
is 6.3%, 4.4% and 10.0% below the ratio at tt, slow and fast. These counts hold to about two: with
the co-simulated benches at xtrtol = 20 in place of 10 the same circuit counted 30, 50 and 20 (runs
of commit c4debc3; note 'Single stops of the co-simulated converter benches at logic edges'). The block runs drive the switch gates from
bench sources with 2 ns edges rather than through the level shifters, so the charge they measure can
differ from the converter's by the difference in gate edges.

Sweep
-----

``make sweep`` runs the model testbench at tt, slow and fast, then the model from 4 to 24 pF in 1 pF
steps, and prints N (the third ramp after wake), F = 2 MHz/(2N), N_ratio from the capacitor ratio
with C_R and C_F at the corner, and N - ceil(N_ratio - 0.5) as rule (design review R10). The table
below is written by the sweep, and ``doc/plots/transfer_curve.py`` draws the curve from its
output. When it was added, on commit 25d8611, the sweep took 74 CPU seconds, the extraction of the
drawn cells included.

.. image:: transfer_curve.png

.. include:: model_sweep.rst

Logic testbench
---------------

The logic bench (``python3 -m model.logic``, row logic_bench) runs the model with the design's
parameters: the capacitor-ratio slope of 25 mV/pF, no offsets or gain errors, a 10 ns comparator
delay and a stale trip for 4 us after every wake. It starts in power-down at 12 pF and prints the
number of failed checks.

.. list-table::
   :header-rows: 1

   * - check
     - where
   * - ck1 and ck2 never both high, and unknown outputs never leave the isolation
     - always
   * - ck2 rises at least one slot after ck1 falls, and ck1 one slot after ck2 falls
     - every edge made by the logic
   * - ck2a is low and fell at least half a slot before ck2 falls
     - every ck2 fall made by the logic
   * - a captured trip toggles FOUT, raises int_rst and resets VO in the next ck1
     - every capture
   * - FOUT toggles exactly N cycles after its ramp starts, N from the model's equations
     - every FOUT edge, at 12, 4 and 24 pF (N = 4, 32, 2)
   * - PD enters the safe state at the end of slot 3, the latch opens the header, and the rail
       stays down with the outputs safe for as long as PD is high (design review R3)
     - PD asserted in each of the eight slots
   * - PD low turns the rail on, the power-on reset holds the logic 20 ns, the isolation is released
       after the logic's reset, and int_rst is held for 8 cycles
     - every wake
   * - RST_N forces the safe state, with ck1 off before ck2 on at the isolation outputs (design
       review R12)
     - RST_N asserted in each of the eight slots
   * - no stale decision toggles FOUT in the wake wait, and at least one was made (design review DR4)
     - every wake

At commit 25d8611 the bench made 1985 checks with no failure in under a CPU second. With the
planted fault slot3_gap it reports 1295 failures.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - fault
     - change
     - row
     - result
   * - cf_19_units
     - one C_F unit of the common-centroid map made a dummy, so the layout and the schematic hold 19
     - cvc_slope
     - +4.97% at tt against 2%. The model's cvc_slope_mv_per_pf moves from 24.93 to 26.24.
   * - slot3_gap
     - ck2 decoded from one counter bit, so it rises as ck1 falls
     - logic_bench
     - 1295 failures
