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
| level_shifter | `circuits/level_shifter.spice` | VDDD to VDDA shifter with true and complement outputs, held at its safe level while VDDD is absent |
| vddd_detector | `circuits/vddd_detector.spice` | VDDD-present detector on VDDA, whose HOLD output sets every shifter to the safe state |
| power_control | `circuits/power_control.spice` | always-on part on VDDD: PD and RST_N receivers, power-down latch, sg13_hv PMOS header and clamp of the switched logic rail, power-on reset, clock gate and the isolation gates towards the shifters and FOUT |
| control | `rtl/sorvane_ctrl.sv` | slot counter, phases, trip capture, FOUT, power-down acknowledgement, wake wait and reset; synthesised onto sg13g2 cells on the switched rail, and placed and routed by the kit's stock OpenROAD flow (`flow/`) |
| top | `circuits/sorvane.spice` | the converter; it instances the blocks, the power control and the control logic |
| layout | `layout/opamp.py`, `layout/cvc_switch.py`, `layout/cvc_caps.py` | gdstk scripts of the drawn CVC core, placing the kit's PCells through KLayout; `layout/rules.py` measures the kit's LU.b and wide-line spacing rules on each GDS |

## Results

Figures of the CI run of commit 0e726c9 (`bash .ci/run` on a fresh clone with
an empty HOME): SIGNOFF OPEN for sorvane, where only the rows of the parts not
built yet are open, and SIGNOFF PASS for cvc_core. The op-amp, cvc_switch and
cvc_caps are simulated from their extracted layout (`make extracted`); every
other block from its schematic. signoff's table marks rows of this
configuration, which is of kind models, as met "on the schematic" all the
same. tt is 3.3 V, 27 C, VDDD 1.2 V; slow is ss, 3.0 V, -40 C, 1.08 V with the
high capacitor and resistor corners; fast is ff, 3.6 V, 125 C, 1.32 V with the
low ones.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| function_typical_12p, steps_12p (n_error at 12 pF) | -1 to 1 | +0.443 (N = 4, N_ratio 3.557, F = 250 kHz) | -0.044 (N = 4, N_ratio 4.044) | -0.101 (N = 3, N_ratio 3.101) |
| function_typical_24p, steps_24p (n_error at 24 pF) | -1 to 1 | +0.476 (N = 2, N_ratio 1.524, F = 500 kHz) | +0.300 (N = 2, N_ratio 1.700) | -0.354 (N = 1, N_ratio 1.354) |
| wake (converter_gates) | at most 10 us | 4.99 us | 4.99 us | 4.49 us |
| supply_current (converter_gates, 3.3 V, 27 C) | at most 2.4 mA | 1.242 mA | 1.105 mA | 1.427 mA |
| powerdown_current (125 C, CLK running) | at most 1 uA | 0.191 uA | 0.064 uA | 0.731 uA |
| cvc_offset (30 samples a corner) | -6 to 6 mV | -0.81 to -0.74 mV | -0.96 to -0.90 mV | -0.49 to -0.39 mV |
| cvc_slope | -2 to 2 % | -0.276 % | -0.431 % | -0.378 % |
| opamp_gain | at least 69 dB | 85.5 dB | 85.1 dB | 84.4 dB |
| opamp_ugbw | at least 17 MHz | 31.6 MHz | 37.9 MHz | 25.7 MHz |
| opamp_pm | at least 55 deg | 68.3 deg | 70.5 deg | 62.5 deg |
| stability (least loop margin) | at least 55 deg | 79.2 deg | 83.7 deg | 73.3 deg |
| startup | at most 4 us | 1.34 us | 1.54 us | 1.16 us |
| threshold_error (project row, 30 samples a corner) | -35 to 35 mV | -16.0 to -3.7 mV | -11.0 to +0.8 mV | -17.2 to -4.8 mV |
| gates_count (project row, converter_gates n_error) | -1 to 1 | +0.472 (N = 2, 2, as the RTL) | | |
| cvc_noise (stretch row, estimate) | at most 2 fF | 5.27 fF | 4.47 fF | 6.46 fF |
| flow_violations | 0 | 0 | | |
| flow_setup_slow, flow_setup_fast | at least 0 ns | | 17.661 ns | 18.174 ns |
| flow_hold_slow, flow_hold_fast | at least 0 ns | | 0.543 ns | 0.110 ns |
| logic_reset | 0 | 0 | | |
| model_step_*, logic_bench | | not built yet | | |

The rows cvc_noise, flow_* and logic_reset come from runs of their benches on
their own at commit b09ebb9 (`signoff sim`), not from that CI run. The flow rows
stand at tt in the table of signoff, and their slow and fast columns above are
the flow's own timing corners.

The step counts come from converter_12p and converter_24p, which co-simulate
the RTL with kit cells at its boundary (note 'Co-simulated control logic'); wake,
supply_current and gates_count from converter_gates, with the synthesised
logic as transistors. converter_gates gives every node 1 fF to ground, without
which it stopped with a too-small time step at the slow process (failure note
'Time-step stops at the logic's inputs at slow'), and ran with trtol = 10,
which cut its run time by about a tenth with the same wake times and counts
and supply currents within 0.5 uA (runs converter_gates-trtol10 and sorvane).
It now runs with the default trtol of 7 again, because with 10 the typical run
stopped with a too-small time step once the VDDD detector was added (1497 CPU s
at tt with 7, run converter_gates-tt-trtol7).

The drawn CVC core is judged on its own by `signoff run signoff/cvc_core.toml`
(DRC, LVS and the op-amp and CVC rows on the extracted netlists; run
cvc_core, SIGNOFF PASS, 315 CPU seconds): gain 85.6 / 85.2 / 84.4 dB,
unity-gain frequency 31.9 / 38.4 / 25.9 MHz, phase margin 68.3 / 70.3 /
62.4 deg and CVC slope -0.28 / -0.45 / -0.19 % at tt / slow / fast, with zero
DRC errors, an LVS match and the planted fault cr_in_cf_layout caught. See the note 'Layout of the CVC core'.

Records outside the sign-off run (notes 'Co-simulated control logic', 'Power-down
domains', 'Crossings of the operating ranges' and 'Reset kick on the second Miller plates'): converter_24p with two elements reordered (N = 2, +0.476)
and with 1 kohm references (N = 1, -0.524); converter_12p with every cap_cmim
8% high (N = 4, +0.055); converter_12p over mismatch at fast (eight samples,
-0.105 to -0.100); the op-amps' second Miller plates through the integrator
resets at fast, where op-amp B's plate rose at most 0.287 V over VDDA at 21 pF
and no node went below VSS; PD asserted 0.83 of the way up a ramp and released 5 us later (no overlap
of ck1 and ck2, FOUT low in power-down, the first ramp after wake a full
2.01 cycles like the one before); and every row of the crossings met at all five (run crossings, on the
schematic: op-amp bandwidth at least 21.5 MHz, start-up 0.97 to 1.48 us,
steps_12p -0.101 to -0.047 and steps_24p -0.354 to +0.299).

Run time. The CI run of 0e726c9 passed in 36.7 minutes on 8 cores and took
223 CPU minutes, over the guidance of 200 CPU minutes, as the CI runs of
5121732 and 50bb6b9 did with 222 and 241. Since 5121732 the co-simulated
converter benches run with xtrtol = 20, the cvc benches hold the safe state
while the bias starts, powerdown runs with trtol = 10 and threshold_12p
searches VCR by successive approximation (failure note 'CPU time of the test
run'). Run on its own, the extraction of the drawn cells included, each bench
then took:

| bench | CPU time | aim | runs |
|---|---|---|---|
| converter_12p, converter_24p | 87 to 143 s a run | 3 minutes a run | converter_12p-tt-xtrtol20 and the five like it |
| powerdown | 313 to 337 s a run | 10 minutes a run | powerdown-tt-trtol10, -slow-, -fast- |
| converter_gates | 1154 to 1602 s of wall time a run, six runs sharing the machine | 30 minutes a run | converter_gates-trtol10 |
| cvc_offset | 383 to 493 s for 30 samples | | cvc_offset-tt-held-start, -slow-, -fast- |
| threshold_12p | 235 to 242 s for 30 samples | | threshold_12p-tt-search, -slow-, -fast- |

By these runs the changes save about 30 CPU minutes, but the total of the CI
run did not fall. With eight runs on the eight cores a run's time moved from
one CI run to the next by more than the changes saved: powerdown took 410 to
446 s against 372 to 400 s in the CI run of 5121732, with a ninth less work,
and converter_12p 133 to 167 s against 145 to 172 s, with a third less. In the CI run of 0e726c9 the
runs' wall times add up to 139 minutes for converter_gates, 28 for cvc_offset,
22 for powerdown, 13 for the step-count benches, 9 for threshold_12p and 3 for
the rest; each step-count run took 98 to 167 s. converter_gates stays the
largest part, and its typical run is made twice because the supply_current
row's point (3.3 V, 27 C, 1.2 V) is the typical corner itself. What was tried
to shorten it is in the failure notes 'Transistor-level control logic in
ngspice' and 'CPU time of the test run'.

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

Open: the model and the logic bench, and the cvc_noise stretch row is missed.
Each stands in `signoff/pending` with its reason.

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

is the test command.

    make flow

runs the control logic through the stock OpenROAD flow into `build/flow` and
prints its route violations and slacks, as the flow bench does. It prints the open items of `signoff/pending`, runs the
tests of the measurement and layout code under `tests/`, measures the project's
two layout rules on the drawn GDS (`make layout-rules`), and then runs
`signoff run signoff/sorvane.toml` (the whole converter, every row at every
corner) and `signoff run signoff/cvc_core.toml` (the drawn CVC core: DRC, LVS
and its rows on the extracted netlists). `.ci/run` installs what the project
uses and calls it.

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
