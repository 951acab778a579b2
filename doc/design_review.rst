Design review
=============

The architecture was reviewed before design work by reviewers who had only the
specification, its locked limits and the architecture. A second reading of the
architecture and the specification added cases S1 and S2. The table keeps each
finding that held, the fix taken and what covers it now. A covering row that is
not yet met, or a part not yet built, is named as such and stands in the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR1
     - blocking
     - In ck2 op-amp A closes through M5 onto the summing node, which carries
       52 pF (54 pF at slow). Sized for the ck1 load alone, the reset loop had
       22 to 36 degrees of phase margin.
     - gm2 of at least 6 mS, M5 at most 100 ohm (93 ohm at slow), and a second
       Miller capacitor of 2.5 Cc switched in while ck2 or int_rst is high.
     - stability row (A in ck2 at 24 pF with its real M5, B in reset), met at
       every corner; cvc_slope row, met at every corner.
   * - DR2
     - blocking
     - Power-down with CLK running clocks every flip-flop, about 0.4 uA each,
       against a 1 uA limit.
     - CLK is gated at the input under a sleep latch that the controller sets
       once the safe state is applied and PD falling clears.
     - powerdown_current row at 125 C with CLK running: met at tt and slow,
       missed at fast (2.95 uA, 2.67 uA of it logic leakage on VDDD), so the
       plan's fallback, the logic behind an sg13_hv PMOS header with clamps
       that hold the safe state, is open and in the pending list.
   * - DR3
     - major
     - With C1/C2 = 1/2 the step-count margin at fast and 12 pF is 16.7 mV,
       below the errors of about 20 mV at 3 sigma, so a fifth step is needed.
     - C1:C2 = 5:8 (now 10:16 units of 0.25 pF), with op-amp B's offset
       budgeted at 3 mV at 3 sigma; see also S1.
     - steps_12p and steps_24p rows; a mismatch run of converter_12p at fast
       outside CI is not yet made.
   * - DR4
     - major
     - During the wake wait the unbiased preamp and a stale SR latch can
       trip at once, and FOUT toggles on a wrong decision.
     - The SR latch is cleared while the bias is off, and trip capture and FOUT
       stay masked until int_rst is released and one fresh comparison is made.
     - wake, steps_12p and steps_24p rows; the logic bench's wake case when the
       logic bench is built.
   * - DR5
     - major
     - A bias stuck at zero settles and reads as started, a start-up branch
       that never turns off passes 20% high, and an average from PD release
       hides the converting current.
     - start_us counts as never when the settled current is over 25% off the
       design value of its corner or the start-up branch still conducts;
       idd_ma is averaged between the first and second trips.
     - startup row, met at every corner; supply_current row.
   * - DR6
     - minor
     - The model had no term for op-amp B's offset or C1's switch charge.
     - The model takes them from block runs at the same corner.
     - model rows, with the model not yet built.
   * - DR7
     - minor
     - Level-shifter pull-downs have about 0.25 V of overdrive at slow, -40 C
       and 1.08 V.
     - Pull-downs 4.0 times the n/p ratio of the kit's level-up cell.
     - level_shifter testbench at slow (delay 1.77 ns, run dev-blocks); every
       whole-circuit row at slow, open while the whole-converter bench's
       operating point fails at slow.
   * - S1
     - major
     - With N = ceil(N_ratio) the error N - N_ratio lies anywhere from 0 to 1,
       so a part whose capacitors sit between the judged corners (12 pF,
       capacitors 8% high, N_ratio 3.945, four steps reaching 507 mV) needs a
       fifth step for an error of 7 mV and misses the limit by 0.055.
     - A half-size branch C1H samples VC in the reset cycle and is dumped with
       C1, so every ramp starts with 1.5 steps, N = ceil(N_ratio - 0.5) and
       N - N_ratio lies within plus or minus 0.5 before errors. In the case
       above four steps then reach 570 mV and three reach 443 mV.
     - steps_12p and steps_24p rows at the corners; the 12 pF run with the
       capacitors 8% high is pending.
   * - S2
     - major
     - The specification wants the CVC and op-amp rows met on the extracted
       layout, but the single configuration of kind models judges schematics,
       so wiring capacitance in the drawn array could move the slope unseen.
     - A second configuration of kind analog for the drawn CVC core (opamp,
       cvc_switch, cvc_caps), holding the five CVC and op-amp rows on the
       extracted netlist with DRC and LVS.
     - Not built yet: the layout and that configuration stand in the pending
       list.
