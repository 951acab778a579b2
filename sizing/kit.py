"""Kit paths and corner settings shared by the sizing scripts."""

import os
import pathlib
import subprocess

if not os.environ.get("PDK_ROOT"):
    raise SystemExit("PDK_ROOT is unset: set it to the folder that holds the ihp-sg13g2 kit")
PDK_ROOT = pathlib.Path(os.environ["PDK_ROOT"])
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

# process, supply, temperature and passive corners of the specification
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "vdd": 3.3, "vddd": 1.2, "temp": 27},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "vdd": 3.0, "vddd": 1.08, "temp": -40},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "vdd": 3.6, "vddd": 1.32, "temp": 125},
}


def header(corner):
    c = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOShv.lib {c['mos']}",
        f".lib {MODELS}/cornerMOSlv.lib {c['mos']}",
        f".lib {MODELS}/cornerRES.lib {c['res']}",
        f".lib {MODELS}/cornerCAP.lib {c['cap']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']} vddd={c['vddd']}",
    ])


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {OSDI}/{name}.osdi" for name in ("psp103", "r3_cmc")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(deck_text, folder, name):
    """Run one batch deck in folder; return its log, raising on an ngspice error."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or "error" in log.lower() and "no error" not in log.lower():
        raise RuntimeError(f"ngspice failed on {deck}:\n{log[-2000:]}")
    return log
