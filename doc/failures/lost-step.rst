Lost step at 12 pF and tt
=========================

Failure
-------

In the sign-off run of commit 75c6eac (run sorvane, the CI run on a fresh
clone) converter_12p at tt counted N = 3, 3 against a capacitor ratio of
3.557, where the design rule's integer ceil(N_ratio - 0.5) is 4: row
steps_12p_rule read -1. The function row steps_12p still held (-0.557).
The same bench had counted 4, 4 on the circuit of commit 0e726c9.

Cause
-----

At 12 pF and tt the ratio lies only 0.057 of a step above the half step at
which the count changes, so the ramp after the reset's half step and three
transfers, 3.5 steps of 140.6 mV, stays 8.0 mV below VCR when every step is
exact. A copy of the run's deck that saved VO at each comparator clock (a
development run outside the project's run folders, like every run named in
this section) read the reset's
half step and first transfer as 217.1 mV against 1.5 steps of 210.9 mV, and
every later transfer as 141.8 mV. The ramp crossed VCR by 0.9 mV at the third
decision.

Two switches of the integrator put charge on C2 (copies of the same deck with
one switch changed at a time):

- MS4, the transmission gate from C1's right plates to the summing node XB,
  closes and opens every ck2. Doubling its 6u PMOS made each step 1.1 mV
  longer, and taking the PMOS out made it 1.0 mV shorter, 140.8 mV. Both ends
  of MS4 sit at VR1 = 1.6 V, and the ck2 kick pulls C1R below VR1, where the
  NMOS conducts better, so the PMOS carried charge and no signal.
- MS7, which closes op-amp B in unity gain during reset, injects its channel
  charge onto XB when reset ends. Its NMOS (16u) outweighed its PMOS (8u):
  widening the PMOS to 16u and 32u took 1.6 and 5.1 mV off the first
  transfer.

Which of the changes since commit 0e726c9 added the last millivolt was not
isolated. The imbalance of the two switches was the cause, and the thin
margin at this capacitance showed it.

Fix
---

MS4 is NMOS alone, and MS7's PMOS is 32u (four fingers), which cancels the
NMOS's charge at tt. With both, the same deck read 210.9 mV for the half step
and first transfer, 1.50 steps, and 140.8 mV for each later step, and counted
4, 4 with the ramp 7.4 mV below VCR at the third decision. The same change
gave 4, 4 at slow and 3, 3 at fast at 12 pF, and 2, 2, 2, 2 and 1, 1 at
24 pF (tt, slow, fast), the rule's integer everywhere; at 24 pF and tt the
ramp stood 8.0 mV below VCR after its first transfer, against 7.9 mV for exact
steps (copies of the six converter decks of the run, outside the project's
run folders). Through signoff, run converter_12p-tt-ms4n (the working tree on
commit 75c6eac) counted 4, 4, with steps_12p_rule 0 and n_error +0.443, and
run model-fast-ms4n put C1's switch charge at 40.2 fF referred to Cx, against
122.2 fF before, with model_step_24p at +1.03%. The sign-off figures of the
repaired circuit are those of the final CI run, in the datasheet.
