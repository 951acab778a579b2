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

RESULTS_TABLE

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
