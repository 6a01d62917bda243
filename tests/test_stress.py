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


# The spike on in (3.0 V against ground for 0.9 ns) sets the lv peak and,
# between its interpolated crossings of 1.32 V on 20 ps samples, 0.934 ns
# beyond the limit; it is too short to count as held.
KNOWN = {"stress_lv_v": 1.3, "stress_hv_v": 3.1, "stress_lv_peak_v": 3.0, "stress_hv_peak_v": 3.1,
         "stress_lv_beyond_ns": 0.934, "stress_hv_beyond_ns": 0.0}
HELD = ("stress_lv_v", "stress_hv_v")


def run(tmp_path, waves, netlist="macro.sp", flat=None):
    write_raw(tmp_path / "stress.raw", waves)
    options = ["--flat", flat] if flat else []
    return subprocess.run([sys.executable, str(ROOT / "model/stress.py"), "--netlist", str(CASES / netlist),
                           "--raw", str(tmp_path / "stress.raw"), *options], capture_output=True, text=True)


def figures(done, names=None):
    assert done.returncode == 0, done.stderr
    found = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in done.stdout.splitlines()}
    return {name: found[name] for name in names} if names else found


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


# ------------------------------------------------------------------ time beyond the limit

def test_beyond_time_of_a_plateau():
    duration, start = stress.beyond(TIME, pulse(1.5, 10 * NS, 2 * NS), 1.32)
    assert duration == pytest.approx(2.0 * NS, abs=0.01 * NS)
    assert start == pytest.approx(10 * NS, abs=0.01 * NS)


def test_beyond_counts_by_magnitude_and_not_at_the_limit():
    assert stress.beyond(TIME, -pulse(1.5, 10 * NS, 2 * NS), 1.32)[0] == pytest.approx(2.0 * NS, abs=0.01 * NS)
    assert stress.beyond(TIME, pulse(1.32, 10 * NS, 2 * NS), 1.32) == (0.0, None)


@pytest.mark.parametrize("excess, expected", [(0.5e-6, 0.0), (5e-6, 39.98)])
def test_beyond_resolves_a_node_held_at_the_rail_from_vntol_up(tmp_path, excess, expected):
    waves = quiet_waves()
    waves["xdut.c"] = np.full_like(TIME, 1.32 + excess)
    found = figures(run(tmp_path, waves))
    assert found["stress_lv_beyond_ns"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("long_first", [True, False])
def test_beyond_takes_the_longest_stretch_not_the_sum(long_first):
    widths = (1.5 * NS, 0.6 * NS) if long_first else (0.6 * NS, 1.5 * NS)
    wave = pulse(1.4, 5 * NS, widths[0]) + pulse(1.4, 20 * NS, widths[1])
    duration, start = stress.beyond(TIME, wave, 1.32)
    assert duration == pytest.approx(1.5 * NS, abs=0.01 * NS)
    assert start == pytest.approx((5 if long_first else 20) * NS, abs=0.01 * NS)


def test_beyond_runs_to_the_ends_of_the_run():
    wave = np.interp(TIME, [0, 40 * NS], [1.5, 1.0])
    assert stress.beyond(TIME, wave, 1.32)[0] == pytest.approx(40 * NS * 0.18 / 0.5, rel=0.001)
    assert stress.beyond(TIME, wave[::-1], 1.32)[0] == pytest.approx(40 * NS * 0.18 / 0.5, rel=0.001)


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


def deck_with_block(nets="in vdd vddh 0"):
    return "\n".join(["Deck under test", f"xdut     {nets}   macro", "* device stress", stress.SAVE_BEGIN,
                      ".save v(old)", stress.SAVE_END, ".tran 1n 10n", ".end", ""])


def test_write_saves_rewrites_only_the_block(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(deck_with_block("in in vddh 0"))
    assert stress.write_saves(deck, [CASES / "macro.sp"])
    lines = deck.read_text().split("\n")
    block = lines[lines.index(stress.SAVE_BEGIN) + 1:lines.index(stress.SAVE_END)]
    assert block == stress.save_lines(stress.flatten(*stress.read_netlist([deck, CASES / "macro.sp"])))
    assert "v(old)" not in deck.read_text() and "v(vdd)" not in deck.read_text()
    assert lines[:4] == deck_with_block().split("\n")[:1] + ["xdut     in in vddh 0   macro"] + lines[2:4]
    assert lines[-4:] == [stress.SAVE_END, ".tran 1n 10n", ".end", ""]
    assert not stress.write_saves(deck, [CASES / "macro.sp"])


@pytest.mark.parametrize("text", [deck_with_block().replace(stress.SAVE_END, "* end"),
                                  deck_with_block() + stress.SAVE_BEGIN + "\n",
                                  deck_with_block().replace("xdut", "xother")])
def test_write_saves_without_markers_or_instance_fails(tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(stress.StressError):
        stress.write_saves(deck, [CASES / "macro.sp"])
    assert deck.read_text() == text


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
    assert figures(done, HELD) == pytest.approx({"stress_lv_v": 2.5, "stress_hv_v": 3.5}, abs=0.01)
    for device in (("xdut.xm1", "xdut.xinner.xm3") if first_is_worse else ("xdut.xm2", "xdut.xinner.xm4")):
        assert f"worst lv {device} " in done.stderr or f"worst hv {device} " in done.stderr


@pytest.mark.parametrize("first_is_higher", [True, False])
def test_peak_and_beyond_devices_in_either_order(tmp_path, first_is_higher):
    # one pair of each kind peaks higher, the other stays beyond its limit longer
    waves = quiet_waves()
    short, long = (("xdut.a", "xdut.c"), ("v(xdut.xinner.n)", "xdut.xinner.e")) if first_is_higher else \
        (("xdut.c", "xdut.a"), ("xdut.xinner.e", "v(xdut.xinner.n)"))
    waves[short[0]] = pulse(1.6, 5 * NS, 0.3 * NS)
    waves[short[1]] = pulse(1.4, 20 * NS, 0.8 * NS)
    waves[long[0]] = pulse(3.9, 5 * NS, 0.4 * NS)
    waves[long[1]] = pulse(3.7, 20 * NS, 1.2 * NS)
    done = run(tmp_path, waves)
    found = figures(done)
    assert found["stress_lv_peak_v"] == pytest.approx(1.6, abs=0.01)
    assert found["stress_lv_beyond_ns"] == pytest.approx(0.8, abs=0.02)
    assert found["stress_hv_peak_v"] == pytest.approx(3.9, abs=0.01)
    assert found["stress_hv_beyond_ns"] == pytest.approx(1.2, abs=0.02)
    lv_peak, lv_long = ("xdut.xm1", "xdut.xm2") if first_is_higher else ("xdut.xm2", "xdut.xm1")
    hv_peak, hv_long = ("xdut.xinner.xm3", "xdut.xinner.xm4") if first_is_higher else \
        ("xdut.xinner.xm4", "xdut.xinner.xm3")
    assert f"peak lv {lv_peak} " in done.stderr and f"peak hv {hv_peak} " in done.stderr
    assert f"beyond 1.32 V lv {lv_long} " in done.stderr and f"beyond 3.6 V hv {hv_long} " in done.stderr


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
