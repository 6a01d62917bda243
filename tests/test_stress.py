# ------------------------------------------------------------------------------
# test_stress.py    Known-answer tests of the device stress check
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stress"
sys.path.insert(0, str(ROOT / "model"))

import flat_netlist  # noqa: E402
import stress  # noqa: E402
from rawfile import write_raw  # noqa: E402

NS = 1e-9
TIME = np.arange(0, 40 * NS, 0.02 * NS)


def pulse(level, start, width, edge=0.02 * NS):
    """Trapezoid from 0 to level, at level for width, edges of edge."""
    return level * np.clip(np.minimum((TIME - start) / edge + 1, (start + width - TIME) / edge + 1), 0, 1)


def quiet_waves():
    """Node voltages of the synthetic macro in tests/cases/stress, all at zero."""
    zero = np.zeros_like(TIME)
    return {"time": TIME, "v(vdd)": zero, "v(vddh)": zero, "v(in)": zero, "xdut.a": zero, "xdut.c": zero,
            "xdut.b": zero, "v(xdut.xinner.n)": zero, "xdut.xinner.e": zero}


def flat_waves(waves):
    """The same node voltages under their names in macro_flat.sp."""
    return {name.replace("xinner.", "xinner_"): values for name, values in waves.items()}


def known_waves():
    waves = quiet_waves()
    waves["xdut.a"] = pulse(1.3, 5 * NS, 2 * NS)
    waves["v(xdut.xinner.n)"] = -pulse(3.1, 20 * NS, 3 * NS)
    waves["v(in)"] = 1.0 + pulse(2.0, 30 * NS, 0.9 * NS, edge=0.001 * NS)
    return waves


KNOWN = {"stress_lv_v": 1.3, "stress_hv_v": 3.1}


def run(tmp_path, waves, netlist="macro.sp", flat=None):
    write_raw(tmp_path / "stress.raw", waves)
    options = ["--flat", flat] if flat else []
    return subprocess.run([sys.executable, str(ROOT / "model/stress.py"), "--netlist", str(CASES / netlist),
                           "--raw", str(tmp_path / "stress.raw"), *options], capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in done.stdout.splitlines()}


# ------------------------------------------------------------------ held level

def test_held_level_of_a_plateau():
    level, start = stress.held(TIME, pulse(2.0, 10 * NS, 1.5 * NS))
    assert level == pytest.approx(2.0, abs=0.01)
    assert 10 * NS <= start <= 10.5 * NS


def test_held_level_reaches_half_way_down_a_slow_ramp():
    ramp = np.interp(TIME, [0, 10 * NS, 20 * NS], [0.0, 4.0, 0.0])
    assert stress.held(TIME, ramp)[0] == pytest.approx(4.0 * 9.5 / 10, abs=0.01)


def test_negative_difference_counts_by_magnitude():
    assert stress.held(TIME, -pulse(2.0, 10 * NS, 1.5 * NS))[0] == pytest.approx(2.0, abs=0.01)


def test_short_spike_does_not_count():
    wave = 1.0 + pulse(2.0, 10 * NS, 0.9 * NS, edge=0.001 * NS)
    assert stress.held(TIME, wave)[0] == pytest.approx(1.0, abs=0.01)


def test_sliding_minimum_against_a_plain_loop():
    values = np.random.default_rng(7).normal(size=300)
    for width in (1, 2, 5, 64, 100, 300):
        expected = [values[index:index + width].min() for index in range(len(values) - width + 1)]
        assert np.array_equal(stress.sliding_minimum(values, width), expected)


# ------------------------------------------------------------------ netlist

def test_hierarchy_resolves_ports_and_ground():
    devices = stress.flatten(*stress.read_netlist([CASES / "macro.sp"]))
    found = {path: (model, terminals) for path, model, terminals in devices}
    assert list(found) == ["xdut.xm1", "xdut.xm2", "xdut.xinner.xm3", "xdut.xinner.xm4"]
    assert found["xdut.xm1"] == ("sg13_lv_nmos", {"d": "xdut.a", "g": "in", "s": "0", "b": "0"})
    assert found["xdut.xm2"][1] == {"d": "xdut.c", "g": "vdd", "s": "vdd", "b": "vdd"}
    assert found["xdut.xinner.xm3"] == ("sg13_hv_nmos", {"d": "xdut.b", "g": "xdut.xinner.n", "s": "0", "b": "0"})
    assert found["xdut.xinner.xm4"][1]["s"] == "vddh"


def test_save_lines_hold_every_node():
    devices = stress.flatten(*stress.read_netlist([CASES / "macro.sp"]))
    text = " ".join(stress.save_lines(devices))
    for node in ("in", "vdd", "vddh", "xdut.a", "xdut.b", "xdut.c", "xdut.xinner.n", "xdut.xinner.e"):
        assert f"v({node})" in text
    assert "v(0)" not in text


@pytest.mark.parametrize("line", ["xm9 a b sg13_lv_nmos w=1u", "m1 a b c d nmos", "xm9 a b c d missing_cell"])
def test_garbled_line_fails(tmp_path, line):
    text = (CASES / "macro.sp").read_text().replace("* spare line\n", line + "\n")
    (tmp_path / "garbled.sp").write_text(text)
    with pytest.raises(stress.StressError):
        stress.flatten(*stress.read_netlist([tmp_path / "garbled.sp"]))


# ------------------------------------------------------------------ command line

def test_known_answer(tmp_path):
    assert figures(run(tmp_path, known_waves())) == pytest.approx(KNOWN, abs=0.01)


@pytest.mark.parametrize("first_is_worse", [True, False])
def test_worst_device_in_either_order(tmp_path, first_is_worse):
    waves = quiet_waves()
    high, low = (2.5, 1.9) if first_is_worse else (1.9, 2.5)
    waves["xdut.a"] = pulse(high, 25 * NS, 2 * NS)
    waves["xdut.c"] = pulse(low, 5 * NS, 2 * NS)
    waves["xdut.b"] = pulse(high + 1, 25 * NS, 2 * NS)
    waves["xdut.xinner.e"] = pulse(low + 1, 5 * NS, 2 * NS)
    done = run(tmp_path, waves)
    assert figures(done) == pytest.approx({"stress_lv_v": 2.5, "stress_hv_v": 3.5}, abs=0.01)
    for device in (("xdut.xm1", "xdut.xinner.xm3") if first_is_worse else ("xdut.xm2", "xdut.xinner.xm4")):
        assert f" {device} " in done.stderr


def test_missing_vector_fails(tmp_path):
    waves = quiet_waves()
    del waves["v(xdut.xinner.n)"]
    done = run(tmp_path, waves)
    assert done.returncode != 0
    assert "stress_" not in done.stdout


def test_missing_raw_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "model/stress.py"), "--netlist", str(CASES / "macro.sp"),
                           "--raw", str(tmp_path / "none.raw")], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""


def test_garbled_netlist_fails(tmp_path):
    text = (CASES / "macro.sp").read_text().replace("* spare line\n", "q1 a b c npn\n")
    (tmp_path / "garbled.sp").write_text(text)
    write_raw(tmp_path / "stress.raw", quiet_waves())
    done = subprocess.run([sys.executable, str(ROOT / "model/stress.py"), "--netlist", str(tmp_path / "garbled.sp"),
                           "--raw", str(tmp_path / "stress.raw")], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "stress.raw", quiet_waves())
    data = (tmp_path / "stress.raw").read_bytes()
    (tmp_path / "stress.raw").write_bytes(data[:-8])
    with pytest.raises(stress.StressError):
        stress.read_raw(tmp_path / "stress.raw")


def test_vector_listed_twice_fails(tmp_path):
    waves = quiet_waves()
    waves["xdut.a2"] = waves.pop("xdut.c")
    write_raw(tmp_path / "stress.raw", waves)
    data = (tmp_path / "stress.raw").read_bytes().replace(b"xdut.a2", b"v(xdut.a)")
    (tmp_path / "stress.raw").write_bytes(data)
    with pytest.raises(stress.StressError):
        stress.read_raw(tmp_path / "stress.raw")


# ------------------------------------------------------------------ flat extracted cell

def test_flat_subcircuit_resolves_ports_and_ground():
    devices = stress.flatten(*stress.read_netlist([CASES / "macro_flat.sp"]))
    found = {path: (model, terminals) for path, model, terminals in devices}
    assert list(found) == ["xdut.x1", "xdut.x2", "xdut.x3", "xdut.x4"]
    assert found["xdut.x1"] == ("sg13_lv_nmos", {"d": "xdut.a", "g": "in", "s": "0", "b": "0"})
    assert found["xdut.x3"] == ("sg13_hv_nmos", {"d": "xdut.b", "g": "xdut.xinner_n", "s": "0", "b": "0"})
    assert found["xdut.x4"][1] == {"d": "vddh", "g": "xdut.xinner_e", "s": "vddh", "b": "vddh"}


def test_flat_subcircuit_known_answer(tmp_path):
    found = figures(run(tmp_path, flat_waves(known_waves()), "macro_flat.sp"))
    assert found == pytest.approx(KNOWN, abs=0.01)


def test_schematic_netlist_finds_flat_node_names(tmp_path):
    found = figures(run(tmp_path, flat_waves(known_waves()), "macro.sp", flat="xdut"))
    assert found == pytest.approx(KNOWN, abs=0.01)


def test_node_in_neither_spelling_fails(tmp_path):
    waves = flat_waves(quiet_waves())
    del waves["v(xdut.xinner_n)"]
    done = run(tmp_path, waves, "macro.sp", flat="xdut")
    assert done.returncode != 0
    assert "stress_" not in done.stdout
    assert "xdut.xinner.n" in done.stderr and "xdut.xinner_n" in done.stderr


def test_flat_names_belong_to_the_flat_cell_alone(tmp_path):
    done = run(tmp_path, flat_waves(quiet_waves()), "macro.sp")
    assert done.returncode != 0
    assert "stress_" not in done.stdout


def test_save_lines_hold_both_spellings():
    devices = stress.flatten(*stress.read_netlist([CASES / "macro.sp"]))
    nodes = " ".join(stress.save_lines(devices, "xdut")).split()
    for node in ("xdut.xinner.n", "xdut.xinner_n", "xdut.xinner.e", "xdut.xinner_e", "xdut.a", "in"):
        assert nodes.count(f"v({node})") == 1


@pytest.mark.parametrize("cells_first", [True, False])
def test_first_definition_wins(tmp_path, cells_first):
    # cells.spice holds the extracted macro, and run.sp its own schematic copy
    (tmp_path / "cells.spice").write_text((CASES / "macro_flat.sp").read_text())
    (tmp_path / "run.sp").write_text((CASES / "macro.sp").read_text())
    write_raw(tmp_path / "waves.raw", flat_waves(known_waves()))
    netlist = ["cells.spice", "run.sp"] if cells_first else ["run.sp", "cells.spice"]
    done = subprocess.run([sys.executable, str(ROOT / "model/stress.py"), "--dir", str(tmp_path),
                           "--netlist", *(str(tmp_path / name) for name in netlist)], capture_output=True, text=True)
    if cells_first:
        assert figures(done) == pytest.approx(KNOWN, abs=0.01)
        assert "second definition of macro" in done.stderr
    else:
        assert done.returncode != 0


def test_run_folder_reads_cells_first(tmp_path):
    (tmp_path / "cells.spice").write_text((CASES / "macro_flat.sp").read_text())
    (tmp_path / "run.sp").write_text((CASES / "macro.sp").read_text())
    write_raw(tmp_path / "waves.raw", flat_waves(known_waves()))
    done = subprocess.run([sys.executable, str(ROOT / "model/stress.py"), "--dir", str(tmp_path)],
                          capture_output=True, text=True)
    assert figures(done) == pytest.approx(KNOWN, abs=0.01)


def test_flat_stand_in_matches_the_hand_written_case(tmp_path):
    cells = flat_netlist.subcircuits([CASES / "macro.sp"])
    text = (CASES / "macro.sp").read_text().split(".subckt")[0] + "\n".join(flat_netlist.flatten(cells, "macro"))
    (tmp_path / "stand_in.sp").write_text(text + "\n.end\n")
    built = stress.flatten(*stress.read_netlist([tmp_path / "stand_in.sp"]))
    written = stress.flatten(*stress.read_netlist([CASES / "macro_flat.sp"]))
    assert built == written
