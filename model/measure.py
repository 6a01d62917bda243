#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure.py    Waveform figures of the FLECAM benches
# ------------------------------------------------------------------------------
"""Reads the binary raw file that a bench writes and prints its figures as
'name = value'. A figure that cannot be found is not printed, and the command
exits with status 1, so that no stale or invented value reaches a row."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

VREF_SLACK = 0.05      # V below VREF that re-arms a crossing
SWITCH_ON = 0.5        # V on an hv NMOS gate, below its threshold at every corner
R_ELECTRODE = 10e3     # Ohm
C_ELECTRODE = 100e-9   # F


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------ raw file

def read_raw(path):
    """The vectors of an ngspice binary raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise MeasureError(f"{path}: no binary section")
    head = data[:mark].decode("ascii", errors="replace").split("\n")
    fields = {}
    names = []
    in_variables = False
    for line in head:
        if in_variables:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append(words[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header has no variable or point count") from None
    if fields.get("flags", "") != "real":
        raise MeasureError(f"{path}: only real data is read, not {fields.get('flags')!r}")
    if count != len(names) or count < 2 or names[0] != "time":
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} announced")
    body = data[mark + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data, {8 * count * points} announced")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: data not finite or time not rising")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def vector(waves, name):
    for key in (name.lower(), f"v({name.lower()})"):
        if key in waves:
            return waves[key]
    raise MeasureError(f"no vector {name}")


# ------------------------------------------------------------------ primitives

def crossings(time, value, level, rising=True, rearm=0.0):
    """Times at which value passes level in one direction, linearly interpolated.
    After a crossing, the next one counts only once value has gone back past
    level by rearm."""
    sign = 1.0 if rising else -1.0
    shifted = sign * (np.asarray(value) - level)
    found = []
    armed = shifted[0] < 0
    for index in range(1, len(shifted)):
        if not armed:
            armed = shifted[index] < -rearm
            continue
        if shifted[index - 1] < 0 <= shifted[index]:
            fraction = -shifted[index - 1] / (shifted[index] - shifted[index - 1])
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(found)


def value_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:.4g} s lies outside the run")
    return float(np.interp(when, time, value))


def integrate(time, value, start, stop):
    """Trapezoidal integral of value from start to stop."""
    if not time[0] <= start <= stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([value_at(time, value, start)], value[inside], [value_at(time, value, stop)]))
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)))


def high_windows(time, value, level):
    """(start, stop) of every stretch where value is above level; an open end stops at the run's end."""
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    starts = list(rises)
    if value[0] >= level:
        starts.insert(0, time[0])
    windows = []
    for start in starts:
        later = falls[falls > start]
        windows.append((start, float(later[0]) if len(later) else float(time[-1])))
    return windows


def count_in(times, windows):
    return int(sum(np.count_nonzero((times >= start) & (times <= stop)) for start, stop in windows))


def bus_value(waves, time, when, prefix, width, level):
    """Unsigned value of the bus prefix0..prefix{width-1} at one time."""
    total = 0
    for bit in range(width):
        if value_at(time, vector(waves, f"{prefix}{bit}"), when) > level:
            total |= 1 << bit
    return total


# ------------------------------------------------------------------ loop bench

def loop_figures(waves, first_swap=3, last_swap=8):
    time = vector(waves, "time")
    vref = vector(waves, "vref")
    caps = [vector(waves, "c1"), vector(waves, "c2")]
    steer = [vector(waves, "gst1"), vector(waves, "gst2")]
    reset = [vector(waves, "grs1"), vector(waves, "grs2")]
    current = (vector(waves, "e1") - vector(waves, "emid")) / R_ELECTRODE
    level = float(np.median(vref))

    # swaps in time order, each with the path that crossed
    swaps = sorted([(float(when), path) for path in (0, 1)
                    for when in crossings(time, caps[path], level, rising=True, rearm=VREF_SLACK)])
    if len(swaps) < last_swap:
        raise MeasureError(f"{len(swaps)} swaps seen, {last_swap} needed")

    delays, gaps, offs, margins = [], [], [], []
    for when, old in swaps[first_swap - 1:last_swap]:
        new = 1 - old
        before = value_at(time, caps[new], when - 1e-9)
        rise = crossings(time, caps[new], before + 3e-3, rising=True)
        rise = rise[rise > when]
        if not len(rise):
            raise MeasureError(f"path {new + 1} never rises after the swap at {when:.4g} s")
        delays.append(rise[0] - when)

        reference = abs(value_at(time, current, when - 1e-9))
        window = (time > when - 1e-9) & (time < rise[0] + 2e-9)
        low = np.abs(current[window]) < 0.5 * reference
        steps = np.diff(time[window])
        gaps.append(float(np.sum(steps[low[:-1]])) if len(steps) else 0.0)

        old_off = _after(crossings(time, steer[old], SWITCH_ON, rising=False), when, "old ST off")
        offs.append(old_off - when)
        new_reset_off = _after(crossings(time, reset[new], SWITCH_ON, rising=False), when - 2e-9, "new RS off")
        new_steer_on = _after(crossings(time, steer[new], SWITCH_ON, rising=True), when, "new ST on")
        old_reset_on = _after(crossings(time, reset[old], SWITCH_ON, rising=True), when, "old RS on")
        margins += [new_steer_on - new_reset_off, old_reset_on - old_off, new_steer_on - old_off]

    first, last = swaps[first_swap - 1][0], swaps[last_swap - 1][0]
    charge = abs(integrate(time, current, first, last)) / (last_swap - first_swap)
    return {
        "delay_ns": max(delays) * 1e9,
        "gap_ns": max(gaps) * 1e9,
        "t_off_ns": max(offs) * 1e9,
        "charge_pc": charge * 1e12,
        "break_margin_ns": min(margins) * 1e9,
    }


def _after(times, when, what):
    later = times[times > when]
    if not len(later):
        raise MeasureError(f"{what} not seen after {when:.4g} s")
    return float(later[0])


# ------------------------------------------------------------------ pulse bench

def pulse_figures(waves, packets=64):
    time = vector(waves, "time")
    vdd = float(np.median(vector(waves, "vdd")))
    level = float(np.median(vector(waves, "vref")))
    enable = high_windows(time, vector(waves, "en"), vdd / 2)
    shorts = high_windows(time, vector(waves, "short"), vdd / 2)
    if len(enable) != 2:
        raise MeasureError(f"{len(enable)} enable windows, 2 expected")
    (cathodic_start, cathodic_stop), (anodic_start, anodic_stop) = enable
    after_anodic = [start for start, _ in shorts if start > anodic_stop]
    if not after_anodic:
        raise MeasureError("no short after the anodic phase")
    end = after_anodic[0]

    # packets in the waveform
    edges = np.sort(np.concatenate([crossings(time, vector(waves, name), level, rising=True, rearm=VREF_SLACK)
                                    for name in ("c1", "c2")]))
    cathodic = count_in(edges, [(cathodic_start, cathodic_stop)])
    anodic = count_in(edges, [(anodic_start, anodic_stop)])
    late = count_in(edges, [(cathodic_stop, anodic_start), (anodic_stop, end)])

    # counter read after each phase
    after_cathodic = bus_value(waves, time, anodic_start - 10e-9, "count", 12, vdd / 2)
    after_anodic_count = bus_value(waves, time, end, "count", 12, vdd / 2)
    count_error = abs(after_cathodic - cathodic) + abs((after_cathodic - after_anodic_count) - anodic)
    complete = int(cathodic == packets and anodic == packets and after_anodic_count == 0)

    # electrode charge
    e1, e2, emid = vector(waves, "e1"), vector(waves, "e2"), vector(waves, "emid")
    current = (e1 - emid) / R_ELECTRODE
    held = emid - e2
    residual = C_ELECTRODE * (value_at(time, held, end) - value_at(time, held, cathodic_start))
    delivered_cathodic = integrate(time, current, cathodic_start, anodic_start)
    delivered_anodic = integrate(time, current, anodic_start, end)

    # power while pulsing, less the electrode's own
    supplied = np.zeros_like(time)
    for node, source in (("vdd", "i(vdd)"), ("vddh", "i(vddh)"), ("vstim_source", "i(vstim)")):
        supplied -= vector(waves, node) * vector(waves, source)
    electrode = (e1 - e2) * current
    energy, duration = 0.0, 0.0
    for start, stop in enable:
        energy += integrate(time, supplied, start, stop) - integrate(time, electrode, start, stop)
        duration += stop - start

    return {
        "residual_pc": residual * 1e12,
        "count_error": count_error,
        "complete": complete,
        "packets_after_terminal": late,
        "power_mw": energy / duration * 1e3,
        "delivered_cathodic_pc": abs(delivered_cathodic) * 1e12,
        "delivered_anodic_pc": abs(delivered_anodic) * 1e12,
        "packets_cathodic": cathodic,
        "packets_anodic": anodic,
        "count_after_cathodic": after_cathodic,
        "count_after_anodic": after_anodic_count,
    }


# ------------------------------------------------------------------ wake bench

def wake_figures(waves):
    time = vector(waves, "time")
    vdd = float(np.median(vector(waves, "vdd")))
    release = crossings(time, vector(waves, "pd"), vdd / 2, rising=False)
    if len(release) != 1:
        raise MeasureError(f"{len(release)} power-down releases, 1 expected")
    decision = crossings(time, vector(waves, "out1"), vdd / 2, rising=True)
    decision = decision[decision > release[0]]
    if not len(decision):
        raise MeasureError("no decision after the release")
    wrong = crossings(time, vector(waves, "out2"), vdd / 2, rising=True)
    pulses = crossings(time, vector(waves, "pkt"), vdd / 2, rising=True)
    return {
        "wake_ns": (decision[0] - release[0]) * 1e9,
        "spurious": max(len(pulses) - 1, 0) + len(wrong),
    }


# ------------------------------------------------------------------ command line

BENCHES = {"loop": loop_figures, "pulse": pulse_figures, "wake": wake_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of one FLECAM bench run")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--raw", help="raw file (default: $SIGNOFF_DIR/waves.raw)")
    arguments = parser.parse_args(argv)
    raw = arguments.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.raw")
    try:
        figures = BENCHES[arguments.bench](read_raw(raw))
    except MeasureError as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
