# Sorvane

Sorvane is a capacitance-to-frequency converter hard macro for tire-pressure
monitor chips on IHP SG13G2. A capacitive pressure sensor of 4 to 24 pF becomes
a pulse stream on FOUT whose half period is a whole number N of 2 MHz conversion
cycles: an offset- and charge-injection-insensitive capacitance-to-voltage
converter (CVC) feeds a switched-capacitor integrator, a comparator ends each
ramp, and synthesised control logic makes the phases, toggles FOUT and handles
power-down, wake and reset. The analog core runs from VDDA (3.0 to 3.6 V) on
sg13_hv transistors, cap_cmim capacitors and rppd resistors; the control logic
runs from VDDD (1.08 to 1.32 V) on the kit's sg13g2 standard cells.

## Block diagram

```
            VR2  VR1                                VCR
             |    |                                  |
 CX_DRV <--[cvc_switch]--+        +--[comparator: preamp, StrongARM, SR latch]--+
 sensor Cx  [cvc_caps]   |  VC    |                                              | TRIP
 CX_SNS ----[opamp A]----+--[int_switch, int_caps, opamp B]                      v
                                                                         [control logic] --> FOUT
 CLK, RST_N, PD ------------------------------------------------------->  rtl/sorvane_ctrl.sv
                                                                               |
     [bias: beta multiplier, start-up, PD] <-- [level_shifter x7] <-- ck1 ck2 ck2a int_rst hx cmp_clk bias_pd
```

| block | file | what it is |
|---|---|---|
| bias | `circuits/bias.spice` | beta multiplier on rppd with start-up and PD, outputs for op-amps A and B and the preamp |
| opamp | `circuits/opamp.spice` | NMOS-input two-stage Miller op-amp, a second Miller capacitor switched in during reset, used as A and B |
| cvc_switch | `circuits/cvc_switch.spice` | transmission gates of the sensor drive plate and the C_R and C_F far plates, M5 and its half-size dummy |
| cvc_caps | `circuits/cvc_caps.spice` | C_R = 3 and C_F = 20 units of 1 pF in a common-centroid array with dummies |
| int_switch | `circuits/int_switch.spice` | sampling, transfer and offset-storing reset switches of the integrator, with the half-C1 branch |
| int_caps | `circuits/int_caps.spice` | C1 = 10, C1H = 5 and C2 = 16 units of 0.25 pF, common centroid |
| comparator | `circuits/comparator.spice` | rppd-loaded NMOS preamp, StrongARM latch, NAND SR latch cleared in the safe state, down-shift to VDDD |
| level_shifter | `circuits/level_shifter.spice` | VDDD to VDDA shifter with true and complement outputs |
| control | `rtl/sorvane_ctrl.sv` | slot counter, phases, trip capture, FOUT, power-down, wake wait, reset, clock gate under a sleep latch |
| top | `circuits/sorvane.spice` | the converter; it instances the blocks and the synthesised control netlist |

## Results

All figures are schematic (no layout is drawn yet), from `signoff sim` runs of
2026-12-24 with `--out build/signoff/RUN`; the run is named in the last column.
The whole sign-off run of commit 3b4c468 (`bash .ci/run` on a fresh clone,
2026-12-24, SIGNOFF OPEN, 58 minutes on 8 cores, 295 CPU minutes) gave the same
figures at tt and fast, 2.95 / 0.115 / 0.589 uA of power-down current
(fast / slow / tt), and no value at slow for the whole-converter rows. tt is 3.3 V, 27 C, VDDD 1.2 V;
slow is ss, 3.0 V, -40 C, 1.08 V with the high capacitor and resistor corners;
fast is ff, 3.6 V, 125 C, 1.32 V with the low ones.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| function_typical_12p (n_error at 12 pF) | -1 to 1 | **+0.443** (N = 4, N_ratio 3.557, F = 250 kHz) | | | dev2-converter_12p-tt |
| function_typical_24p (n_error at 24 pF) | -1 to 1 | **+0.476** (N = 2, N_ratio 1.524, F = 500 kHz) | | | dev2-converter_24p-tt |
| steps_12p | -1 to 1 | +0.443 | not measured: operating point fails | -0.101 (N = 3, N_ratio 3.101) | dev2-converter_12p-tt, dev-converter_12p-fast |
| steps_24p | -1 to 1 | +0.476 | not measured: operating point fails | -0.354 (N = 1, N_ratio 1.354) | dev2-converter_24p-tt, dev-converter_24p-fast |
| wake | at most 10 us | 4.86 us | not measured | 4.36 us | as steps_24p |
| supply_current (3.3 V, 27 C) | at most 2.4 mA | 1.22 mA | 1.09 mA with an earlier bench order; not measured with this one | 1.40 mA | dev2-converter_24p-tt, dev-converter_24p-slow, dev-converter_24p-fast |
| powerdown_current (125 C, CLK running) | at most 1 uA | 0.59 uA | 0.11 uA | **2.95 uA, missed** | dev-powerdown, dev3-powerdown |
| cvc_offset (30 samples a corner) | -6 to 6 mV | 0.27 to 0.33 mV | -0.23 to -0.00 mV | 0.85 to 0.96 mV | lead-offset, dev3-offset |
| cvc_slope | -2 to 2 % | +0.018 % | -0.430 % | +0.001 % | dev-blocks |
| opamp_gain | at least 69 dB | 85.4 dB | 85.0 dB | 84.3 dB | dev-blocks |
| opamp_ugbw | at least 17 MHz | 25.3 MHz | 29.1 MHz | 21.1 MHz | dev-blocks |
| opamp_pm | at least 55 deg | 70.0 deg | 74.1 deg | 64.0 deg | dev-blocks |
| stability (least loop margin) | at least 55 deg | 79.9 deg | 84.1 deg | 74.8 deg | dev-blocks |
| startup | at most 4 us | 1.34 us | 1.54 us | 1.16 us | dev-blocks |
| model_step_*, logic_bench, logic_reset, flow_* | | not built yet | | | |

Block figures outside the rows, same runs: op-amp 542 uA and gm2 7.7 / 8.7 /
6.4 mS; bias 38 uA, output 10.07 / 6.95 / 15.75 uA; level shifter delay 1.42 /
1.77 / 1.17 ns; comparator delay 1.10 / 1.58 / 1.05 ns (tt / slow / fast).
The fast step counts are N = ceil(N_ratio - 0.5) of the half-C1 branch.

Open: the slow corner of the whole converter, whose operating point does not
converge in the committed bench; the power-down current at fast; the speed of
the whole-converter runs (30 to 46 CPU minutes each against a 10-minute aim);
and the model, logic bench, reset test, flow and layout. Each stands in
`signoff/pending` with its reason.

## Commands

On a fresh machine with the tools below, from the project's root:

    make

builds everything into `build/` (the gm/ID, switch and block sizing tables from
the kit, and the control logic synthesised by Yosys onto the sg13g2 cells with
its SPICE netlist) and runs the main job: the whole converter at typical at 12
and 24 pF, which prints the step count N (n1, n2, n3 for the first three ramps),
its error against the capacitor ratio and the output frequency F (f_khz).

    make test

is the test command. It prints the open items of `signoff/pending`, runs the
tests of the measurement code under `tests/` and then `signoff run
signoff/sorvane.toml`, the whole sign-off run of every row at every corner.
`.ci/run` installs what the project uses and calls it.

## Tools

- `signoff`, the sign-off command of this machine, is a tool that the project
  needs. Its last line is the verdict, and only SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- ngspice 45 with the kit's OSDI models, Yosys with read_slang, IHP SG13G2 under
  `$PDK_ROOT/ihp-sg13g2`, GNU make, and Python 3 with numpy and pytest.

## Documents

- `doc/design_review.rst`: the project's design review table, with the test or
  run that covers each finding.
- `doc/failures/`: one short note for each design failure met, with its cause
  and fix.
- `signoff/pending`: every row not met yet, and every part not built yet.
