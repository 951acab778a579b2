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
 CLK, RST_N, PD --> [power_control: latch, header, POR, isolation] <-->  rtl/sorvane_ctrl.sv (on VDDS)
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
| level_shifter | `circuits/level_shifter.spice` | VDDD to VDDA shifter with true and complement outputs, held at its safe level while VDDD is absent and VDDA is within its operating range |
| vddd_detector | `circuits/vddd_detector.spice` | VDDD-present detector on VDDA, whose HOLD output sets every shifter to the safe state while VDDD is absent and VDDA is within its operating range |
| power_control | `circuits/power_control.spice` | always-on part on VDDD: PD and RST_N receivers, power-down latch, sg13_hv PMOS header and clamp of the switched logic rail, power-on reset, clock gate and the isolation gates towards the shifters and FOUT |
| control | `rtl/sorvane_ctrl.sv` | slot counter, phases, trip capture, FOUT, power-down acknowledgement, wake wait and reset; synthesised onto sg13g2 cells on the switched rail, and placed and routed by the kit's stock OpenROAD flow (`flow/`) |
| top | `circuits/sorvane.spice` | the converter; it instances the blocks, the power control and the control logic |
| layout | `layout/opamp.py`, `layout/cvc_switch.py`, `layout/cvc_caps.py` | gdstk scripts of the drawn CVC core, placing the kit's PCells through KLayout; `layout/rules.py` measures the kit's LU.b and wide-line spacing rules on each GDS |

## Results

Figures of the CI run of commit 613cd8d (`bash .ci/run` on a fresh clone with
an empty HOME): SIGNOFF PASS for sorvane and SIGNOFF PASS for cvc_core. The
op-amp, cvc_switch and cvc_caps are simulated from their extracted layout
(`make extracted`); every other block from its schematic with estimated wire
loads. signoff's table marks rows of this configuration, which is of kind
models, as met "on the schematic" all the same. tt is 3.3 V, 27 C, VDDD 1.2 V;
slow is ss, 3.0 V, -40 C, 1.08 V with the high capacitor and resistor corners;
fast is ff, 3.6 V, 125 C, 1.32 V with the low ones. The datasheet
(`doc/datasheet.rst`) gives the same figures with their sources.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| function_typical_12p, steps_12p (n_error at 12 pF) | -1 to 1 | +0.443 (N = 4, 4, N_ratio 3.557, F = 250 kHz) | -0.044 (N = 4, 4, N_ratio 4.044) | -0.101 (N = 3, 3, N_ratio 3.101) |
| steps_12p_rule (project row, N less ceil(N_ratio - 0.5)) | 0 | 0 | 0 | 0 |
| function_typical_24p, steps_24p (n_error at 24 pF) | -1 to 1 | +0.476 (N = 2, 2, N_ratio 1.524, F = 500 kHz) | +0.300 (N = 2, 2, N_ratio 1.700) | -0.354 (N = 1, 1, N_ratio 1.354) |
| steps_24p_rule (project row) | 0 | 0 | 0 | 0 |
| wake (converter_24p) | at most 10 us | 4.99 us | 4.99 us | 4.49 us |
| supply_current (converter_gates, 3.3 V, 27 C, 1.2 V) | at most 2.4 mA | 1.245 mA | 1.107 mA | 1.428 mA |
| gates_count (project row, converter_gates n_error) | -1 to 1 | +0.472 | +0.296 | -0.357 |
| powerdown_current (125 C, CLK running) | at most 1 uA | 0.209 uA | 0.070 uA | 0.783 uA |
| vddd_absent_vdda (project row, VDDD at 0 V, 125 C) | at most 1 uA | 0.090 uA | 0.039 uA | 0.264 uA |
| vddd_absent_vr1, _vr2, _vcr (project rows) | at most 1 uA each | 0.040, 0.022, 0.0003 uA | 0.017, 0.008, 0.0003 uA | 0.112, 0.068, 0.0004 uA |
| cvc_offset (30 samples a corner) | -6 to 6 mV | -0.71 to -0.63 mV | -0.87 to -0.81 mV | -0.38 to -0.25 mV |
| cvc_slope | -2 to 2 % | -0.280 % | -0.436 % | -0.380 % |
| opamp_gain | at least 69 dB | 85.5 dB | 85.1 dB | 84.4 dB |
| opamp_ugbw | at least 17 MHz | 31.6 MHz | 37.9 MHz | 25.7 MHz |
| opamp_pm | at least 55 deg | 68.3 deg | 70.5 deg | 62.5 deg |
| stability (least loop margin) | at least 55 deg | 79.2 deg | 83.7 deg | 73.3 deg |
| startup | at most 4 us | 1.35 us | 1.52 us | 1.22 us |
| threshold_error (project row, 30 samples a corner) | -35 to 35 mV | -11.0 to +1.4 mV | -6.5 to +4.8 mV | -11.0 to +2.0 mV |
| model_step_8p, _16p, _24p (model against transistors) | -2 to 2 % | -0.07, -0.07, -0.10 % | +0.01, -0.02, -0.03 % | -0.03, -0.47, +1.01 % |
| model_linearity (stretch row) | at most 1 % | 1.5e-07 % | 1.6e-07 % | 1.4e-07 % |
| cvc_noise (stretch row, an estimate) | at most 2 fF | 5.27 fF, missed | 4.47 fF, missed | 6.46 fF, missed |
| logic_bench (failed checks) | 0 | 0 | | |
| logic_reset (unknown outputs) | 0 | 0 | | |
| flow_violations | 0 | 0 | | |
| flow_setup_slow, flow_setup_fast | at least 0 ns | | 17.661 ns | 18.174 ns |
| flow_hold_slow, flow_hold_fast | at least 0 ns | | 0.543 ns | 0.110 ns |

The step counts and the wake come from converter_12p and converter_24p, which
co-simulate the RTL with kit cells at its boundary (note 'Co-simulated control
logic'); supply_current and gates_count from converter_gates, with the
synthesised logic as transistors, run at the supply point of each process;
powerdown_current and the vddd_absent rows from the whole converter with the
logic as transistors as well. The model rows come from the bench model (note
'Real-number model'). logic_bench, logic_reset and the flow rows simulate no
corner: they stand at tt in signoff's table, and the slow and fast columns of
the flow rows above are the flow's own timing corners. The planted faults
startup_open, cf_19_units and slot3_gap were caught in this run (the rows
startup, cvc_slope and logic_bench failed on the patched copies), and
cr_in_cf_layout by LVS in the run of the drawn core.

converter_gates gives every node 1 fF to ground, without which it stopped with
a too-small time step at the slow process (failure note 'Time-step stops at
the logic's inputs at slow'), and runs at the default trtol of 7.

The drawn CVC core is judged on its own by `signoff run signoff/cvc_core.toml`
(DRC, LVS and the op-amp and CVC rows on the extracted netlists; run cvc_core
of the same CI run, SIGNOFF PASS): gain 85.6 / 85.2 / 84.4 dB, unity-gain
frequency 31.9 / 38.4 / 25.9 MHz, phase margin 68.3 / 70.3 / 62.4 deg and CVC
slope -0.28 / -0.45 / -0.19 % at tt / slow / fast, with zero DRC errors, an
LVS match and the planted fault cr_in_cf_layout caught. See the note 'Layout
of the CVC core'.

Records outside the sign-off run are kept in the notes, each with its run and
the commit of the circuit it ran on: the whole converter at 4 pF (note on the
model: N = 30, 48 and 20 at tt, slow and fast against the rule's 32, 50
and 22); wake with the floating nodes of power-down at either rail, RST_N
low in a ck1 phase and PD in the middle of a ramp (note 'Power-down domains');
converter_24p with two elements reordered and with 1 kohm references,
converter_12p with every cap_cmim 8% high and over mismatch at fast (note
'Co-simulated control logic'); the op-amps' second Miller plates through the
resets at fast (failure note 'Reset kick on the second Miller plates'); and
the crossings of the operating ranges (`doc/crossings.rst`, run crossings of
commit 613cd8d, every row met at all five crossings). Apart from the
4 pF runs and the crossings, these records ran before the integrator's reset
switch was widened (failure note 'Lost step at 12 pF and tt') and were not run
again.

Run time. The CI run of 613cd8d passed in 29.4 minutes on 8 cores and took
128 CPU minutes, within the 30 minutes and 180 CPU minutes that `make test` is
held to, while three record runs outside CI (converter_4p, at the lowest
priority) shared the machine. The CI run of a4aa642, with nothing else
running and the co-simulated benches at xtrtol = 20 in place of 10, passed in
24.9 minutes and 112 CPU minutes. signoff starts runs in the order of the
rows, so converter_gates, whose three runs are the longest (1096 to 1428 s in
the run of 613cd8d, 918 to 1202 s in that of a4aa642), started about 4.7
minutes in, after cvc_offset (90 samples, 1080 CPU s), the step-count benches
and powerdown. The drawn core's run goes beside the converter's at a lower
priority and ended first. What changed to bring the test run within its
limits is in the failure note 'CPU time of the test run'.

The control logic goes through the kit's stock OpenROAD-flow-scripts
(`flow/run.sh`, `make flow`) with its own configuration, SDC, track pitches and
routing adjustment under `flow/`, working outside the repository in `build/flow`
or the sign-off run's folder. The flow repairs both the slow corner (1.08 V,
125 C) and the fast one (1.32 V, -40 C) on the 16 MHz clock. Its setup and hold
slacks are then timed by OpenSTA on the routed, extracted layout, one corner a
session, with 5% early and late derates on every cell and net. The route
violations are the detailed router's count. The reset test (`benches/logic_reset.sh`)
runs the same Icarus testbench on the RTL and on the synthesised netlist with the
kit's cell models. It starts from unknown flops, drives RST_N low and high with
CLK running, and then runs through conversion, power-down and wake. Any output
that is X or Z at any point after the release counts once, and the run fails if
the logic never converts or never acknowledges power-down.

The CVC noise is an estimate, because ngspice has no periodic noise analysis.
cvc_noise takes `.noise` of VC in ck1 at 24 pF from 100 kHz to 1 GHz, since the
offset stored in ck2 removes slower noise, and refers it to Cx through
(VR2 - VR1)/C_F. To this it adds the kT/C charge left on the summing node when M5
opens, on Cx + C_R + C_F + 5 pF. At tt the two parts are 5.19 and 0.93 fF. Most
of the ck1 part is op-amp A's own noise over its closed-loop bandwidth. The bench
first checks that an rppd resistor and fully-on sg13_hv switches of both types
make 4kTR in `.noise`. Their ratios were 1.000 and 1.003 to 1.014 at every
corner, and the estimate is printed only while they hold.

The cvc_noise stretch row is missed, and stands in `signoff/pending` with its
best figures and the failure note that records three attempts.

## Commands

On a fresh machine with the tools below and `PDK_ROOT` set to the folder that
holds the ihp-sg13g2 kit, from the project's root:

    python3 -m pip install -r requirements.txt && make

installs the Python packages that the scripts import (numpy, pytest, gdstk,
klayout and matplotlib) and builds everything into `build/`: the gm/ID, switch and block sizing tables
from the kit, the control logic synthesised by Yosys onto the sg13g2 cells with
its SPICE netlist, the RTL compiled by Icarus for co-simulation, and the CVC
core's layout (`make layout`, GDS in `build/gds/`, none committed) with its
extracted netlists. It then runs the main job: the whole converter at typical
at 12 and 24 pF, which prints the step count N (n1, n2 for the first two ramps
after wake), its error against the capacitor ratio, the wake time and the
output frequency F (f_khz).

    make test

is the test command. It prints the open items of `signoff/pending`, runs the
tests of the measurement and layout code under `tests/`, measures the project's
two layout rules on the drawn GDS (`make layout-rules`), and then runs
`signoff run signoff/sorvane.toml` (the whole converter, every row at every
corner, the model, the logic's checks and its flow) and, beside it at a lower
priority, `signoff run signoff/cvc_core.toml` (the drawn CVC core: DRC, LVS
and its rows on the extracted netlists), whose output it prints after the
converter's. It fails when either run fails. `.ci/run` installs what the
project uses and calls it.

    make flow

runs the control logic through the stock OpenROAD flow into `build/flow` and
prints its route violations and slacks, as the flow bench does.

Records outside the sign-off run, each written to `doc/`:

    make crossings                  block benches and the converter where the ranges cross, into doc/crossings.rst
    make threshold-24p              the trip threshold at 24 pF over mismatch
    make converter-robustness       converter_24p with two elements reordered, and with 1 kohm references
    make converter-caps-high        converter_12p with every cap_cmim 8% high
    make converter-mismatch-fast    converter_12p over mismatch at fast
    make pd-midramp                 PD asserted half way up a ramp and released 5 us later
    make sweep                      the model bench at each corner and the model from 4 to 24 pF, into doc/model_sweep.rst
    make opamp-reset-kick           the op-amps' second Miller plates through the integrator resets at fast
    make rst-midramp                RST_N pulsed low for 100 ns in a ck1 phase, the overlap of ck1 and ck2

and, with `signoff sim records/converter_records.toml BENCH --corner CORNER`,
converter_4p (the whole converter at 4 pF, note 'Co-simulated control logic')
and converter_24p_nodes_low and converter_24p_nodes_high (wake with the
floating nodes of power-down started at a rail, note 'Power-down domains').

## Tools

- `signoff`, the sign-off command of this machine, is a tool that the project
  needs. Its last line is the verdict, and only SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- OpenROAD-flow-scripts under `$FLOW_HOME` (`/opt/orfs/flow`) with OpenROAD
  and KLayout, for the control logic's flow.
- ngspice 45 with the kit's OSDI models and XSPICE's d_cosim, Icarus Verilog
  (iverilog, vvp), Yosys with read_slang, IHP SG13G2 under
  `$PDK_ROOT/ihp-sg13g2`, GNU make, and Python 3 with numpy, pytest, gdstk and
  the klayout module and matplotlib. The Makefile stops with an error when
  `PDK_ROOT` is unset or holds no ihp-sg13g2 kit.

## Documents

- `doc/datasheet.rst`: the macro's datasheet, with its electrical
  characteristics (`doc/characteristics.rst`, generated by
  `doc/plots/characteristics.py` from the sign-off runs' values) and plots made
  by the scripts under `doc/plots/`.
- `doc/design_review.rst`: the project's design review table, with the test or
  run that covers each finding.
- `doc/cosimulation.rst`: the co-simulated control logic, its boundary cells and
  delays, and the whole-converter records.
- `doc/power_domains.rst`: the switched logic rail, the always-on power control
  and the PD mid-ramp record.
- `doc/threshold.rst`: the trip threshold over mismatch and the step-count
  margin it leaves.
- `doc/model.rst`: the real-number model, its parameters at each corner, the
  model sweep (`make sweep`, generated into `doc/model_sweep.rst`) and the
  logic bench.
- `doc/crossings.rst`: the crossings of the operating ranges (generated).
- `doc/layout.rst`: the drawn CVC core, with a picture of each cell.
- `doc/failures/`: one short note for each design failure met, with its cause
  and fix.
- `signoff/pending`: every row not met yet, and every part not built yet.
