#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# blocks.py    Block runs that give the error model its parameters
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError, crossings, integrate, node, value_at, vector

ROOT = Path(__file__).resolve().parent.parent
BLOCK_DECKS = ROOT / "benches" / "model"
SWITCH_ON = measure.SWITCH_ON


# ------------------------------------------------------------------ runs

class Run:
    """One corner or sample: the header and cells that signoff wrote, and the
    folder where every block deck is run."""

    def __init__(self, folder=None, header=None, netlist=None):
        self.folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
        self.header = Path(header or _required("SIGNOFF_HEADER"))
        self.netlist = Path(netlist or _required("SIGNOFF_NETLIST"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
        self.cpu_seconds = 0.0

    def deck(self, name, levels=(), replace=None):
        """Writes block deck NAME into its own folder, with the header, the
        cells and the SPICE levels it needs included after its title line."""
        source = BLOCK_DECKS / f"{name}.sp"
        if not source.is_file():
            raise MeasureError(f"{source}: no such deck")
        lines = source.read_text().splitlines()
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        includes = [f".include {self.header}", f".include {self.netlist}"]
        for level in levels:
            includes.append(f".include {self._level(level, folder, replace)}")
        for key, value in (replace or {}).items():
            lines = [line.replace(key, value) for line in lines]
        (folder / "run.sp").write_text("\n".join(lines[:1] + includes + lines[1:]) + "\n")
        return folder

    def simulate(self, name, levels=(), replace=None, stopped=False):
        folder = self.deck(name, levels, replace)
        spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        if not spiceinit.is_file():
            raise MeasureError(f"{spiceinit}: no such file")
        # One thread a run, because the machine is shared.
        (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
        environment = dict(os.environ, PDK="ihp-sg13g2")
        with open(folder / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT).returncode
        text = (folder / "run.log").read_text(errors="replace")
        self.cpu_seconds += cpu_seconds(text)
        if status != 0 or _failed(text):
            raise MeasureError(f"block run {name} failed (see {folder / 'run.log'})")
        # A run ended by its stop condition says it was interrupted, and any other end is a failure.
        if stopped and not re.search(r"condition met: stop", text):
            raise MeasureError(f"block run {name} never met its stop condition")
        if not stopped and re.search(r"simulation interrupted", text):
            raise MeasureError(f"block run {name} was interrupted")
        return folder

    def _level(self, level, folder, replace):
        """A SPICE level of the macro without its own include of the core,
        whose cells come from the netlist that signoff wrote."""
        text = (ROOT / "spice" / level).read_text()
        text = re.sub(r"(?im)^\.include\s+flecam_core\.spice\s*$", "", text)
        text = text.replace("$ROOT", str(ROOT))
        for key, value in (replace or {}).items():
            text = text.replace(key, value)
        target = folder / level
        target.write_text(text)
        return target


def rail():
    return float(_required("SIGNOFF_RAIL"))


def vddh():
    return float(_required("SIGNOFF_VDDH"))


def _required(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set")
    return value


# ngspice exits 0 after many errors, so the log is read too.
FAILURES = re.compile(r"^\s*(error|fatal)|timestep too small|singular matrix"
                      r"|could not find|unknown subckt|no such vector|run simulation\(s\) aborted",
                      re.IGNORECASE | re.MULTILINE)


def _failed(text):
    return bool(FAILURES.search(text))


def cpu_seconds(text):
    """Total analysis time that ngspice's 'rusage time' printed, summed."""
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    return sum(float(value) for value in found)


def log_values(folder, names):
    """'name = value' lines of a block run's log, each required."""
    found = {}
    for line in (Path(folder) / "run.log").read_text(errors="replace").splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip().lower() in names:
            try:
                found[words[0].strip().lower()] = float(words[1].split()[0])
            except (ValueError, IndexError):
                raise MeasureError(f"{folder}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{folder}: no value for {', '.join(missing)}")
    return found


# ------------------------------------------------------------------ packet run

PACKET_NODES = {
    "vdd": "vdd", "vref": "vref", "vstim": "vstim", "pkt": "pkt", "en": "en",
    "e1": "e1", "e2": "e2", "emid": "emid", "top": "xdut.top", "ret": "xdut.ret", "gen": "xdut.gen",
    "s1": "xdut.xcore.s1", "s2": "xdut.xcore.s2", "c1": "xdut.xcore.c1", "c2": "xdut.xcore.c2",
    "gst1": "xdut.xcore.gst1", "gst2": "xdut.xcore.gst2",
    "grs1": "xdut.xcore.grs1", "grs2": "xdut.xcore.grs2", "pkt_seq": "pkt_seq",
}


def packet_vectors(waves):
    found = {"time": vector(waves, "time")}
    for short, full in PACKET_NODES.items():
        found[short] = node(waves, full)
    for name, (plus, minus) in measure.TRIP_NODES.items():
        found[name] = node(waves, plus) - node(waves, minus)
    return found


def packet_parameters(waves, r_electrode, capacitance, first_swap=3):
    """Parameters of the steady packet of each path, the first packet, the
    terminal delay and the drain, from a run with EN and RUN held high for
    some packets and then dropped together. capacitance is the unit
    capacitor's value of each path at this corner, from its own block run."""
    time = waves["time"]
    vdd = float(np.median(waves["vdd"]))
    current = (waves["e1"] - waves["emid"]) / r_electrode
    enable = measure.high_windows(time, waves["en"], vdd / 2)
    if len(enable) != 1:
        raise MeasureError(f"{len(enable)} enable windows, 1 expected")
    start, stop = enable[0]
    swaps = [(when, path) for when, path in measure.trips(waves, time) if start < when < stop]
    if len(swaps) < first_swap + 4:
        raise MeasureError(f"{len(swaps)} swaps while enabled, {first_swap + 4} needed")
    plates = [waves["c1"], waves["c2"]]
    sensed = [waves["s1"], waves["s2"]]
    steer = [waves["gst1"], waves["gst2"]]

    # steady packets of each path
    trip_levels, offs, injections = ([], []), ([], []), ([], [])
    for when, path in swaps[first_swap - 1:-1]:
        opened = _after(crossings(time, steer[path], SWITCH_ON, rising=False), when, "ST opening")
        offs[path].append(opened - when)
        trip_levels[path].append(value_at(time, sensed[path], when))
        # The plate settles within 0.2 ns of its ST opening, before RS closes
        # (break_margin above 0.2 ns), so the step there is the injected charge.
        plate = value_at(time, plates[path], opened)
        settled = value_at(time, plates[path], opened + 0.2e-9)
        injections[path].append(capacitance[path] * (plate - settled))
    if not all(offs):
        raise MeasureError("steady packets seen on one path only")
    first, last = swaps[first_swap - 1][0], swaps[-1][0]
    packets = len(swaps) - first_swap
    steady = abs(integrate(time, current, first, last)) / packets
    steady_current = abs(integrate(time, current, first, last)) / (last - first)

    # first packet, from EN closing to its ST opening
    opened = _after(crossings(time, steer[swaps[0][1]], SWITCH_ON, rising=False), swaps[0][0],
                    "first ST opening")
    first_charge = abs(integrate(time, current, start, opened))
    ret_level = value_at(time, waves["ret"], opened - 0.05e-9)

    # trip to PKT at the sequencer's output buffer
    rises = crossings(time, waves["pkt_seq"], vdd / 2, rising=True)
    pkt_delays = [_after(rises, when, "PKT edge") - when for when, _ in swaps[first_swap - 1:-1]]

    # EN pin to EN switch opening, then the drain to the end of the run
    gate_falls = crossings(time, waves["gen"], 0.5 * float(np.median(waves["vstim"])), rising=False)
    gate_falls = gate_falls[gate_falls > stop - 1e-9]
    if not len(gate_falls):
        raise MeasureError("EN switch never opens")
    opened_en = float(gate_falls[0])
    drain = abs(integrate(time, current, opened_en, float(time[-1])))
    high = value_at(time, waves["e2"], opened_en) - value_at(time, waves["e1"], float(time[-1]))

    return {
        "trip_level_v": [float(np.mean(levels)) for levels in trip_levels],
        "t_off_s": [float(np.mean(values)) for values in offs],
        "injection_c": [float(np.mean(values)) for values in injections],
        "steady_packet_c": steady,
        "steady_current_a": steady_current,
        "first_packet_c": first_charge,
        "ret_level_v": ret_level,
        "pkt_delay_s": float(np.mean(pkt_delays)),
        "en_delay_s": opened_en - stop,
        "drain_c": drain,
        "high_level_v": high,
    }


def _after(times, when, what):
    later = times[times > when]
    if not len(later):
        raise MeasureError(f"{what} not seen after {when:.4g} s")
    return float(later[0])
