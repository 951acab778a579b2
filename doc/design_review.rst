Design review
=============

The architecture was reviewed before design work by reviewers who had only the
specification, its locked limits and the architecture. A second reading of the
architecture and the specification added cases S1 and S2. The first cut was then
run and read, and the change that followed it (the control logic behind a
header, the RTL co-simulated in the step-count testbenches) was reviewed once
more, which added R1 to R7, and a review of the corners and the drawn core added
R8 to R16. The table keeps each finding that held, the fix taken
and what covers it now. A covering row that is not yet met, or a part not yet
built, is named as such and stands in the pending list.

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
     - The first cut gated CLK under a sleep latch inside the logic, which left
       2.67 uA of lv-cell leakage at fast and 125 C. The logic now sits behind
       an sg13_hv PMOS header on a switched rail, and CLK reaches it through an
       always-on clock gate that the power-down latch closes (R2, R3).
     - powerdown_current row at 125 C with CLK running, at every corner.
   * - DR3
     - major
     - With C1/C2 = 1/2 the step-count margin at fast and 12 pF is 16.7 mV,
       below the errors of about 20 mV at 3 sigma, so a fifth step is needed.
     - C1:C2 = 5:8 (now 10:16 units of 0.25 pF), with op-amp B's offset
       budgeted at 3 mV at 3 sigma; see also S1.
     - steps_12p and steps_24p rows at every corner; the project's row
       threshold_error (threshold_12p, 30 mismatch samples at each corner) and
       its margins in the note on the trip threshold; the mismatch run of
       converter_12p at fast (make converter-mismatch-fast), recorded in the
       note on the co-simulated logic.
   * - DR4
     - major
     - During the wake wait the unbiased preamp and a stale SR latch can
       trip at once, and FOUT toggles on a wrong decision.
     - The SR latch is cleared while the bias is off, and trip capture and FOUT
       stay masked until int_rst is released and one fresh comparison is made.
     - wake, steps_12p and steps_24p rows; the logic bench's wake case, in
       which the model's comparator trips on every decision of the wait.
   * - DR5
     - major
     - A bias stuck at zero settles and reads as started, a start-up branch
       that never turns off passes 20% high, and an average from PD release
       hides the converting current.
     - start_us counts as never when the settled current is over 25% off the
       design value or the start-up branch still conducts; idd_ma is averaged
       over whole cycles between the first and second trips.
     - startup row at every corner, with the planted fault startup_open;
       supply_current row on converter_gates.
   * - DR6
     - minor
     - The model had no term for op-amp B's offset or C1's switch charge.
     - The model takes them from block runs at the same corner.
     - model_step_8p, model_step_16p and model_step_24p, met at tt and slow;
       model_step_24p is open at fast (see the real-number model's reference).
   * - DR7
     - minor
     - Level-shifter pull-downs have about 0.25 V of overdrive at slow, -40 C
       and 1.08 V.
     - Pull-downs 4.0 times the n/p ratio of the kit's level-up cell.
     - level_shifter testbench at slow and at the crossings
       (level_shifter_delay_crossing, at most 2.05 ns, run crossings); every
       whole-circuit row at slow.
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
       on-chip capacitors 8% high (make converter-caps-high), recorded in the
       note on the co-simulated logic.
   * - S2
     - major
     - The specification wants the CVC and op-amp rows met on the extracted
       layout, but the single configuration of kind models judges schematics,
       so wiring capacitance in the drawn array could move the slope unseen.
     - A second configuration of kind analog for the drawn CVC core (opamp,
       cvc_switch, cvc_caps), with DRC, LVS and its rows on the extracted
       netlists; the whole-converter configuration simulates the same
       extracted cells.
     - signoff/cvc_core.toml in the sign-off run, with the planted fault
       cr_in_cf_layout; cvc_offset, cvc_slope, stability and the whole-converter
       rows of signoff/sorvane.toml on the extracted core.
   * - R1
     - blocking
     - With the logic as 990 lv transistors a whole-converter run took 30 to 46
       CPU minutes, and its operating point failed at slow, with two elements
       reordered, and with a reference through a higher source impedance.
     - The step-count testbenches co-simulate the RTL in Icarus with kit cells
       at its boundary, and every whole-circuit testbench starts from unpowered
       supplies with RST_N low and PD high, with no node set.
     - steps_12p and steps_24p rows at every corner; make
       converter-robustness (two elements reordered, references through
       1 kohm), recorded in the note on the co-simulated logic; the run time
       of each bench in the failure notes 'Run time of the co-simulated
       converter benches' and 'CPU time of the test run'.
   * - R2
     - blocking
     - Clamps on the level-shifter input nets share each net with an output of
       the unpowered logic, and held high they fed the switched rail back up
       to 0.87 V, with 138 uA from VDDD at fast.
     - Always-on isolation gates (OR where the safe level is high, AND where it
       is low) stand between the logic and every shifter and FOUT, and each has
       a second input from the always-on side that cuts its stack while the
       rail is down.
     - powerdown_current at every corner at 125 C, met (0.191, 0.064 and
       0.732 uA at tt, slow and fast, run sorvane).
   * - R3
     - blocking
     - A header enabled by the controller turns off, the logic collapses, the
       header turns on again, and the logic cycles for as long as PD is high.
     - An always-on power-down latch, set by the controller's acknowledgement
       while PD is high and cleared by PD low as a level, drives the header and
       the isolation. The isolation is released only once the logic reports
       its reset done.
     - powerdown_current; the PD assertion in mid-ramp (make pd-midramp),
       recorded in the note on the power-down domains; the logic bench's
       power-down case from each of the eight slots.
   * - R4
     - major
     - With the RTL in Icarus the rail's turn-on, the power-on reset and the
       isolation release are never simulated on transistors, so the wake row
       would pass on a model of them.
     - The supply_current row and the project's row gates_count read
       converter_gates, with the logic as transistors from power-down through
       wake and two ramps at 24 pF. The wake row reads the co-simulated
       converter_24p, which gave the transistor logic's wake figure to 1 ns at
       tt, slow and fast (4.990, 4.994 and 4.488 us), as R15 amends.
     - supply_current and gates_count at the supply point of every process
       corner, after every node of the bench was given 1 fF to ground
       (failure note 'Time-step stops at the logic's inputs at slow'); wake
       at every corner.
   * - R5
     - minor
     - The always-on domain was estimated at 0.40 uA at fast and 125 C, over
       its 0.3 uA line.
     - VDDD line of 0.45 uA; the header driver, the power-on reset delay and
       the FOUT driver were chosen for leakage (see the note on the power-down
       domains).
     - powerdown_current, which prints VDDA and VDDD apart.
   * - R6
     - major
     - measure/startup.py compared the settled bias current with a design
       value keyed to the corner's name, so it read never at ss and 125 C and
       at ff and -40 C while the bias ran at 12.1 and 9.0 uA.
     - The bias_start testbench solves the beta-multiplier equation on
       replicas of its devices at the simulated process, supply and
       temperature, and the measurement judges against that.
     - startup row; startup_crossing at slow_hot (1.23 us) and fast_cold
       (1.22 us), run crossings.
   * - R7
     - major
     - The op-amp's unity-gain frequency was 18.3 MHz at ss and 125 C, 7% over
       the 17 MHz limit before any wiring.
     - Tail 70 uA and each half of the input pair 280/2 um (see the note on
       the op-amp's bandwidth with the slow process hot).
     - opamp_ugbw_crossing (at least 20 MHz, 22.4 MHz at slow_hot, run
       crossings of commit 613cd8d, with the drawn core from its extraction);
       opamp_ugbw on the extracted op-amp in signoff/cvc_core.toml.
   * - R8
     - blocking
     - With VDDA and the references up and VDDD at 0 V, both nodes of every
       level shifter's latch rise, OUT and OUT_B are both low, every
       transmission gate's PMOS conducts and VR2 drives VR1, and the bias
       power-down input is undefined.
     - A VDDD detector on VDDA holds every shifter at its phase's safe level
       while VDDD is absent, with no static current (failure note 'Level
       shifters with VDDD absent').
     - the project's rows vddd_absent_vdda, vddd_absent_vr1, vddd_absent_vr2
       and vddd_absent_vcr at every corner at 125 C, met (VDDA 0.090, 0.039
       and 0.264 uA at tt, slow and fast, run sorvane of the CI run of commit
       613cd8d), recorded in the note on the power-down domains.
   * - R9
     - major
     - In power-down the op-amps' outputs are off, so VC, VO, the summing nodes
       and C1's plates float, and no testbench woke from nodes that drifted
       to a rail.
     - None needed: the eight-cycle wake wait holds int_rst, and the op-amps
       settle the nodes to VR1 before the first ramp. The nodes are left
       untied in power-down.
     - converter_24p_nodes_low and converter_24p_nodes_high at tt (records,
       outside CI), with the six nodes held at ground or at VDDA until 20 ns
       before PD release: wake 4.990 us and N = 2, 2 in both, as in
       converter_24p; recorded in the note on the power-down domains.
   * - R10
     - major
     - The step-count rows allow plus or minus one, so a lost step passes: at
       24 pF N = 1 against a ratio of 1.524 gives -0.524.
     - The converter testbenches also print rule_error, the count less the
       design rule's integer ceil(N_ratio - 0.5), and the sweep prints the
       same for the model. The row then caught a lost step at 12 pF and tt,
       and the PMOS of the integrator's reset switch MS7 was widened so that
       its charge at the end of reset cancels (failure note 'Lost step at
       12 pF and tt').
     - project rows steps_12p_rule and steps_24p_rule (0 is met) at every
       corner; the rule column of the model sweep.
   * - R11
     - major
     - At 4 pF and tt the count is 31 where the rule gives 32, so the
       effective step is larger than the ratio's, and the threshold runs trip
       early.
     - No circuit change. The model's block runs split the error into the
       integrator's per-step part (op-amp B's offset, C1's switch charge, gain
       error) and the comparator's part, each referred to Cx in fF.
     - model bench at every corner (step_offset_ff, comparator_offset_ff);
       converter_4p at tt, slow and fast (records, outside CI, on the circuit
       after the repair of the failure note 'Lost step at 12 pF and tt': N =
       30, 48 and 20 against rules of 32, 50 and 22; before it 31, 52 and 21);
       both in the note on the model and in the datasheet.
   * - R12
     - minor
     - At reset entry ck2 rose through the OR isolation one inverter before
       ck1 fell through the AND isolation, so the shifter outputs overlapped
       for a moment.
     - The OR isolation takes its enable through an RC of about 5 ns, so ck1
       is off before ck2 is on.
     - make rst-midramp at tt (overlap 0.018 V, gap 4.89 ns, and 4.10 ns at
       fast), recorded in the note on the power-down domains.
   * - R13
     - minor
     - cmp_clk rose as ck2 fell, while the threshold testbench compared at
       least 100 ns later.
     - cmp_clk rises on the falling CLK edge inside slot 7, half a slot after
       the transfer switches open, and the threshold and comparator
       testbenches clock the comparator at that time.
     - threshold_error at every corner over mismatch; comparator testbench;
       the logic bench's phase checks.
   * - R14
     - minor
     - Op-amp B's reset switch injects 4 to 7 pC, and at fast its floating
       plate may pass VDDA. The comment on the second Miller capacitor named
       the wrong phase.
     - The comment is corrected (the switch is closed while RST is high: ck2
       for op-amp A, the reset ck1 after a trip for op-amp B). The run shows
       no junction forward-biased by 0.3 V within the converter's range, with
       13 mV to spare at 21 pF; the plate passes VDDA by 0.38 V only in a
       transfer above VCR that the converter never makes, which the model
       testbench avoids by starting its judged transfer below VCR.
     - opamp_reset_kick at fast (make opamp-reset-kick, record outside CI),
       in the failure note 'Reset kick on the second Miller plates'.
   * - R15
     - major
     - Record configurations sat in signoff/ unrun by CI, make crossings
       passed on a failed run, the README's make failed on a fresh machine,
       the kit came from a machine path, and the test run took 224 CPU
       minutes.
     - Record configurations are in records/, make crossings fails with its
       run, the README's first command installs the Python packages from
       requirements.txt, the Makefile and scripts stop with an error when
       PDK_ROOT is unset, .ci/run checks every program it calls, klayout and
       openroad included, and converter_gates runs only at the supply point.
     - .ci/run on a fresh clone with an empty HOME; the CPU time of that run
       in the README.
   * - R16
     - minor
     - Wire loads were missing on IBA, IBB, IBC, PDA, PDA_B, CMP and CMP_B,
       and the crossing runs simulated the drawn cells as schematics.
     - Estimated loads on every top net between blocks (bias lines, enables,
       references, the far plates between the drawn cells and the isolation
       outputs), and the crossings configuration takes the drawn core from
       its extraction.
     - every whole-converter row (converter_24p at tt unchanged with the
       loads: N = 2, 2, wake 4.990 us, run converter_24p-tt-wireloads); make
       crossings (record, outside CI).
