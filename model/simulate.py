"""Decks of the model's block runs, and the Icarus runs of the real-number model."""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "sorvane_model.sv", ROOT / "rtl" / "sorvane_ctrl.sv"]

# the order in which the model reads its parameter file
PARAMETERS = [
    "vr1", "vr2", "vcr", "c_r_pf", "cvc_slope_mv_per_pf", "cvc_offset_mv",
    "int_gain_error_pct", "opamp_b_offset_mv", "c1_charge_fc", "c1_pf",
    "first_gain_error_pct", "first_offset_mv",
    "comparator_offset_mv", "comparator_delay_ns", "bias_start_us", "unbiased_decision",
]

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class SimulationError(Exception):
    """A simulation that failed or left out what its reader needs."""


def run_deck(folder, name, header, netlist):
    """Run model/NAME.sp after the corner's header and netlist in FOLDER, and return ngspice's output."""
    body = (ROOT / "model" / f"{name}.sp").read_text()
    body = body.replace(".include benches/", f".include {ROOT}/benches/")
    deck = folder / f"{name}.sp"
    deck.write_text(f"sorvane model block run: {name}\n.include {header}\n.include {netlist}\n{body}.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE | re.IGNORECASE):
        raise SimulationError(f"ngspice failed on {deck}; see {name}.log")
    return log


def printed(log, name):
    """A value that the deck printed as 'name = value'."""
    match = re.search(rf"^{name} = (\S+)", log, re.MULTILINE)
    if not match:
        raise SimulationError(f"the deck printed no {name}")
    return float(match.group(1))


def write_parameters(path, values):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise SimulationError(f"no value for {', '.join(missing)}")
    path.write_text("".join(f"{name} {values[name]:.9g}\n" for name in PARAMETERS))


def compile_model(folder, bench, top):
    """Compile a testbench with the model and the control RTL, and return the vvp file."""
    output = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output), str(bench)] + [str(p) for p in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed on {bench.name}:\n{result.stdout}{result.stderr}")
    return output


def run_model(vvp, arguments):
    """Run a compiled testbench and return its 'name = value' lines as a dict, and its whole output."""
    result = subprocess.run(["vvp", "-n", str(vvp)] + arguments, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise SimulationError(f"vvp failed with {' '.join(arguments)}:\n{output}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, output


def sensor_run(vvp, parameters, cx_pf, extra=()):
    figures, output = run_model(vvp, [f"+params={parameters}", f"+cx={cx_pf:g}", *extra])
    if figures.get("timeout"):
        raise SimulationError(f"the model at {cx_pf:g} pF ran out of cycles:\n{output}")
    return figures
