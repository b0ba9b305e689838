"""Draws one transfer of stage 1's P half from a cm3 run's probe file (phase_probes.txt).

Generates doc/plots/transfer.png:
    python3 doc/plots/plot_transfer.py build/signoff/vinca/spec/cm3/tt_vin_cm_0.8/phase_probes.txt
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from tester.postrun import read_probes  # noqa: E402

START = 552e-9
SPAN = 40e-9


def main(path, out):
    time, columns = read_probes(path)
    keep = (time >= START) & (time <= START + SPAN)
    t = (time[keep] - START) * 1e9

    def wave(name):
        return columns[f"xadc.xs1.xmdac.{name}p"][keep]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), height_ratios=[2, 1])
    top.plot(t, wave("x"), label="X (ZCD input)")
    top.plot(t, wave("y"), label="Y (CMFF reference)")
    top.set_ylabel("V")
    top.legend(loc="lower right", fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(t, wave("z"), label="Z")
    bottom.plot(t, wave("kick"), label="KICK")
    bottom.plot(t, wave("en2"), label="EN2")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time from PH2 rising (ns)")
    bottom.legend(loc="center right", fontsize=8)
    bottom.grid(alpha=0.3)
    figure.suptitle("Stage 1, P half, one transfer: tt, input common mode 0.8 V, schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], Path(__file__).with_name("transfer.png"))
