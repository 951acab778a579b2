"""Transfer curve of the model sweep, F against Cx at each corner with the capacitor-ratio line:
python3 doc/plots/transfer_curve.py build/sweep/sweep.csv doc/transfer_curve.png"""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}


def main(source, target):
    points = {}
    with open(source) as table:
        for row in csv.DictReader(table):
            points.setdefault(row["corner"], []).append(row)
    if set(points) != set(CORNERS):
        raise SystemExit(f"{source}: corners {sorted(points)}, expected {sorted(CORNERS)}")
    revision = (pathlib.Path(source).parent / "commit.txt").read_text().strip()

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for corner, colour in CORNERS.items():
        rows = points[corner]
        cx = [float(row["cx_pf"]) for row in rows]
        axes.step(cx, [float(row["f_khz"]) for row in rows], where="mid", color=colour, label=f"model, {corner}")
        axes.plot(cx, [float(row["f_ratio_khz"]) for row in rows], color=colour, linestyle=":", linewidth=1,
                  label=f"capacitor ratio, {corner}")
    axes.set_yscale("log")
    axes.set_xlabel("Cx (pF)")
    axes.set_ylabel("F (kHz)")
    axes.set_title(f"bench model, make sweep, commit {revision}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
