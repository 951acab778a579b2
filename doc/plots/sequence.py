"""Wake and power-down waveforms at tt, from a converter_24p record and a powerdown record.

python3 doc/plots/sequence.py CONVERTER_TXT POWERDOWN_TXT doc/sequence.png
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.converter import VECTORS
from measure.wave import load

POWERDOWN = ["time", "v(pd)", "v(xdut.xpwr.hdr_g)", "v(xdut.vdds)", "i(vdda)", "i(vddd)"]


def main(converter, powerdown, out):
    wake = load(converter, VECTORS)
    sleep = load(powerdown, POWERDOWN)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100)

    time = wake["time"] * 1e6
    top.plot(time, wake["v(pd)"], label="PD")
    top.plot(time, wake["v(xdut.d_int_rst)"] + 1.5, label="int_rst (offset 1.5 V)")
    top.plot(time, wake["v(fout)"] + 3.0, label="FOUT (offset 3 V)")
    top.set_title("wake at 24 pF")
    top.set_xlabel("time (us)")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="upper left")

    time = sleep["time"] * 1e6
    bottom.plot(time, sleep["v(pd)"], label="PD")
    bottom.plot(time, sleep["v(xdut.vdds)"], label="VDDS")
    supply = -(sleep["i(vdda)"] + sleep["i(vddd)"]) * 1e3
    current = bottom.twinx()
    current.plot(time, supply, color="grey", linewidth=0.7, label="VDDA + VDDD current")
    current.set_ylabel("mA")
    bottom.set_title("power-down entry with CLK running")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=7, loc="upper left")
    current.legend(fontsize=7, loc="upper right")

    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
