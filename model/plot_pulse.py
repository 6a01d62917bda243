#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_pulse.py    Waveform plot of the typical pulse
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import measure  # noqa: E402


def main(folder, output):
    raws = sorted(Path(folder).rglob("waves.raw"))
    rail = [path for path in raws if "rail=1" in str(path)] or raws
    if not rail:
        print(f"plot_pulse: no waves.raw below {folder}", file=sys.stderr)
        return 1
    waves = measure.read_raw(rail[0])
    time = measure.vector(waves, "time") * 1e6
    vdd = float(measure.vector(waves, "vdd")[0])
    current = (measure.vector(waves, "e1") - measure.vector(waves, "emid")) / measure.R_ELECTRODE
    count = sum((measure.vector(waves, f"count{bit}") > vdd / 2).astype(int) << bit for bit in range(12))

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5), dpi=90)
    axes[0].plot(time, measure.vector(waves, "c1"), lw=0.5, label="C1")
    axes[0].plot(time, measure.vector(waves, "c2"), lw=0.5, label="C2")
    axes[0].axhline(0.3, color="gray", lw=0.5, ls="--")
    axes[0].set_ylabel("V")
    axes[0].set_ylim(-0.05, 0.5)
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].plot(time, current * 1e6, lw=0.6)
    axes[1].set_ylabel("electrode uA")
    axes[2].plot(time, count, lw=0.8, label="count")
    axes[2].plot(time, measure.vector(waves, "en") / vdd * 70, lw=0.6, label="EN")
    axes[2].set_ylabel("packets")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="upper right", fontsize=8)
    axes[0].set_title(f"FLECAM pulse, schematic, {rail[0].parent.name}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
