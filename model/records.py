#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# records.py    Figures of the recorded runs outside CI
# ------------------------------------------------------------------------------
"""Reads the raw file of one recorded run and prints its figures as
'name = value'. A figure that cannot be found is not printed, and the command
exits with status 1."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import (MeasureError, bus_value, crossings, high_windows,  # noqa: E402
                     integrate, log_figures, read_raw, value_at, vector)

EDGE_SLACK = 0.1       # share of VDD that re-arms a logic edge
TERMINAL_LAG = 5e-9    # s, from EN falling back to the last PKT edge it may still belong to
SETTLE = 100e-9        # s, after the switch supply reaches its level
METERED_SPREAD = 0.1   # share of the reference electrode's packet that still counts as metered
PHASES = ("cathodic", "anodic")


# ------------------------------------------------------------------ logic edges

def rising_edges(time, value, vdd):
    return crossings(time, value, vdd / 2, rising=True, rearm=EDGE_SLACK * vdd)


def most_per_period(edges, clock):
    """Largest number of edges that fall after one clock edge and up to the next."""
    if len(clock) < 2:
        raise MeasureError(f"{len(clock)} clock edges seen, 2 needed")
    counts = np.searchsorted(edges, clock[1:], side="right") - np.searchsorted(edges, clock[:-1], side="right")
    return int(counts.max())


def last_clock_before(clock, when, what):
    before = clock[clock <= when]
    if not len(before):
        raise MeasureError(f"no clock edge before {what}")
    return float(before[-1])


# ------------------------------------------------------------------ terminal edge against the clock

def clock_phase_figures(waves):
    """Time from the last rising clock edge to the terminal PKT edge of each
    phase, the terminal edge being the last rising PKT edge before EN falls."""
    time = vector(waves, "time")
    vdd = float(np.median(vector(waves, "vdd")))
    clock = rising_edges(time, vector(waves, "clk"), vdd)
    packets = rising_edges(time, vector(waves, "pkt"), vdd)
    windows = high_windows(time, vector(waves, "en"), vdd / 2)
    if len(windows) != len(PHASES):
        raise MeasureError(f"{len(windows)} enable windows, {len(PHASES)} expected")
    if len(clock) < 3:
        raise MeasureError(f"{len(clock)} clock edges seen")
    period = float(np.median(np.diff(clock)))

    figures = {"clock_period_ns": period * 1e9}
    for phase, (start, stop) in zip(PHASES, windows):
        if stop >= time[-1]:
            raise MeasureError(f"EN still high at the end of the run in the {phase} phase")
        inside = packets[(packets > start) & (packets <= stop)]
        if not len(inside):
            raise MeasureError(f"no PKT edge in the {phase} phase")
        terminal = float(inside[-1])
        figures[f"phase_{phase}_ns"] = (terminal - last_clock_before(clock, terminal, f"the {phase} terminal edge")) * 1e9
        figures[f"terminal_to_en_{phase}_ns"] = (stop - terminal) * 1e9
        figures[f"pkt_edges_{phase}"] = len(inside)
    return figures


# ------------------------------------------------------------------ electrode faults

def electrode_fault_figures(waves, packets=64):
    """Clamp peaks, packets, counter and the end of a pulse into a faulty
    electrode. A pulse that never ends is a result here, printed as done = 0."""
    time = vector(waves, "time")
    vdd = float(np.median(vector(waves, "vdd")))
    clock = rising_edges(time, vector(waves, "clk"), vdd)
    edges = rising_edges(time, vector(waves, "pkt"), vdd)
    windows = high_windows(time, vector(waves, "en"), vdd / 2)
    if not windows:
        raise MeasureError("EN never rises")
    if len(windows) > len(PHASES):
        raise MeasureError(f"{len(windows)} enable windows, at most {len(PHASES)} expected")
    s1, s2 = vector(waves, "s1"), vector(waves, "s2")
    started = windows[0][0]

    figures = {
        "s1_peak_v": float(s1[time >= started].max()),
        "s2_peak_v": float(s2[time >= started].max()),
    }
    figures["s_peak_v"] = max(figures["s1_peak_v"], figures["s2_peak_v"])

    counted = {}
    for index, phase in enumerate(PHASES):
        if index >= len(windows):
            counted[phase] = 0
            figures[f"packets_{phase}"] = 0
            continue
        start, stop = windows[index]
        inside = edges[(edges > start) & (edges <= stop + TERMINAL_LAG)]
        counted[phase] = len(inside)
        figures[f"packets_{phase}"] = len(inside)
        figures[f"{phase}_ns"] = (stop - start) * 1e9
        delivered = -integrate(time, vector(waves, "i(vstim)"), start, stop)
        figures[f"vstim_charge_{phase}_pc"] = delivered * 1e12
        if len(inside):
            figures[f"vstim_charge_per_packet_{phase}_pc"] = delivered / len(inside) * 1e12
    in_enable = np.concatenate([edges[(edges > start) & (edges <= stop)] for start, stop in windows])
    figures["most_packets_per_clock"] = most_per_period(np.sort(in_enable), clock)

    figures["en_high_at_end"] = int(windows[-1][1] >= time[-1])
    figures["count_at_end"] = bus_value(waves, time, time[-1], "count", 12, vdd / 2)
    finished = crossings(time, vector(waves, "done"), vdd / 2, rising=True)
    figures["done"] = int(len(finished) > 0)
    if len(finished):
        figures["pulse_ns"] = (float(finished[0]) - started) * 1e9
    figures["error_seen"] = int(vector(waves, "error").max() > vdd / 2)
    figures["complete"] = int(counted["cathodic"] == packets and counted["anodic"] == packets
                              and figures["count_at_end"] == 0 and figures["done"] == 1)

    total = sum(counted.values())
    if total:
        delivered = sum(figures[f"vstim_charge_{phase}_pc"] for phase in PHASES if counted[phase])
        figures["charge_per_packet_pc"] = delivered / total
    return figures


# ------------------------------------------------------------------ electrode range

def electrode_range(runs):
    """Rows of (corner, ohm, figures) with a verdict each. A pulse is metered
    when it completes without an error and its charge per packet lies within
    METERED_SPREAD of that of the corner's highest resistance. An electrode
    whose current lifts S above VREF as soon as a path closes trips at once,
    and each packet then holds the current times the loop delay, well above
    the metered packet."""
    reference = {}
    for corner, ohm, figures in runs:
        if corner not in reference or ohm > reference[corner][0]:
            reference[corner] = (ohm, figures)
    rows = []
    for corner, ohm, figures in sorted(runs, key=lambda run: (run[0], run[1])):
        base_ohm, base = reference[corner]
        if base.get("complete") != 1 or base.get("error_seen") != 0 or "charge_per_packet_pc" not in base:
            raise MeasureError(f"{corner}: the reference electrode of {base_ohm:g} Ohm is not metered")
        ratio = figures["charge_per_packet_pc"] / base["charge_per_packet_pc"] if "charge_per_packet_pc" in figures else None
        metered = int(figures["complete"] == 1 and figures["error_seen"] == 0
                      and ratio is not None and abs(ratio - 1) <= METERED_SPREAD)
        rows.append((corner, ohm, figures, ratio, metered))
    return rows


def range_limits(rows):
    """Smallest metered and largest unmetered resistance at each corner."""
    limits = {}
    for corner, ohm, _, _, metered in rows:
        low, high = limits.get(corner, (None, None))
        if metered and (low is None or ohm < low):
            low = ohm
        if not metered and (high is None or ohm > high):
            high = ohm
        limits[corner] = (low, high)
    return limits


# ------------------------------------------------------------------ power-up

def power_up_figures(waves, r_electrode, c_electrode, vdd_start, vdd_ramp):
    """Electrode charge and the delivered VSTIM and VDDH charge and current
    while the switch supply ramps, while VDD is down and while VDD ramps, and
    the largest drive of either EN gate until VDD is up. Charges are in pC
    and mean currents in uA, positive out of the supply."""
    time = vector(waves, "time")
    vddh = vector(waves, "vddh")
    level = crossings(time, vddh, 0.99 * float(vddh[-1]), rising=True)
    if not len(level):
        raise MeasureError("VDDH never reaches its level")
    settled = float(level[0]) + SETTLE
    ramped = vdd_start + vdd_ramp
    if not settled < vdd_start < ramped < time[-1]:
        raise MeasureError(f"VDDH settles at {settled:.4g} s, VDD ramps from {vdd_start:.4g} "
                           f"to {ramped:.4g} s in a run of {time[-1]:.4g} s")
    if value_at(time, vector(waves, "vdd"), vdd_start) > 0.05 * float(vector(waves, "vdd")[-1]):
        raise MeasureError("VDD is already up when its ramp should begin")

    current = (vector(waves, "e1") - vector(waves, "emid")) / r_electrode
    held = vector(waves, "emid") - vector(waves, "e2")
    supplies = {"vstim": -vector(waves, "i(vstim)"), "vddh": -vector(waves, "i(vddh)")}
    windows = {"hv_ramp": (float(time[0]), settled), "down": (settled, vdd_start), "vdd_ramp": (vdd_start, ramped)}

    figures = {}
    for name, (start, stop) in windows.items():
        figures[f"electrode_charge_{name}_pc"] = integrate(time, current, start, stop) * 1e12
        for supply, delivered in supplies.items():
            charge = integrate(time, delivered, start, stop)
            inside = (time >= start) & (time <= stop)
            figures[f"{supply}_charge_{name}_pc"] = charge * 1e12
            figures[f"{supply}_mean_{name}_ua"] = charge / (stop - start) * 1e6
            figures[f"{supply}_peak_{name}_ua"] = float(np.abs(delivered[inside]).max()) * 1e6
    # the EN switch is a transmission gate, so both of its gates are watched
    figures["en_gate_peak_v"] = float(vector(waves, "xdut.gen")[time <= ramped].max())
    awake = (time >= settled) & (time <= ramped)
    figures["en_pmos_drive_peak_v"] = float((vddh - vector(waves, "xdut.genb"))[awake].max())
    figures["electrode_held_change_pc"] = c_electrode * (value_at(time, held, ramped) - value_at(time, held, float(time[0]))) * 1e12
    return figures


# ------------------------------------------------------------------ command line

def phase_command(folder):
    return clock_phase_figures(read_raw(folder / "waves.raw"))


def fault_command(folder):
    return electrode_fault_figures(read_raw(folder / "waves.raw"))


def power_up_command(folder):
    deck = log_figures(folder / "run.log", ("electrode_ohm", "electrode_farad", "vdd_start_s", "vdd_ramp_s"))
    return power_up_figures(read_raw(folder / "waves.raw"), deck["electrode_ohm"], deck["electrode_farad"],
                            deck["vdd_start_s"], deck["vdd_ramp_s"])


def range_command(folder):
    """The electrode range from every run folder of an electrode_range bench,
    printed as a table. A folder's corner is its name before _r_electrode."""
    runs = []
    for run in sorted(path for path in Path(folder).iterdir() if path.is_dir()):
        if "_r_electrode" not in run.name:
            raise MeasureError(f"{run}: not a run of the electrode range")
        ohm = log_figures(run / "run.log", ("electrode_ohm",))["electrode_ohm"]
        runs.append((run.name.split("_r_electrode")[0], ohm, fault_command(run)))
    if not runs:
        raise MeasureError(f"{folder}: no run folders")
    rows = electrode_range(runs)
    lines = [f"{'corner':<12}{'ohm':>8}{'per clock':>11}{'error':>7}{'complete':>10}"
             f"{'pC/packet':>11}{'of ref':>8}{'metered':>9}"]
    for corner, ohm, figures, ratio, metered in rows:
        share = f"{ratio:8.3f}" if ratio is not None else f"{'-':>8}"
        packet = f"{figures['charge_per_packet_pc']:11.3f}" if "charge_per_packet_pc" in figures else f"{'-':>11}"
        lines.append(f"{corner:<12}{ohm:8.0f}{figures['most_packets_per_clock']:11d}{figures['error_seen']:7d}"
                     f"{figures['complete']:10d}{packet}{share}{metered:9d}")
    for corner, (low, high) in range_limits(rows).items():
        lines.append(f"{corner}: smallest metered {low:g} Ohm, largest aborted or wrongly metered "
                     + (f"{high:g} Ohm" if high is not None else "none"))
    return lines


BENCHES = {"phase": phase_command, "fault": fault_command, "power_up": power_up_command}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of one recorded FLECAM run")
    parser.add_argument("bench", choices=sorted(BENCHES) + ["range"])
    parser.add_argument("--folder", help="run folder, or for range the folder of the runs (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR", "."))
    if arguments.bench == "range":
        try:
            print("\n".join(range_command(folder)))
        except MeasureError as error:
            print(f"records range: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        figures = BENCHES[arguments.bench](folder)
    except MeasureError as error:
        print(f"records {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
