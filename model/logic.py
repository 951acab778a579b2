"""Self-checking testbench of the control logic around the converter model, with design-value parameters.

Run by signoff as the command of the logic_bench bench. Prints the testbench's failures as 'failures = N';
a testbench that cannot be compiled or run, or prints no count, exits non-zero.
"""

import os
import pathlib
import sys
import tempfile

from model.simulate import ROOT, SimulationError, compile_model, run_model, write_parameters

# capacitor-ratio design of the converter, and the comparator's share of slot 7 in the design review
DESIGN = {
    "vr1": 1.6, "vr2": 2.1, "vcr": 2.1, "c_r_pf": 3.0, "cvc_slope_mv_per_pf": 500.0 / 20.0, "cvc_offset_mv": 0.0,
    "int_gain_error_pct": 0.0, "opamp_b_offset_mv": 0.0, "c1_charge_fc": 0.0, "c1_pf": 2.5,
    "first_gain_error_pct": 0.0, "first_offset_mv": 0.0,
    "comparator_offset_mv": 0.0, "comparator_delay_ns": 10.0,
    # the startup row's limit, and a trip for every decision made before it
    "bias_start_us": 4.0, "unbiased_decision": 1,
}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench."))
    try:
        parameters = folder / "design.params"
        write_parameters(parameters, DESIGN)
        vvp = compile_model(folder, ROOT / "model" / "logic_tb.sv", "sorvane_logic_bench")
        figures, output = run_model(vvp, [f"+params={parameters}"])
    except (SimulationError, OSError) as error:
        print(f"model.logic: {error}", file=sys.stderr)
        return 1
    (folder / "logic_bench.log").write_text(output)
    for line in output.splitlines():
        if line.startswith(("FAIL", "sensor")):
            print(line)
    if "failures" not in figures or "checks" not in figures:
        print("model.logic: the testbench printed no count of failures", file=sys.stderr)
        return 1
    print(f"checks = {figures['checks']:.0f}")
    print(f"failures = {figures['failures']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
