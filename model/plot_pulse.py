#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_pulse.py    Waveform plot of the typical pulse
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import measure  # noqa: E402


def main(folder, output):
    raws = sorted(Path(folder).rglob("pulse/*/waves.raw"))
    rail = [path for path in raws if path.parent.name.endswith("rail_1")] or raws
    if not rail:
        print(f"plot_pulse: no waves.raw below {folder}", file=sys.stderr)
        return 1
    waves = measure.read_raw(rail[0])
    deck = measure.log_figures(rail[0].parent / "run.log", measure.ELECTRODE)
    time = measure.vector(waves, "time") * 1e6
    vdd = float(np.median(measure.vector(waves, "vdd")))
    current = (measure.vector(waves, "e1") - measure.vector(waves, "emid")) / deck["electrode_ohm"]
    count = sum((measure.vector(waves, f"count{bit}") > vdd / 2).astype(int) << bit for bit in range(12))

    # The count bus is read through buffers whose skew shows as short spikes
    # at multi-bit steps, so it is drawn through a 1 ns median.
    grid = np.arange(time[0], time[-1], 1e-4)
    held = count[np.clip(np.searchsorted(time, grid, side="right") - 1, 0, len(count) - 1)]
    settled = np.median(np.lib.stride_tricks.sliding_window_view(held, 11), axis=1)
    windows = measure.high_windows(time, measure.vector(waves, "en"), vdd / 2)

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5), dpi=90)
    axes[0].plot(time, measure.vector(waves, "c1"), lw=0.5, label="C1")
    axes[0].plot(time, measure.vector(waves, "c2"), lw=0.5, label="C2")
    axes[0].axhline(0.3, color="gray", lw=0.5, ls="--")
    axes[0].set_ylabel("V")
    axes[0].set_ylim(-0.05, 0.5)
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].plot(time, current * 1e6, lw=0.6)
    axes[1].set_ylabel("electrode uA")
    axes[2].plot(grid[5:-5], settled, lw=0.8, label="count")
    axes[2].plot(time, measure.vector(waves, "en") / vdd * 70, lw=0.6, label="EN")
    axes[2].set_ylabel("packets")
    axes[2].set_xlabel("time (us)")
    if windows:
        axes[2].set_xlim(windows[0][0] - 0.2, windows[-1][1] + 0.3)
    axes[2].legend(loc="upper right", fontsize=8)
    axes[0].set_title(f"FLECAM pulse, extracted core, {rail[0].parent.name}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
