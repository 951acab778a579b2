"""Block runs of the converter at one corner, the model's parameters from them, and the model against the
transistors' integrator step.

Run by signoff as the command of the model bench, in $SIGNOFF_DIR with the corner's header and netlist.
Writes model.params there, and prints its figures as 'name = value'.
"""

import os
import pathlib
import sys

import numpy as np

from measure.capacitor import ramp_capacitance
from measure.edges import crossings
from measure.threshold import trip_reference
from measure.wave import MeasureError, figure, load
from model.simulate import ROOT, SimulationError, compile_model, printed, run_deck, sensor_run, write_parameters

# bench levels of model/steps.sp and model/comparator.sp
VR1 = 1.6
VR2 = 2.1
VCR = 2.1
HELD_VC = {"low": 1.7, "high": 2.0}
CHAIN_PF = [4, 8, 16, 20, 24]
CVC_FIT_PF = (4, 20)
JUDGED_PF = (8, 16, 24)
SWEEP_PF = range(4, 25)
COMPARATOR_INPUT = 2.1

# sensor gaps of the chains in model/steps.sp, for the capacitance each really holds
EPS0_PLATE_PF_UM = 8.854
GAPS_UM = {4: 2.2135, 8: 1.10675, 16: 0.553375, 20: 0.4427, 24: 0.368917}

# reading instants of model/steps.sp: end of the second ck1, and slot 7 of cycles 0 and 1
SAMPLE_VC_S = 935e-9
SAMPLE_FIRST_S = 718.75e-9
SAMPLE_SECOND_S = 1218.75e-9

# int_caps and cvc_caps units
C1_UNITS = 10
C1H_UNITS = 5
C2_UNITS = 16
CR_UNITS = 3
CF_UNITS = 20
INT_UNIT_SHARE = 0.25

# the startup row's limit; the model's comparator decides on its own imbalance until then
BIAS_START_US = 4.0
# the vcr that no ramp of the step runs reaches
NO_TRIP_VCR = 9.0


def at(waves, name, time):
    return float(np.interp(time, waves["time"], waves[f"v({name})"]))


def fit(inputs, outputs):
    """Gain and offset of a straight line through two points."""
    gain = (outputs[1] - outputs[0]) / (inputs[1] - inputs[0])
    return gain, outputs[0] - gain * inputs[0]


def block_runs(folder, header, netlist, vdda, vddd):
    values = {}

    log = run_deck(folder, "opamp", header, netlist)
    values["opamp_gain_db"] = 20 * np.log10(printed(log, "gain"))
    values["opamp_b_offset_mv"] = 1e3 * printed(log, "offset_v")

    run_deck(folder, "steps", header, netlist)
    waves = load(folder / "steps.txt")
    unit_pf = 1e12 * ramp_capacitance(waves["time"], waves["v(unit_top)"], waves["i(vunit)"])
    vr1 = at(waves, "vr1s", SAMPLE_VC_S)
    vr2 = at(waves, "vr2s", SAMPLE_VC_S)
    values["unit_pf"] = unit_pf

    # CVC
    cx = {pf: EPS0_PLATE_PF_UM / GAPS_UM[pf] for pf in CHAIN_PF}
    vc = {pf: at(waves, f"vc{pf}", SAMPLE_VC_S) - vr1 for pf in CHAIN_PF}
    slope, intercept = fit([cx[pf] for pf in CVC_FIT_PF], [vc[pf] for pf in CVC_FIT_PF])
    c_r = CR_UNITS * unit_pf
    values["c_r_pf"] = c_r
    values["cvc_slope_mv_per_pf"] = 1e3 * slope
    values["cvc_offset_mv"] = 1e3 * (intercept + slope * c_r)
    values["cvc_slope_error_pct"] = 100 * (slope / ((vr2 - vr1) / (CF_UNITS * unit_pf)) - 1)

    # integrator from two held VC levels
    held = [at(waves, f"vc{level}", SAMPLE_VC_S) - vr1 for level in HELD_VC]
    first = [at(waves, f"vo{level}", SAMPLE_FIRST_S) - vr1 for level in HELD_VC]
    plain = [at(waves, f"vo{level}", SAMPLE_SECOND_S) - at(waves, f"vo{level}", SAMPLE_FIRST_S) for level in HELD_VC]
    gain, offset = fit(held, plain)
    first_gain, first_offset = fit(held, first)
    c1_pf = C1_UNITS * INT_UNIT_SHARE * unit_pf
    values["int_gain_error_pct"] = 100 * (gain / (C1_UNITS / C2_UNITS) - 1)
    values["int_offset_mv"] = 1e3 * offset / gain
    values["c1_pf"] = c1_pf
    values["c1_charge_fc"] = c1_pf * (values["int_offset_mv"] - values["opamp_b_offset_mv"])
    values["first_gain_error_pct"] = 100 * (first_gain / ((C1_UNITS + C1H_UNITS) / C2_UNITS) - 1)
    values["first_offset_mv"] = 1e3 * first_offset / first_gain

    # transistor step per clock, a plain transfer after the reset cycle's
    transistor_steps = {
        pf: at(waves, f"vo{pf}", SAMPLE_SECOND_S) - at(waves, f"vo{pf}", SAMPLE_FIRST_S) for pf in CHAIN_PF
    }

    # comparator
    run_deck(folder, "comparator", header, netlist)
    waves = load(folder / "comparator.txt")
    time = waves["time"]
    tripped, _ = trip_reference(time, waves["v(cmp)"], waves["v(vcrs)"], waves["v(trip)"], vdda, vddd)
    values["comparator_offset_mv"] = 1e3 * (COMPARATOR_INPUT - tripped)
    decisions = crossings(time, waves["v(cmp)"], vdda / 2, "rise")
    rises = crossings(time, waves["v(trip)"], vddd / 2, "rise")
    if decisions.size < 2 or np.interp(decisions[0] + 60e-9, time, waves["v(trip)"]) > vddd / 2:
        raise MeasureError("the comparator's first decision, 10 mV below VCR, tripped")
    after = rises[(rises > decisions[1]) & (rises < decisions[1] + 60e-9)]
    if after.size == 0:
        raise MeasureError("no trip within 60 ns of the decision at 10 mV of overdrive")
    values["comparator_delay_ns"] = 1e9 * (after[0] - decisions[1])

    values |= {"vr1": VR1, "vr2": VR2, "vcr": VCR, "bias_start_us": BIAS_START_US, "unbiased_decision": 1}
    return values, cx, transistor_steps


def model_steps(folder, parameters, sensor_pf):
    vvp = compile_model(folder, ROOT / "model" / "run_tb.sv", "sorvane_run")
    steps = {}
    for pf in sensor_pf:
        figures = sensor_run(vvp, parameters, pf, ["+steps", f"+vcr={NO_TRIP_VCR}"])
        if "step_mv" not in figures:
            raise SimulationError(f"the model at {pf:g} pF made no plain transfer")
        steps[pf] = 1e-3 * figures["step_mv"]
    return steps


def linearity_pct(steps):
    """Largest distance of the steps from their least-squares line, in % of the step's span."""
    sensor = np.array(sorted(steps))
    values = np.array([steps[pf] for pf in sensor])
    line = np.polyval(np.polyfit(sensor, values, 1), sensor)
    return 100 * float(np.max(np.abs(values - line))) / float(values[-1] - values[0])


def referred_to_cx(values):
    """The fixed errors of the ramp as sensor capacitance, in fF (positive: the converter reads high)."""
    per_volt_ff = 1e3 * CF_UNITS * values["unit_pf"] / (VR2 - VR1)
    low_end_pf = SWEEP_PF[0] - values["c_r_pf"]
    return {
        "opamp_b_offset_ff": per_volt_ff * 1e-3 * values["opamp_b_offset_mv"],
        "c1_charge_ff": per_volt_ff * 1e-3 * values["c1_charge_fc"] / values["c1_pf"],
        "gain_error_4p_ff": 1e3 * low_end_pf * 1e-2 * values["int_gain_error_pct"],
        "comparator_offset_ff": -1e3 * low_end_pf * 1e-3 * values["comparator_offset_mv"] / (VCR - VR1),
        "cvc_offset_ff": per_volt_ff * 1e-3 * values["cvc_offset_mv"],
    }


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdda = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ["SIGNOFF_VDDD"])
    except KeyError as missing:
        print(f"model.bench: {missing} is not set; the bench runs under signoff", file=sys.stderr)
        return 2

    try:
        values, cx, transistor_steps = block_runs(folder, header, netlist, vdda, vddd)
        parameters = folder / "model.params"
        write_parameters(parameters, values)
        steps = model_steps(folder, parameters, sorted(set(SWEEP_PF) | set(cx.values())))

        for pf in CHAIN_PF:
            error = 100 * (steps[cx[pf]] / transistor_steps[pf] - 1)
            figure(f"step_error_{pf}p_pct", error)
            figure(f"transistor_step_{pf}p_mv", 1e3 * transistor_steps[pf])
            figure(f"model_step_{pf}p_mv", 1e3 * steps[cx[pf]])
        figure("linearity_pct", linearity_pct({pf: steps[pf] for pf in SWEEP_PF}))

        for name in ["opamp_gain_db", "opamp_b_offset_mv", "unit_pf", "cvc_slope_mv_per_pf", "cvc_offset_mv",
                     "cvc_slope_error_pct", "int_gain_error_pct", "int_offset_mv", "c1_charge_fc",
                     "first_gain_error_pct", "first_offset_mv", "comparator_offset_mv", "comparator_delay_ns"]:
            figure(name, values[name])

        split = referred_to_cx(values)
        split["step_offset_ff"] = split["opamp_b_offset_ff"] + split["c1_charge_ff"] + split["gain_error_4p_ff"]
        for name, value in split.items():
            figure(name, value)
    except (MeasureError, SimulationError, OSError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
