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
development run outside the project's run folders, like every run in this
note that is not named) read the reset's half step and first transfer as
217.1 mV against 1.5 steps of 210.9 mV, and every later transfer as
141.8 mV. The ramp crossed VCR by 0.9 mV at the third decision.

Two switches of the integrator put charge on C2 (copies of the same deck with
one switch changed at a time):

- MS7, which closes op-amp B in unity gain during reset, injects its channel
  charge onto XB when reset ends, once a ramp. Its NMOS (16u) outweighed its
  PMOS (8u): widening the PMOS to 16u and 32u took 1.6 and 5.1 mV off the
  first transfer.
- MS4, the transmission gate from C1's right plates to the summing node XB,
  closes and opens every ck2. Doubling its 6u PMOS made each step 1.1 mV
  longer, and taking the PMOS out made it 1.0 mV shorter.

Which of the changes since commit 0e726c9 added the last millivolt was not
isolated. Over three transfers MS7's charge was the larger part, and the
thin margin at this capacitance showed it.

Attempts
--------

1. MS4 as NMOS alone and MS7's PMOS at 32u (four fingers). At 12 pF and tt
   the half step and first transfer came to 210.9 mV, 1.50 steps, and each
   later step to 140.8 mV, 7.4 mV below VCR at the third decision; at 24 pF
   and tt the ramp stood 8.0 mV below VCR after its first transfer (7.9 mV
   for exact steps). Every count at 12 and 24 pF met the rule, and the CI
   run of commit d82c433 passed both configurations. C1's switch charge,
   referred to Cx by bench model, went from +87.7, +36.7 and +122.2 fF at tt,
   slow and fast to +19.4, -29.4 and +40.2 fF: centred on zero, but negative
   at slow, where it adds to the CVC's offset (-44.0 fF). The whole converter
   at 4 pF counted 55, 55 at slow against a ratio of 50.19, five above the
   rule, and 21, 21 at fast against 22.23 (runs converter_4p-slow and
   converter_4p-fast, circuit of commit d82c433, with the co-simulated
   benches at xtrtol = 20; at 10 it counted 53 and 21, note 'Single stops of
   the co-simulated converter benches at logic edges'). At tt that run stopped with
   a too-small time step 33.75 us in, during the second ramp, and again with
   PD released 10 ns later (runs converter_4p-tt and converter_4p-tt-pd310).
2. MS7's PMOS at 32u alone, with MS4 as it was. At 12 pF and tt the half
   step and first transfer came to 212.0 mV, 1.49 steps, with the later steps
   at 141.8 mV as before, 4.3 mV below VCR at the third decision: N = 4. At
   24 pF and tt the ramp stood 6.9 mV below VCR after its first transfer:
   N = 2. At slow and fast the counts at 12 and 24 pF met the rule with 53 mV
   or more to spare (copies of the six converter decks of run sorvane). But
   the whole converter at 4 pF counted 30, 50 and 20 at tt, slow and fast
   against rules of 32, 50 and 22 (runs converter_4p-tt, -slow and -fast,
   circuit of commit c4debc3, xtrtol = 20), and the model's sweep on that circuit left
   the rule at nine points of the 63, three of them at tt (4, 5 and 6 pF),
   against five, none at tt, for attempt 1. Set aside for attempt 3.
3. Attempt 1 again, judged the better of the two at first: at 4 pF its worst
   corner read 9.6% high (slow) against 10.0% low (fast) for attempt 2, it
   kept tt on the rule from 4 to 24 pF in the model, and it left twice the
   margin at 12 and 24 pF and tt. The whole converter at 4 pF and tt counted
   32, 32 against a ratio of 32.04 (run converter_4p-tt-gap2.2136, commit
   8d0b6b7, xtrtol = 20, with the sensor's gap 0.0045% wider, since at 4 pF
   itself the run had stopped). But the crossing run of the operating ranges
   then stopped with a too-small time step in converter_12p at the fast
   process and -40 C (run crossings, commit a4aa642), and, with the
   co-simulated benches at xtrtol = 10, at the slow process and 125 C, 2.25 us
   in (run crossings, commit 6e7dc43). A copy of the second, cut at 2.4 us,
   ran through with MS4's PMOS in place. At xtrtol = 10 attempt 1 counted 31,
   53 and 21 at 4 pF (runs converter_4p-tt-xtrtol10, -slow-xtrtol10 and
   -fast-xtrtol10, commit 6e7dc43), 3.2% low, 5.6% high and 5.5% low, and
   attempt 2 30, 48 and 20 (runs converter_4p-tt, -slow and -fast, commit
   613cd8d), 6.3%, 4.4% and 10.0% low: the low end of attempt 1 is the
   better one. Not kept, because its crossing record stopped.
4. Attempt 2 again: every row of the crossing run met at all five crossings
   (run crossings, commit 613cd8d). Kept, with the weaker low end, which
   stays the open point of design review R11.

Fix
---

MS7's PMOS is 32u in four fingers, which cancels the NMOS's charge on XB at
the end of reset at tt, and MS4 keeps its PMOS. The low end of the repaired
circuit at each corner, at the benches' xtrtol = 10, is in the note on the
model. The sign-off figures are those of the final CI run, in the
datasheet.
