# ------------------------------------------------------------------------------
# test_measure.py    Known-answer tests of the waveform figures
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
from rawfile import write_raw  # noqa: E402

NS = 1e-9


# ------------------------------------------------------------------ primitives

def test_crossing_of_a_ramp():
    time = np.linspace(0, 10 * NS, 101)
    ramp = 0.1 * time / NS
    assert measure.crossings(time, ramp, 0.35)[0] == pytest.approx(3.5 * NS)
    assert len(measure.crossings(time, ramp, 0.35, rising=False)) == 0


def test_falling_edge_is_not_a_rising_one():
    time = np.linspace(0, 10 * NS, 101)
    fall = 1.0 - 0.1 * time / NS
    assert len(measure.crossings(time, fall, 0.5)) == 0
    assert measure.crossings(time, fall, 0.5, rising=False)[0] == pytest.approx(5 * NS)


def test_rearm_ignores_ripple_near_the_level():
    time = np.arange(8) * NS
    wave = np.array([0.0, 0.31, 0.29, 0.31, 0.0, 0.31, 0.0, 0.0])
    assert len(measure.crossings(time, wave, 0.3, rearm=0.05)) == 2
    assert len(measure.crossings(time, wave, 0.3)) == 3


def test_integral_of_a_line():
    time = np.linspace(0, 4, 41)
    assert measure.integrate(time, 2 * time, 1.0, 3.0) == pytest.approx(8.0)
    assert measure.integrate(time, np.full_like(time, 3.0), 0.25, 0.75) == pytest.approx(1.5)


def test_integral_outside_the_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.integrate(time, time, 0.5, 2.0)


def test_high_windows():
    time = np.arange(10.0)
    wave = np.array([1, 1, 0, 0, 1, 1, 1, 0, 0, 1], dtype=float)
    windows = measure.high_windows(time, wave, 0.5)
    assert [(round(a, 3), round(b, 3)) for a, b in windows] == [(0, 1.5), (3.5, 6.5), (8.5, 9)]


# ------------------------------------------------------------------ raw files

def test_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    write_raw(tmp_path / "w.raw", {"time": time, "v(a)": 2 * time, "i(vdd)": -time})
    waves = measure.read_raw(tmp_path / "w.raw")
    assert np.allclose(measure.vector(waves, "a"), 2 * time)
    assert np.allclose(waves["i(vdd)"], -time)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "none.raw")


def test_truncated_raw_fails(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    write_raw(tmp_path / "w.raw", {"time": time, "v(a)": time})
    data = (tmp_path / "w.raw").read_bytes()
    (tmp_path / "w.raw").write_bytes(data[:-8])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "w.raw")


def test_garbled_header_fails(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    write_raw(tmp_path / "w.raw", {"time": time, "v(a)": time}, flags="complex")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "w.raw")
    (tmp_path / "x.raw").write_bytes(b"Title: x\nNo. Points: 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "x.raw")


def test_nan_in_data_fails(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    write_raw(tmp_path / "w.raw", {"time": time, "v(a)": np.array([0, 1, np.nan, 1, 0])})
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "w.raw")


def test_vector_listed_twice_fails(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    write_raw(tmp_path / "w.raw", {"time": time, "v(a)": time, "v(b)": 2 * time})
    data = (tmp_path / "w.raw").read_bytes().replace(b"v(b)", b"v(a)")
    (tmp_path / "w.raw").write_bytes(data)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "w.raw")


def test_missing_vector_fails():
    with pytest.raises(measure.MeasureError):
        measure.vector({"time": np.zeros(2)}, "c1")


# ------------------------------------------------------------------ node names

def test_flat_name_joins_the_path_below_the_core():
    assert measure.flat_name("xdut.xcore.xcmp1.d1") == "xdut.xcore.xcmp1_d1"
    assert measure.flat_name("XDUT.XCORE.XA.XB.N") == "xdut.xcore.xa_xb_n"
    assert measure.flat_name("xdut.xcore.s1") == "xdut.xcore.s1"
    assert measure.flat_name("xdut.xls_en.a") == "xdut.xls_en.a"
    assert measure.flat_name("xdut.xcorex.y.n") == "xdut.xcorex.y.n"


def test_node_found_by_its_schematic_name():
    waves = {"time": np.zeros(3), "v(xdut.xcore.xcmp1.d1)": np.arange(3.0)}
    assert np.array_equal(measure.node(waves, "xdut.xcore.xcmp1.d1"), [0, 1, 2])


def test_node_found_by_its_flat_name():
    waves = {"time": np.zeros(3), "v(xdut.xcore.xcmp1_d1)": np.arange(3.0)}
    assert np.array_equal(measure.node(waves, "xdut.xcore.xcmp1.d1"), [0, 1, 2])
    assert np.array_equal(measure.node(waves, "xdut.xcore.xcmp1_d1"), [0, 1, 2])


def test_node_takes_the_schematic_name_first():
    waves = {"v(xdut.xcore.xcmp1_d1)": np.zeros(3), "v(xdut.xcore.xcmp1.d1)": np.ones(3)}
    assert np.array_equal(measure.node(waves, "xdut.xcore.xcmp1.d1"), [1, 1, 1])


def test_node_in_neither_spelling_fails():
    waves = {"time": np.zeros(3), "v(xdut.xcore.xcmp2.d1)": np.zeros(3), "v(xdut.xcore.xcmp1_d2)": np.zeros(3)}
    with pytest.raises(measure.MeasureError, match=r"xdut\.xcore\.xcmp1\.d1 nor xdut\.xcore\.xcmp1_d1"):
        measure.node(waves, "xdut.xcore.xcmp1.d1")


def test_flat_name_of_another_cell_is_not_tried():
    waves = {"v(xdut.xls_en_a)": np.zeros(3)}
    with pytest.raises(measure.MeasureError):
        measure.node(waves, "xdut.xls_en.a")


# ------------------------------------------------------------------ deck values

def test_log_figures_read_the_deck_values(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: x\nelectrode_ohm = 4700\nnoise = here\nelectrode_farad = 4.7e-08\n")
    found = measure.log_figures(tmp_path / "run.log", measure.ELECTRODE)
    assert found == {"electrode_ohm": 4700.0, "electrode_farad": 4.7e-08}


def test_log_figures_missing_or_garbled_fail(tmp_path):
    (tmp_path / "run.log").write_text("electrode_ohm = 4700\n")
    with pytest.raises(measure.MeasureError):
        measure.log_figures(tmp_path / "run.log", measure.ELECTRODE)
    (tmp_path / "run.log").write_text("electrode_ohm = 4k7\nelectrode_farad = 1e-7\n")
    with pytest.raises(measure.MeasureError):
        measure.log_figures(tmp_path / "run.log", measure.ELECTRODE)
    with pytest.raises(measure.MeasureError):
        measure.log_figures(tmp_path / "none.log", measure.ELECTRODE)


# ------------------------------------------------------------------ loop bench

R_NOMINAL = 10e3


def loop_waves(delays, dip_at=None, dip=0.3 * NS, late_off=None, offsets=(0.0, 0.0), lags=(0.0, 0.0), slope=0.06,
               current_level=1e-4, r_electrode=R_NOMINAL, pkt_width=2.5 * NS, out_delay=0.5 * NS):
    """Ten swaps 20 ns apart. Swap k is a trip of comparator k % 2, whose
    sensed node passed VREF + offsets[k % 2] with the given slope (V/ns)
    lags[k % 2] ns earlier, and whose output rises out_delay after the trip;
    the other plate rises 3 mV after delays[k] from the trip. The gates move
    at fixed offsets, except that at swap late_off the old ST opens 0.4 ns
    later."""
    time = np.arange(0, 230 * NS, 0.01 * NS)
    sensed = [np.zeros_like(time), np.zeros_like(time)]
    plates = [np.zeros_like(time), np.zeros_like(time)]
    trips = [np.full_like(time, -0.5), np.full_like(time, -0.5)]
    outputs = [np.zeros_like(time), np.zeros_like(time)]
    gates = {name: np.zeros_like(time) for name in ("gst1", "gst2", "grs1", "grs2")}
    current = np.full_like(time, current_level)
    pkt = np.zeros_like(time)
    gates["gst1"][:] = 3.3
    gates["grs2"][:] = 3.3
    for k, delay in enumerate(delays):
        swap = (20 + 20 * k) * NS
        old, new = k % 2, 1 - k % 2
        threshold = 0.3 + offsets[old]
        # old path ramps through its threshold, first stage balances after its lag
        ramp = (time > swap - 9 * NS) & (time <= swap + 1 * NS)
        sensed[old][ramp] = np.maximum(threshold + slope * ((time[ramp] - swap) / NS + lags[old]), 0.0)
        plates[old][ramp] = sensed[old][ramp] - 0.01
        trips[old][ramp] = 2.0 * slope * (time[ramp] - swap) / NS
        rising = 1.2 * np.clip((time - swap - out_delay) / (0.1 * NS) + 0.5, 0, 1)
        outputs[old] = np.where(time < swap + out_delay + 4 * NS, np.maximum(outputs[old], rising), 0.0)
        rising = (time > swap + delay) & (time < swap + 6 * NS)
        plates[new][rising] = np.maximum(plates[new][rising], 0.006 * (time[rising] - swap - delay) / NS + 0.003)
        off = 1.9 if late_off == k else 1.5
        for name, on, at in ((f"gst{old + 1}", False, off), (f"grs{new + 1}", False, 1.2),
                             (f"gst{new + 1}", True, 2.0), (f"grs{old + 1}", True, 2.2)):
            gates[name][time >= swap + at * NS] = 3.3 if on else 0.0
        width = pkt_width + (0.0 if k % 2 else 0.4 * NS)
        pkt[(time >= swap + 0.8 * NS) & (time < swap + 0.8 * NS + width)] = 1.2
        if dip_at == k:
            current[(time > swap + 0.5 * NS) & (time < swap + 0.5 * NS + dip)] = 0.4 * current_level
    return {"time": time, "vdd": np.full_like(time, 1.2), "vref": np.full_like(time, 0.3),
            "s1": sensed[0], "s2": sensed[1], "c1": plates[0], "c2": plates[1],
            "trip1": trips[0], "trip2": trips[1], "out1": outputs[0], "out2": outputs[1], "pkt": pkt,
            "e1": current * r_electrode, "emid": np.zeros_like(time), **gates}


def test_loop_known_answer():
    figures = measure.loop_figures(loop_waves([2.0 * NS] * 10, dip_at=4), R_NOMINAL)
    assert figures["delay_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["delay_trip_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["gap_ns"] == pytest.approx(0.3, abs=0.02)
    assert figures["t_off_ns"] == pytest.approx(1.5, abs=0.02)
    assert figures["break_margin_ns"] == pytest.approx(0.5, abs=0.02)
    assert figures["charge_pc"] == pytest.approx(1e-4 * 20 * NS * 1e12, rel=0.01)
    assert figures["pkt_width_ns"] == pytest.approx(2.5, abs=0.02)


def test_loop_delay_starts_at_the_input_when_the_first_stage_lags():
    # at 6.8 mV/ns the first stage balances 0.5 ns after S crosses VREF
    waves = loop_waves([2.0 * NS] * 10, lags=(0.5, 0.5), slope=0.0068)
    figures = measure.loop_figures(waves, R_NOMINAL)
    assert figures["delay_ns"] == pytest.approx(2.5, abs=0.02)
    assert figures["delay_trip_ns"] == pytest.approx(2.0, abs=0.02)


@pytest.mark.parametrize("lags", [(0.3, 0.6), (0.6, 0.3)])
def test_loop_takes_the_comparator_with_the_longer_lag_in_either_order(lags):
    waves = loop_waves([2.0 * NS] * 10, lags=lags, slope=0.0068)
    assert measure.loop_figures(waves, R_NOMINAL)["delay_ns"] == pytest.approx(2.6, abs=0.02)


@pytest.mark.parametrize("offset", [0.012, -0.009])
def test_loop_delay_starts_at_the_sample_offset(offset):
    waves = loop_waves([2.0 * NS] * 10, offsets=(offset, 0.0), lags=(0.5, 0.5), slope=0.0068)
    figures = measure.loop_figures(waves, R_NOMINAL, offsets=(offset, 0.0))
    assert figures["delay_ns"] == pytest.approx(2.5, abs=0.02)
    # given to the other comparator, the offset puts one start after its decision
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(waves, R_NOMINAL, offsets=(0.0, offset))


def test_loop_delay_at_a_corner_starts_at_vref_whatever_the_offset():
    waves = loop_waves([2.0 * NS] * 10, offsets=(0.012, 0.0), lags=(0.5, 0.5), slope=0.0068)
    figures = measure.loop_figures(waves, R_NOMINAL)
    assert figures["delay_ns"] == pytest.approx(2.5 + 0.012 / 0.0068, abs=0.05)
    assert figures["delay_trip_ns"] == pytest.approx(2.0, abs=0.02)


def test_loop_delay_starts_at_a_vref_crossing_after_the_first_stage_balance():
    # 6 mV below VREF the first stage balances 0.38 ns before S reaches VREF,
    # and the output decides 0.6 ns after that
    waves = loop_waves([2.0 * NS] * 10, offsets=(-0.006, -0.006), lags=(0.5, 0.5), slope=0.0068, out_delay=1.0 * NS)
    figures = measure.loop_figures(waves, R_NOMINAL)
    assert figures["delay_ns"] == pytest.approx(2.0 - (0.006 / 0.0068 - 0.5), abs=0.02)


def test_loop_ignores_ringing_on_the_sensed_node_after_the_decision():
    waves = loop_waves([2.0 * NS] * 10, lags=(0.5, 0.5), slope=0.0068)
    time = waves["time"]
    for k in range(10):
        # the old ST opens: S drops 65 mV and rings back above VREF
        swap, sensed = (20 + 20 * k) * NS, waves["s1" if k % 2 == 0 else "s2"]
        sensed[(time > swap + 1.5 * NS) & (time < swap + 1.7 * NS)] = 0.25
        sensed[(time >= swap + 1.7 * NS) & (time < swap + 1.9 * NS)] = 0.301
    assert measure.loop_figures(waves, R_NOMINAL)["delay_ns"] == pytest.approx(2.5, abs=0.02)


def test_loop_without_an_input_crossing_fails():
    # comparator 1 trips 30 mV below VREF and its sensed node never gets there
    waves = loop_waves([2.0 * NS] * 10, offsets=(-0.030, 0.0), slope=0.0068)
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(waves, R_NOMINAL)


def test_loop_ignores_an_early_crossing_by_the_charge_shared_from_ret():
    waves = loop_waves([2.0 * NS] * 10, offsets=(-0.020, -0.020), lags=(0.5, 0.5), slope=0.0068)
    time = waves["time"]
    for k in range(10):
        # the new path's sensed node peaks above its threshold as it closes
        spike = (time > (20 + 20 * k + 2.0) * NS) & (time < (20 + 20 * k + 2.2) * NS)
        waves["s2" if k % 2 == 0 else "s1"][spike] = 0.29
    figures = measure.loop_figures(waves, R_NOMINAL, offsets=(-0.020, -0.020))
    assert figures["delay_ns"] == pytest.approx(2.5, abs=0.02)


def offset_waves(offsets, slope=0.0005, lag=0.0, wake_glitch=True):
    """The offset run: each sensed node in turn rises to 0.25 V in 50 ns,
    then at slope (V/ns) through VREF + its offset, and its comparator's
    output rises lag ns later. Comparator 1's output also pulses at wake-up,
    with its sensed node at zero."""
    time = np.arange(0, 1000 * NS, 0.1 * NS)
    sensed = [np.zeros_like(time), np.zeros_like(time)]
    outputs = [np.zeros_like(time), np.zeros_like(time)]
    start = 100 * NS
    for path, offset in enumerate(offsets):
        decision = start + ((0.05 + offset) / slope + lag) * NS
        charge = (time >= start - 50 * NS) & (time < start)
        sensed[path][charge] = 0.25 * (time[charge] - start + 50 * NS) / (50 * NS)
        ramp = (time >= start) & (time < decision + 3 * NS)
        sensed[path][ramp] = 0.25 + slope * (time[ramp] - start) / NS
        outputs[path] += np.where(time < decision + 3 * NS, 1.08 * np.clip((time - decision) / NS + 0.5, 0, 1), 0.0)
        start = decision + 60 * NS
    if wake_glitch:
        outputs[0][(time > 40 * NS) & (time < 42 * NS)] = 1.08
    return {"time": time, "vdd": np.full_like(time, 1.08), "vref": np.full_like(time, 0.3),
            "s1": sensed[0], "s2": sensed[1], "out1": outputs[0], "out2": outputs[1]}


def fast_run(offsets, lag):
    # first stage 0.5 ns behind the input, output 0.5 ns behind the first stage
    return loop_waves([2.0 * NS] * 10, offsets=offsets, lags=(lag - 0.5, lag - 0.5), slope=0.0068,
                      out_delay=0.5 * NS)


@pytest.mark.parametrize("offsets", [(0.012, -0.007), (-0.007, 0.012)])
def test_offsets_known_answer_in_either_order(offsets):
    found, lags, slopes = measure.comparator_offsets(offset_waves(offsets, lag=1.0), fast_run(offsets, 1.0))
    assert found == pytest.approx(list(offsets), abs=0.00005)
    assert lags == pytest.approx([1.0 * NS] * 2, abs=0.02 * NS)
    assert slopes == pytest.approx([0.0005 / NS] * 2, rel=0.01)


def test_offset_takes_the_lag_out_of_the_slow_decision():
    # 1 ns at 1 mV/ns puts the slow decision 1 mV above the offset
    waves = offset_waves((0.004, 0.004), slope=0.001, lag=1.0)
    found, lags, slopes = measure.comparator_offsets(waves, fast_run((0.004, 0.004), 1.0))
    assert measure.decision_levels(waves, 1)[0][0] == pytest.approx(0.005, abs=0.00005)
    assert found == pytest.approx([0.004] * 2, abs=0.00005)
    assert slopes == pytest.approx([0.001 / NS] * 2, rel=0.01)


def test_offset_without_a_decision_fails():
    waves = offset_waves((0.01, 0.0))
    waves["out2"][:] = 0.0
    with pytest.raises(measure.MeasureError, match="comparator 2"):
        measure.comparator_offsets(waves, fast_run((0.01, 0.0), 1.0))
    fast = fast_run((0.01, 0.0), 1.0)
    fast["out1"][:] = 0.0
    with pytest.raises(measure.MeasureError, match="comparator 1 never decides in the loop run"):
        measure.comparator_offsets(offset_waves((0.01, 0.0)), fast)


def test_offset_ignores_a_decision_at_wake_up():
    waves = offset_waves((0.01, 0.0))
    waves["out1"][waves["time"] > 60 * NS] = 0.0
    with pytest.raises(measure.MeasureError, match="comparator 1"):
        measure.comparator_offsets(waves, fast_run((0.01, 0.0), 1.0))


def test_offset_run_as_fast_as_the_loop_fails():
    with pytest.raises(measure.MeasureError, match="S1"):
        measure.comparator_offsets(offset_waves((0.0, 0.0), slope=0.004), fast_run((0.0, 0.0), 1.0))


def test_loop_charge_follows_the_electrode_resistance():
    waves = loop_waves([2.0 * NS] * 10, r_electrode=4.7e3)
    assert measure.loop_figures(waves, 4.7e3)["charge_pc"] == pytest.approx(2.0, rel=0.01)
    assert measure.loop_figures(waves, R_NOMINAL)["charge_pc"] == pytest.approx(0.94, rel=0.01)


@pytest.mark.parametrize("slow", [2, 7])
def test_loop_takes_the_worst_delay_in_either_order(slow):
    delays = [2.0 * NS] * 10
    delays[slow] = 2.7 * NS
    assert measure.loop_figures(loop_waves(delays), R_NOMINAL)["delay_ns"] == pytest.approx(2.7, abs=0.02)


@pytest.mark.parametrize("swap", [2, 7])
def test_loop_takes_the_longest_gap_in_either_order(swap):
    figures = measure.loop_figures(loop_waves([2.0 * NS] * 10, dip_at=swap, dip=0.45 * NS), R_NOMINAL)
    assert figures["gap_ns"] == pytest.approx(0.45, abs=0.02)


@pytest.mark.parametrize("swap", [2, 7])
def test_loop_takes_the_latest_opening_and_smallest_margin_in_either_order(swap):
    figures = measure.loop_figures(loop_waves([2.0 * NS] * 10, late_off=swap), R_NOMINAL)
    assert figures["t_off_ns"] == pytest.approx(1.9, abs=0.02)
    assert figures["break_margin_ns"] == pytest.approx(0.1, abs=0.02)


def test_loop_takes_the_narrowest_pkt_pulse():
    figures = measure.loop_figures(loop_waves([2.0 * NS] * 10, pkt_width=1.8 * NS), R_NOMINAL)
    assert figures["pkt_width_ns"] == pytest.approx(1.8, abs=0.02)


def test_loop_without_enough_swaps_fails():
    waves = loop_waves([2.0 * NS] * 10)
    waves["trip2"][:] = -0.5
    with pytest.raises(measure.MeasureError):
        measure.loop_figures(waves, R_NOMINAL)


def test_charge_slope_known_answer_and_sign():
    high = loop_waves([2.0 * NS] * 10, current_level=1.02e-4)
    low = loop_waves([2.0 * NS] * 10, current_level=1.0e-4)
    # 0.04 pC more per packet for 0.1 V more rail: 400 fC/V
    assert measure.charge_slope(high, low, R_NOMINAL, 0.1) == pytest.approx(400.0, rel=0.01)
    assert measure.charge_slope(low, high, R_NOMINAL, 0.1) == pytest.approx(-400.0, rel=0.01)
    assert measure.charge_slope(high, low, R_NOMINAL, 0.2) == pytest.approx(200.0, rel=0.01)


def test_charge_slope_takes_every_packet_both_runs_complete_in_an_even_number():
    high = loop_waves([2.0 * NS] * 10)
    low = loop_waves([2.0 * NS] * 9)
    # 2 % more current from swap 8 on: 40 fC more in the six packets of swaps 3 to 9
    high["e1"][high["time"] > 160 * NS] *= 1.02
    assert measure.charge_slope(high, low, R_NOMINAL, 0.1) == pytest.approx(40.0 / 6 / 0.1, rel=0.02)


def test_charge_slope_with_too_few_swaps_fails():
    high = loop_waves([2.0 * NS] * 10)
    low = loop_waves([2.0 * NS] * 7)
    with pytest.raises(measure.MeasureError):
        measure.charge_slope(high, low, R_NOMINAL, 0.1)


# ------------------------------------------------------------------ pulse bench

def pulse_waves(cathodic=64, anodic=64, counter_slip=0, late=0, anodic_current=-0.19e-3, offsets=(0.0, 0.0),
                r_electrode=R_NOMINAL, c_electrode=100e-9):
    """Two phases of packets 10 ns apart. Each packet's plate charges to
    VREF + offset of its path, then its RS gate rises 2 ns after the trip. At
    the end of each phase the other plate, barely charged, is reset by RUN
    low, which is not a packet."""
    time = np.arange(0, 2000 * NS, 0.1 * NS)
    windows = [(100 * NS, 740 * NS), (1000 * NS, 1640 * NS)]
    enable = np.zeros_like(time)
    for start, stop in windows:
        enable[(time >= start) & (time < stop)] = 1.2
    short = np.where((time < 50 * NS) | (time >= 1700 * NS), 1.2, 0.0)

    plates = [np.zeros_like(time), np.zeros_like(time)]
    resets = [np.zeros_like(time), np.zeros_like(time)]
    count = np.zeros_like(time, dtype=int)
    edges = [windows[0][0] + (5 + 10 * k) * NS for k in range(cathodic)]
    edges += [windows[0][1] + (20 + 20 * k) * NS for k in range(late)]
    anodic_edges = [windows[1][0] + (5 + 10 * k) * NS for k in range(anodic)]
    for index, edge in enumerate(edges + anodic_edges):
        path = index % 2
        charge = (time > edge - 4 * NS) & (time < edge + 2.5 * NS)
        plates[path][charge] = 0.3 + offsets[path] + 0.05 * np.minimum(time[charge] - edge, 0) / NS
        resets[path][(time > edge + 2 * NS) & (time < edge + 3 * NS)] = 3.3
    for stop in (windows[0][1], windows[1][1]):
        empty = (time > stop - 1 * NS) & (time < stop + 2.5 * NS)
        plates[1][empty] = np.maximum(plates[1][empty], 0.05)
        resets[1][(time > stop + 2 * NS) & (time < stop + 3 * NS)] = 3.3
    for edge in edges[:cathodic]:
        count[time > edge + 1 * NS] += 1
    count[time > windows[0][1]] += counter_slip
    for edge in anodic_edges:
        count[time > edge + 1 * NS] -= 1
    bits = {f"count{bit}": np.where((count >> bit) & 1, 1.2, 0.0) for bit in range(12)}

    current = np.zeros_like(time)
    current[(time >= windows[0][0]) & (time < windows[0][1])] = 0.2e-3
    current[(time >= windows[1][0]) & (time < windows[1][1])] = anodic_current
    held = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time)))) / c_electrode
    e1 = held + current * r_electrode
    stimulus = 3.3
    return {"time": time, "vdd": np.full_like(time, 1.2), "vref": np.full_like(time, 0.3),
            "en": enable, "short": short, "c1": plates[0], "c2": plates[1],
            "grs1": resets[0], "grs2": resets[1], **bits,
            "e1": e1, "e2": np.zeros_like(time), "emid": held,
            "vddh": np.full_like(time, 3.3), "vstim_source": np.full_like(time, stimulus),
            "i(vdd)": -1e-3 * (enable > 0), "i(vddh)": np.zeros_like(time),
            "i(vstim)": -(e1 * current) / stimulus}


def pulse(waves, r_electrode=R_NOMINAL, c_electrode=100e-9):
    return measure.pulse_figures(waves, r_electrode, c_electrode)


def test_pulse_known_answer():
    figures = pulse(pulse_waves())
    assert figures["packets_cathodic"] == 64 and figures["packets_anodic"] == 64
    assert figures["count_error"] == 0
    assert figures["complete"] == 1
    assert figures["packets_after_terminal"] == 0
    assert figures["delivered_cathodic_pc"] == pytest.approx(128.0, rel=0.002)
    assert figures["delivered_anodic_pc"] == pytest.approx(121.6, rel=0.002)
    assert figures["residual_pc"] == pytest.approx(6.4, abs=0.05)
    assert figures["power_mw"] == pytest.approx(1.2, rel=0.002)


@pytest.mark.parametrize("offsets", [(0.044, -0.030), (-0.030, 0.044)])
def test_pulse_counts_packets_whatever_the_offset(offsets):
    figures = pulse(pulse_waves(offsets=offsets))
    assert figures["packets_cathodic"] == 64 and figures["packets_anodic"] == 64
    assert figures["count_error"] == 0


def test_pulse_uses_the_deck_electrode():
    waves = pulse_waves(r_electrode=4.7e3, c_electrode=47e-9)
    figures = pulse(waves, 4.7e3, 47e-9)
    assert figures["delivered_cathodic_pc"] == pytest.approx(128.0, rel=0.002)
    assert figures["residual_pc"] == pytest.approx(6.4, abs=0.05)
    nominal = pulse(waves)
    assert nominal["delivered_cathodic_pc"] == pytest.approx(128.0 * 0.47, rel=0.002)
    assert nominal["residual_pc"] == pytest.approx(6.4 / 0.47, rel=0.01)


def test_pulse_residual_sign_follows_the_imbalance():
    assert pulse(pulse_waves(anodic_current=-0.21e-3))["residual_pc"] == pytest.approx(-6.4, abs=0.05)


def test_pulse_counter_slip_is_an_error():
    figures = pulse(pulse_waves(counter_slip=1))
    assert figures["count_error"] == 1
    assert figures["complete"] == 0


def test_pulse_short_phase_is_incomplete():
    figures = pulse(pulse_waves(anodic=63))
    assert figures["packets_anodic"] == 63
    assert figures["complete"] == 0
    assert figures["count_error"] == 0


def test_pulse_counts_packets_after_the_terminal_edge():
    assert pulse(pulse_waves(late=2))["packets_after_terminal"] == 2


def test_pulse_without_a_second_phase_fails():
    waves = pulse_waves()
    waves["en"][waves["time"] > 900 * NS] = 0.0
    with pytest.raises(measure.MeasureError):
        pulse(waves)


# ------------------------------------------------------------------ wake bench

def wake_waves(decision_ns=150.0, extra_pulses=0, wrong=False):
    time = np.arange(0, 1500 * NS, 0.5 * NS)
    release = 200 * NS
    decision = release + decision_ns * NS
    pd = np.where(time < release, 1.2, 0.0)
    out1 = np.where(time >= decision, 1.2, 0.0)
    out2 = np.where(wrong & (time > release + 20 * NS) & (time < release + 30 * NS), 1.2, 0.0)
    pkt = np.where((time >= decision) & (time < decision + 3 * NS), 1.2, 0.0)
    for k in range(extra_pulses):
        start = decision + (50 + 20 * k) * NS
        pkt[(time >= start) & (time < start + 3 * NS)] = 1.2
    return {"time": time, "vdd": np.full_like(time, 1.2), "pd": pd, "out1": out1, "out2": out2, "pkt": pkt}


def test_wake_known_answer():
    figures = measure.wake_figures(wake_waves())
    assert figures["wake_ns"] == pytest.approx(150.0, abs=0.5)
    assert figures["spurious"] == 0


def test_wake_counts_extra_edges_and_wrong_decisions():
    assert measure.wake_figures(wake_waves(extra_pulses=2))["spurious"] == 2
    assert measure.wake_figures(wake_waves(wrong=True))["spurious"] == 1


def test_wake_without_decision_fails():
    waves = wake_waves()
    waves["out1"][:] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.wake_figures(waves)


# ------------------------------------------------------------------ command line

def test_command_prints_figures(tmp_path):
    write_raw(tmp_path / "waves.raw", wake_waves())
    done = subprocess.run([sys.executable, str(ROOT / "model/measure.py"), "wake", "--folder", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "wake_ns = 150" in done.stdout


def test_command_reads_the_electrode_from_the_log(tmp_path):
    write_raw(tmp_path / "waves.raw", pulse_waves(r_electrode=4.7e3, c_electrode=47e-9))
    (tmp_path / "run.log").write_text("electrode_ohm = 4700\nelectrode_farad = 4.7e-08\n")
    done = subprocess.run([sys.executable, str(ROOT / "model/measure.py"), "pulse", "--folder", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["delivered_cathodic_pc"]) == pytest.approx(128.0, rel=0.002)


def test_command_fails_without_electrode_values(tmp_path):
    write_raw(tmp_path / "waves.raw", pulse_waves())
    (tmp_path / "run.log").write_text("no values here\n")
    done = subprocess.run([sys.executable, str(ROOT / "model/measure.py"), "pulse", "--folder", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""


def loop_raw(waves, flat, names=None):
    """The vectors of loop_waves under the names that the loop deck saves,
    with each trip, where there is one, split between the two first-stage
    drains."""
    raw = {"time": waves["time"]}
    for short in names or measure.LOOP_NODES:
        if short in measure.LOOP_NODES:
            raw[f"v({measure.LOOP_NODES[short]})"] = waves[short]
    for path, (plus, minus) in enumerate(measure.TRIP_NODES.values() if "trip1" in waves else (), 1):
        plus, minus = (measure.flat_name(plus), measure.flat_name(minus)) if flat else (plus, minus)
        raw[f"v({plus})"] = 0.6 + 0.5 * waves[f"trip{path}"]
        raw[f"v({minus})"] = 0.6 - 0.5 * waves[f"trip{path}"]
    return raw


def write_loop_run(folder, flat):
    write_raw(folder / "waves.raw", loop_raw(loop_waves([2.0 * NS] * 10, current_level=1.02e-4), flat))
    write_raw(folder / "waves_low.raw", loop_raw(loop_waves([2.0 * NS] * 10), flat, ("e1", "emid")))
    (folder / "run.log").write_text("electrode_ohm = 10000\nelectrode_farad = 1e-07\nstim_step_v = 0.1\n")


@pytest.mark.parametrize("flat", [False, True])
def test_loop_command_reads_either_netlist(tmp_path, flat):
    write_loop_run(tmp_path, flat)
    done = subprocess.run([sys.executable, str(ROOT / "model/measure.py"), "loop", "--folder", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    assert printed["delay_ns"] == pytest.approx(2.0, abs=0.02)
    assert printed["charge_pc"] == pytest.approx(1.02e-4 * 20 * NS * 1e12, rel=0.01)
    assert printed["charge_slope_fc_per_v"] == pytest.approx(400.0, rel=0.01)


def write_offset_run(folder, offsets, lag=1.0, flat=True):
    raw = loop_raw(offset_waves(offsets, lag=lag), flat, ("vdd", "vref", "s1", "s2", "out1", "out2"))
    write_raw(folder / "waves_offset.raw", raw)


def loop_command(folder, *options, seed=""):
    return subprocess.run([sys.executable, str(ROOT / "model/measure.py"), "loop", "--folder", str(folder), *options],
                          capture_output=True, text=True, env={**os.environ, "SIGNOFF_SEED": seed})


def printed(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


@pytest.mark.parametrize("offsets", [(0.012, -0.002), (-0.002, 0.012)])
def test_loop_command_applies_the_offsets_in_a_sample_only(tmp_path, offsets):
    waves = loop_waves([2.0 * NS] * 10, offsets=offsets, lags=(0.5, 0.5), slope=0.0068)
    write_raw(tmp_path / "waves.raw", loop_raw(waves, flat=True))
    write_raw(tmp_path / "waves_low.raw", loop_raw(waves, True, ("e1", "emid")))
    (tmp_path / "run.log").write_text("electrode_ohm = 10000\nelectrode_farad = 1e-07\nstim_step_v = 0.1\n")
    write_offset_run(tmp_path, offsets, lag=1.0)

    sample = printed(loop_command(tmp_path, "--offsets", seed="3"))
    assert sample["delay_ns"] == pytest.approx(2.5, abs=0.02)
    assert [sample["offset1_mv"], sample["offset2_mv"]] == pytest.approx([1e3 * value for value in offsets], abs=0.05)
    assert sample["comparator_lag_ns"] == pytest.approx(1.0, abs=0.02)
    assert sample["offset_ramp_mv_per_ns"] == pytest.approx(0.5, rel=0.01)

    # at a corner the offsets are printed, and the delay starts at VREF
    corner = printed(loop_command(tmp_path, "--offsets"))
    assert corner["delay_ns"] == pytest.approx(2.5 + 12 / 6.8, abs=0.05)
    assert corner["offset1_mv"] == sample["offset1_mv"]


def test_loop_command_in_a_sample_without_offsets_fails(tmp_path):
    write_loop_run(tmp_path, flat=True)
    done = loop_command(tmp_path, seed="1")
    assert done.returncode == 1 and done.stdout == ""
    assert printed(loop_command(tmp_path))["delay_ns"] == pytest.approx(2.0, abs=0.02)


@pytest.mark.parametrize("seed", ["", "2"])
def test_loop_command_with_a_missing_or_garbled_offset_run_fails(tmp_path, seed):
    write_loop_run(tmp_path, flat=True)
    done = loop_command(tmp_path, "--offsets", seed=seed)
    assert done.returncode == 1 and done.stdout == ""
    assert "waves_offset.raw" in done.stderr
    write_offset_run(tmp_path, (0.0, 0.0))
    waves = measure.read_raw(tmp_path / "waves_offset.raw")
    del waves["v(xdut.xcore.s2)"]
    write_raw(tmp_path / "waves_offset.raw", waves)
    done = loop_command(tmp_path, "--offsets", seed=seed)
    assert done.returncode == 1 and done.stdout == ""
    assert "xdut.xcore.s2" in done.stderr


def test_loop_command_without_a_trip_node_fails(tmp_path):
    write_loop_run(tmp_path, flat=True)
    waves = measure.read_raw(tmp_path / "waves_low.raw")
    del waves["v(xdut.xcore.xcmp2_d1)"]
    write_raw(tmp_path / "waves_low.raw", waves)
    done = subprocess.run([sys.executable, str(ROOT / "model/measure.py"), "loop", "--folder", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "xcmp2_d1" in done.stderr


def test_command_fails_without_raw(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "model/measure.py"), "wake", "--folder", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
