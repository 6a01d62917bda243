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
TRIP_SLACK = 0.25      # V of first-stage difference that re-arms a trip, about half its reset level
SWITCH_ON = 0.5        # V on an hv NMOS gate, below its threshold at every corner
LOOP_LIMIT = 5e-9      # s, longest loop delay a packet may take to reset its plate
SLOPE_SPAN = 1e-9      # s, before a decision, over which the sensed node's slope is taken
FLAT_CELL = "xdut.xcore"  # metering core, which is extracted as one flat subcircuit once drawn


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
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a vector appears twice")
    body = data[mark + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of data, {8 * count * points} announced")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: data not finite or time not rising")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def log_figures(path, names):
    """Values that a deck printed as 'name = value' in its log, for the given names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            try:
                found[words[0].strip()] = float(words[1])
            except ValueError:
                raise MeasureError(f"{path}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no line for {', '.join(missing)}")
    if any(found[name] <= 0 for name in names):
        raise MeasureError(f"{path}: {names} must be positive")
    return found


def vector(waves, name):
    for key in (name.lower(), f"v({name.lower()})"):
        if key in waves:
            return waves[key]
    raise MeasureError(f"no vector {name}")


# ------------------------------------------------------------------ node names

def flat_name(node, cell=FLAT_CELL):
    """The name of a node once cell is extracted flat, where xdut.xcore.x1.n
    becomes xdut.xcore.x1_n. Nodes outside the cell keep their name."""
    node, prefix = node.lower(), cell.lower() + "."
    if not node.startswith(prefix):
        return node
    return prefix + node[len(prefix):].replace(".", "_")


def node(waves, name, cell=FLAT_CELL):
    """Vector of a node by its schematic name or, failing that, by its name in
    the flat extracted cell."""
    names = list(dict.fromkeys((name.lower(), flat_name(name, cell))))
    for candidate in names:
        for key in (candidate, f"v({candidate})"):
            if key in waves:
                return waves[key]
    raise MeasureError(f"no vector {' nor '.join(names)}")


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

def trips(waves, time):
    """(time, path) of every comparator trip, in time order. A trip is the
    moment the comparator's first stage balances (trip1, trip2: d2 - d1 rising
    through zero), so it carries the comparator's own offset and needs no
    crossing of VREF by the sensed node."""
    found = [(float(when), path) for path in (0, 1)
             for when in crossings(time, vector(waves, f"trip{path + 1}"), 0.0, rising=True, rearm=TRIP_SLACK)]
    return sorted(found)


def decisions(waves, path):
    """Times at which one comparator's output rises through half of VDD."""
    half = float(np.median(vector(waves, "vdd"))) / 2
    return crossings(vector(waves, "time"), vector(waves, f"out{path}"), half, rising=True, rearm=half / 2)


def input_crossing(time, sensed, level, after, before):
    """Last rising crossing of level by a sensed node between two times, the
    later being its comparator's decision. A crossing counts only after the
    node has been VREF_SLACK below level, and the last one is taken, so that
    the charge shared from RET when the path closed is not taken for the
    ramp. Ringing after the old ST opens comes after the decision."""
    crossed = crossings(time, sensed, level, rising=True, rearm=VREF_SLACK)
    crossed = crossed[(crossed > after) & (crossed < before)]
    if not len(crossed):
        raise MeasureError(f"the sensed node never crosses {level:.4g} V between {after:.4g} and {before:.4g} s")
    return float(crossed[-1])


def loop_figures(waves, r_electrode, offsets=(0.0, 0.0), first_swap=3, last_swap=8):
    """Figures of the swaps first_swap to last_swap. The loop delay runs from
    the old path's sensed node crossing VREF plus that comparator's offset
    (zero at a corner), before the comparator's output rises, to the new
    plate rising 3 mV."""
    time = vector(waves, "time")
    vdd = float(np.median(vector(waves, "vdd")))
    decided = [decisions(waves, path) for path in (1, 2)]
    level = float(np.median(vector(waves, "vref")))
    sensed = [vector(waves, "s1"), vector(waves, "s2")]
    plates = [vector(waves, "c1"), vector(waves, "c2")]
    steer = [vector(waves, "gst1"), vector(waves, "gst2")]
    reset = [vector(waves, "grs1"), vector(waves, "grs2")]
    current = (vector(waves, "e1") - vector(waves, "emid")) / r_electrode

    swaps = trips(waves, time)
    if len(swaps) < last_swap:
        raise MeasureError(f"{len(swaps)} swaps seen, {last_swap} needed")
    if any(a[1] == b[1] for a, b in zip(swaps[first_swap - 1:last_swap], swaps[first_swap:last_swap])):
        raise MeasureError("two trips of one comparator in a row")

    delays, from_trip, gaps, offs, margins = [], [], [], [], []
    for index in range(first_swap - 1, last_swap):
        (began, _), (when, old) = swaps[index - 1], swaps[index]
        new = 1 - old
        before = value_at(time, plates[new], when - 1e-9)
        rise = crossings(time, plates[new], before + 3e-3, rising=True)
        rise = rise[rise > when]
        if not len(rise):
            raise MeasureError(f"path {new + 1} never rises after the swap at {when:.4g} s")
        decision = _after(decided[old], began, f"comparator {old + 1} decision")
        crossed = input_crossing(time, sensed[old], level + offsets[old], began, decision)
        delays.append(rise[0] - crossed)
        from_trip.append(rise[0] - when)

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
    pulses = [stop - start for start, stop in high_windows(time, vector(waves, "pkt"), vdd / 2)
              if first <= start <= last]
    if not pulses:
        raise MeasureError("no PKT pulse between the measured swaps")

    return {
        "delay_ns": max(delays) * 1e9,
        "delay_trip_ns": max(from_trip) * 1e9,
        "gap_ns": max(gaps) * 1e9,
        "t_off_ns": max(offs) * 1e9,
        "charge_pc": packet_charge(time, current, first, last, last_swap - first_swap) * 1e12,
        "break_margin_ns": min(margins) * 1e9,
        "pkt_width_ns": min(pulses) * 1e9,
    }


def decision_levels(waves, path):
    """Level of the sensed node above VREF, and its slope in V/s, at each
    rising edge of one comparator's output through half of VDD with that node
    above half of VREF, which leaves out an edge at wake-up."""
    time = vector(waves, "time")
    level = float(np.median(vector(waves, "vref")))
    sensed = vector(waves, f"s{path}")
    found = []
    for when in decisions(waves, path):
        here = value_at(time, sensed, when)
        if here > level / 2:
            found.append((here - level, (here - value_at(time, sensed, when - SLOPE_SPAN)) / SLOPE_SPAN))
    return found


def comparator_offsets(slow, fast):
    """Offset (V) and lag (s) of each comparator, and the slope of its sensed
    node in the offset run (V/s). The offset is the static input at which the
    output passes half of VDD. On a ramp the output passes it one lag after
    the input passes VREF plus the offset, so the sensed node then stands
    above that by the lag times its slope. The first decision of the slow
    offset run and the median decision of the loop run give both. The output
    is read rather than the first stage's balance, because the second
    stage's own offset moves the decision under mismatch."""
    offsets, lags, slopes = [], [], []
    for path in (1, 2):
        slow_levels, fast_levels = decision_levels(slow, path), decision_levels(fast, path)
        if not slow_levels:
            raise MeasureError(f"comparator {path} never decides in the offset run")
        if not fast_levels:
            raise MeasureError(f"comparator {path} never decides in the loop run")
        above_slow, slope_slow = slow_levels[0]
        above_fast, slope_fast = np.median(np.array(fast_levels), axis=0)
        if slope_fast < 2 * slope_slow:
            raise MeasureError(f"S{path} rises at {slope_slow * 1e-6:.3g} mV/ns in the offset run, "
                               f"not below half its {slope_fast * 1e-6:.3g} mV/ns in the loop run")
        lag = (above_fast - above_slow) / (slope_fast - slope_slow)
        offsets.append(above_slow - lag * slope_slow)
        lags.append(lag)
        slopes.append(slope_slow)
    return offsets, lags, slopes


def packet_charge(time, current, first, last, packets):
    return abs(integrate(time, current, first, last)) / packets


def charge_slope(waves, lower, r_electrode, step, first_swap=3, least_swap=8):
    """Change of packet charge per volt of stimulation rail, in fC/V, from two
    runs whose rails differ by step. Every packet from first_swap on that both
    runs complete is used, in an even number, so that each path counts equally
    and the timing grain of single trips averages out."""
    runs = []
    for run in (waves, lower):
        time = vector(run, "time")
        swaps = trips(run, time)
        if len(swaps) < least_swap:
            raise MeasureError(f"{len(swaps)} swaps seen, {least_swap} needed")
        current = (vector(run, "e1") - vector(run, "emid")) / r_electrode
        runs.append((time, current, swaps))
    last_swap = min(len(swaps) for _, _, swaps in runs)
    last_swap -= (last_swap - first_swap) % 2
    charges = []
    for time, current, swaps in runs:
        first, last = swaps[first_swap - 1][0], swaps[last_swap - 1][0]
        charges.append(packet_charge(time, current, first, last, last_swap - first_swap))
    return (charges[0] - charges[1]) / step * 1e15


def _after(times, when, what):
    later = times[times > when]
    if not len(later):
        raise MeasureError(f"{what} not seen after {when:.4g} s")
    return float(later[0])


# ------------------------------------------------------------------ pulse bench

def plate_resets(waves, time, level):
    """Times at which a plate holding a packet is reset: its RS gate rises
    while the plate is above half of VREF. Every packet ends so, whatever the
    comparator offset, and the reset of an empty plate under RUN low does not."""
    found = []
    for path in (1, 2):
        plate = vector(waves, f"c{path}")
        for when in crossings(time, vector(waves, f"grs{path}"), SWITCH_ON, rising=True):
            if value_at(time, plate, when) > 0.5 * level:
                found.append(float(when))
    return np.sort(np.array(found))


def pulse_figures(waves, r_electrode, c_electrode, packets=64):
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

    # packets in the waveform; the last one's reset may follow EN by a loop delay
    resets = plate_resets(waves, time, level)
    cathodic = count_in(resets, [(cathodic_start, cathodic_stop + LOOP_LIMIT)])
    anodic = count_in(resets, [(anodic_start, anodic_stop + LOOP_LIMIT)])
    late = count_in(resets, [(cathodic_stop + LOOP_LIMIT, anodic_start), (anodic_stop + LOOP_LIMIT, end)])

    # counter read after each phase
    after_cathodic = bus_value(waves, time, anodic_start - 10e-9, "count", 12, vdd / 2)
    after_anodic_count = bus_value(waves, time, end, "count", 12, vdd / 2)
    count_error = abs(after_cathodic - cathodic) + abs((after_cathodic - after_anodic_count) - anodic)
    complete = int(cathodic == packets and anodic == packets and after_anodic_count == 0)

    # electrode charge
    e1, e2, emid = vector(waves, "e1"), vector(waves, "e2"), vector(waves, "emid")
    current = (e1 - emid) / r_electrode
    held = emid - e2
    residual = c_electrode * (value_at(time, held, end) - value_at(time, held, cathodic_start))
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
# The decks print their electrode and rail step as 'name = value' in run.log,
# so a bench with another electrode is measured with its own values.
ELECTRODE = ("electrode_ohm", "electrode_farad")


# The loop deck writes the node voltages it saved, under the names of either
# netlist, and the figures are taken from short names.
LOOP_NODES = {
    "vdd":  "vdd",             "vref": "vref",            "pkt":  "pkt",
    "e1":   "e1",              "emid": "emid",
    "s1":   "xdut.xcore.s1",   "s2":   "xdut.xcore.s2",
    "c1":   "xdut.xcore.c1",   "c2":   "xdut.xcore.c2",
    "gst1": "xdut.xcore.gst1", "gst2": "xdut.xcore.gst2",
    "grs1": "xdut.xcore.grs1", "grs2": "xdut.xcore.grs2",
    "out1": "xdut.xcore.out1", "out2": "xdut.xcore.out2",
}
TRIP_NODES = {
    "trip1": ("xdut.xcore.xcmp1.d2", "xdut.xcore.xcmp1.d1"),
    "trip2": ("xdut.xcore.xcmp2.d2", "xdut.xcore.xcmp2.d1"),
}
LOOP_RUN = ("vdd", "vref", "pkt", "e1", "emid", "s1", "s2", "c1", "c2", "gst1", "gst2", "grs1", "grs2",
            "out1", "out2", "trip1", "trip2")
LOW_RAIL = ("e1", "emid", "trip1", "trip2")
DECISIONS = ("vdd", "vref", "s1", "s2", "out1", "out2")


def loop_vectors(waves, names=LOOP_RUN):
    found = {"time": vector(waves, "time")}
    for name in names:
        if name in TRIP_NODES:
            plus, minus = TRIP_NODES[name]
            found[name] = node(waves, plus) - node(waves, minus)
        else:
            found[name] = node(waves, LOOP_NODES[name])
    return found


def loop_command(folder, offsets=False, sample=False):
    """Loop figures of a run. With offsets, the comparator offsets come from
    the deck's offset run and are printed; the loop delay starts at VREF plus
    each comparator's offset in a mismatch sample, and at VREF at a corner."""
    deck = log_figures(folder / "run.log", ELECTRODE + ("stim_step_v",))
    raw = read_raw(folder / "waves.raw")
    waves = loop_vectors(raw)
    lower = loop_vectors(read_raw(folder / "waves_low.raw"), LOW_RAIL)
    shift, extra = (0.0, 0.0), {}
    if offsets:
        slow = loop_vectors(read_raw(folder / "waves_offset.raw"), DECISIONS)
        found, lags, slopes = comparator_offsets(slow, loop_vectors(raw, DECISIONS))
        extra = {"offset1_mv": found[0] * 1e3, "offset2_mv": found[1] * 1e3,
                 "comparator_lag_ns": max(lags) * 1e9, "offset_ramp_mv_per_ns": max(slopes) * 1e-6}
        if sample:
            shift = tuple(found)
    elif sample:
        raise MeasureError("a mismatch sample needs its comparators' offsets from the deck's offset run")
    figures = loop_figures(waves, deck["electrode_ohm"], shift)
    figures["charge_slope_fc_per_v"] = charge_slope(waves, lower, deck["electrode_ohm"], deck["stim_step_v"])
    return figures | extra


def pulse_command(folder):
    deck = log_figures(folder / "run.log", ELECTRODE)
    return pulse_figures(read_raw(folder / "waves.raw"), deck["electrode_ohm"], deck["electrode_farad"])


def wake_command(folder):
    return wake_figures(read_raw(folder / "waves.raw"))


BENCHES = {"loop": loop_command, "pulse": pulse_command, "wake": wake_command}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of one FLECAM bench run")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--offsets", action="store_true",
                        help="loop: read the comparator offsets from waves_offset.raw")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR", "."))

    # signoff sets SIGNOFF_SEED in a mismatch sample only
    options = {}
    if arguments.bench == "loop":
        options = {"offsets": arguments.offsets, "sample": bool(os.environ.get("SIGNOFF_SEED"))}
    elif arguments.offsets:
        parser.error("--offsets belongs to the loop bench")
    try:
        figures = BENCHES[arguments.bench](folder, **options)
    except MeasureError as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
