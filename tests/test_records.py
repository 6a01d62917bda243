# ------------------------------------------------------------------------------
# test_records.py    Known-answer tests of the recorded-run figures
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import records  # noqa: E402
from measure import MeasureError  # noqa: E402
from rawfile import write_raw  # noqa: E402

NS = 1e-9
US = 1e-6
VDD = 1.2
EDGE = 0.1 * NS


# ------------------------------------------------------------------ waveforms

def pulses(time, starts, width, high=VDD):
    """Pulses with 100 ps linear edges, each crossing high / 2 at start + 50 ps."""
    wave = np.zeros_like(time)
    for start in starts:
        wave += np.clip((time - start) / EDGE, 0, 1) - np.clip((time - start - width) / EDGE, 0, 1)
    return high * wave


def window(time, start, stop, high=VDD):
    return pulses(time, [start], stop - start, high)


def clock(time):
    return pulses(time, np.arange(13 * NS, time[-1], 50 * NS), 25 * NS)


def bus(time, value, width=12):
    return {f"v(count{bit})": np.full_like(time, VDD if value >> bit & 1 else 0.0) for bit in range(width)}


# ------------------------------------------------------------------ clock phase

def phase_waves(cathodic_last=897 * NS, anodic_last=1688.5 * NS):
    time = np.arange(0, 2 * US, 0.01 * NS)
    cathodic = list(np.arange(210 * NS, cathodic_last - 5 * NS, 10 * NS)) + [cathodic_last]
    anodic = list(np.arange(1110 * NS, anodic_last - 5 * NS, 10 * NS)) + [anodic_last]
    return {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(clk)": clock(time),
        "v(en)": window(time, 200 * NS, 900 * NS) + window(time, 1100 * NS, 1690 * NS),
        "v(pkt)": pulses(time, cathodic + anodic, 3 * NS),
    }


def test_phase_of_the_terminal_edges():
    figures = records.clock_phase_figures(phase_waves())
    assert figures["clock_period_ns"] == pytest.approx(50, abs=0.01)
    assert figures["phase_cathodic_ns"] == pytest.approx(897 - 863, abs=0.02)
    assert figures["phase_anodic_ns"] == pytest.approx(1688.5 - 1663, abs=0.02)
    assert figures["terminal_to_en_cathodic_ns"] == pytest.approx(3.0, abs=0.02)
    assert figures["terminal_to_en_anodic_ns"] == pytest.approx(1.5, abs=0.02)


def test_phase_follows_the_terminal_edge_past_a_clock_edge():
    # a terminal edge just after a clock edge reads a small phase, not one near the period
    figures = records.clock_phase_figures(phase_waves(cathodic_last=864 * NS, anodic_last=1662 * NS))
    assert figures["phase_cathodic_ns"] == pytest.approx(1.0, abs=0.02)
    assert figures["phase_anodic_ns"] == pytest.approx(49.0, abs=0.02)


def test_phase_counts_the_packets_of_each_phase():
    figures = records.clock_phase_figures(phase_waves())
    assert figures["pkt_edges_cathodic"] == 69 + 1
    assert figures["pkt_edges_anodic"] == 58 + 1


def test_phase_with_one_enable_window_fails():
    waves = phase_waves()
    time = waves["time"]
    waves["v(en)"] = window(time, 200 * NS, 900 * NS)
    with pytest.raises(MeasureError):
        records.clock_phase_figures(waves)


def test_phase_without_clock_fails():
    waves = phase_waves()
    del waves["v(clk)"]
    with pytest.raises(MeasureError):
        records.clock_phase_figures(waves)


def test_phase_with_enable_high_at_the_end_fails():
    waves = phase_waves()
    time = waves["time"]
    waves["v(en)"] = window(time, 200 * NS, 900 * NS) + window(time, 1100 * NS, 3 * US)
    with pytest.raises(MeasureError):
        records.clock_phase_figures(waves)


# ------------------------------------------------------------------ packets per clock

def test_most_packets_per_clock_period():
    clock_edges = np.array([0, 50, 100, 150]) * NS
    edges = np.array([10, 20, 50, 60, 70, 80, 101, 120]) * NS
    # the edge at 50 ns belongs to the period that it ends
    assert records.most_per_period(edges, clock_edges) == 3


def test_most_packets_per_clock_in_either_order():
    clock_edges = np.array([0, 50, 100, 150]) * NS
    busy_first = np.array([5, 10, 15, 20, 25, 60, 110, 120]) * NS
    busy_last = np.array([10, 60, 70, 105, 110, 115, 120, 125]) * NS
    assert records.most_per_period(busy_first, clock_edges) == 5
    assert records.most_per_period(busy_last, clock_edges) == 5


def test_most_packets_per_clock_needs_two_clock_edges():
    with pytest.raises(MeasureError):
        records.most_per_period(np.array([1.0]), np.array([0.0]))


# ------------------------------------------------------------------ electrode faults

def fault_waves(s1_peak=1.2, s2_peak=1.4, anodic=True):
    time = np.arange(0, 2 * US, 0.01 * NS)
    cathodic_edges = list(200 * NS + 5 * NS + 2.5 * NS * np.arange(64))
    waves = {
        "time": time,
        "v(vdd)": np.full_like(time, VDD),
        "v(clk)": clock(time),
        "s1": window(time, 300 * NS, 310 * NS, s1_peak),
        "s2": window(time, 320 * NS, 330 * NS, s2_peak),
        "v(error)": np.zeros_like(time),
        "i(vstim)": -2e-3 * window(time, 200 * NS, 400 * NS, 1.0),
    }
    if anodic:
        anodic_edges = list(1000 * NS + 5 * NS + 10 * NS * np.arange(64))
        waves["v(en)"] = window(time, 200 * NS, 366 * NS) + window(time, 1000 * NS, 1640 * NS)
        waves["v(done)"] = window(time, 1900 * NS, 3 * US)
        waves.update(bus(time, 0))
    else:
        anodic_edges = []
        waves["v(en)"] = window(time, 200 * NS, 3 * US)
        waves["v(done)"] = np.zeros_like(time)
        waves.update(bus(time, 64))
    waves["v(pkt)"] = pulses(time, cathodic_edges + anodic_edges, 1 * NS)
    return waves


def test_fault_pulse_that_completes():
    figures = records.electrode_fault_figures(fault_waves())
    assert figures["packets_cathodic"] == 64
    assert figures["packets_anodic"] == 64
    assert figures["complete"] == 1
    assert figures["done"] == 1
    assert figures["en_high_at_end"] == 0
    assert figures["pulse_ns"] == pytest.approx(1700, abs=0.02)
    assert figures["cathodic_ns"] == pytest.approx(166, abs=0.02)
    # 2.5 ns packets: 20 in one 50 ns clock period
    assert figures["most_packets_per_clock"] == 20
    # 2 mA for the 166 ns that EN is high, out of the supply
    assert figures["vstim_charge_cathodic_pc"] == pytest.approx(2e-3 * 166e-9 * 1e12, rel=1e-3)
    assert figures["vstim_charge_per_packet_cathodic_pc"] == pytest.approx(2e-3 * 166e-9 * 1e12 / 64, rel=1e-3)


def test_fault_clamp_peak_is_the_higher_path_in_either_order():
    assert records.electrode_fault_figures(fault_waves(1.2, 1.4))["s_peak_v"] == pytest.approx(1.4, abs=1e-6)
    assert records.electrode_fault_figures(fault_waves(1.4, 1.2))["s_peak_v"] == pytest.approx(1.4, abs=1e-6)
    figures = records.electrode_fault_figures(fault_waves(1.4, 1.2))
    assert figures["s1_peak_v"] == pytest.approx(1.4, abs=1e-6)
    assert figures["s2_peak_v"] == pytest.approx(1.2, abs=1e-6)


def test_fault_pulse_that_never_ends():
    figures = records.electrode_fault_figures(fault_waves(anodic=False))
    assert figures["packets_cathodic"] == 64
    assert figures["packets_anodic"] == 0
    assert figures["en_high_at_end"] == 1
    assert figures["done"] == 0
    assert "pulse_ns" not in figures
    assert figures["count_at_end"] == 64
    assert figures["complete"] == 0


def metered_waves(packet_pc, error=False):
    """The completing pulse with the supply current set so that each phase
    delivers packet_pc for each of its 64 packets."""
    waves = fault_waves()
    time = waves["time"]
    cathodic = 64 * packet_pc * 1e-12 / (166 * NS)
    anodic = 64 * packet_pc * 1e-12 / (640 * NS)
    waves["i(vstim)"] = -cathodic * window(time, 200 * NS, 366 * NS, 1.0) - anodic * window(time, 1000 * NS, 1640 * NS, 1.0)
    if error:
        waves["v(error)"] = window(time, 1700 * NS, 1800 * NS)
    return waves


def test_fault_charge_per_packet_over_both_phases():
    figures = records.electrode_fault_figures(metered_waves(2.4))
    assert figures["charge_per_packet_pc"] == pytest.approx(2.4, rel=2e-3)
    assert records.electrode_fault_figures(metered_waves(4.8))["charge_per_packet_pc"] == pytest.approx(4.8, rel=2e-3)


def range_runs(packets, corner="typical", reference=2.6):
    """Electrode-range runs at one corner: the reference electrode of
    10 kOhm and one run per (ohm, charge per packet, error, complete)."""
    runs = [(corner, 10000.0, {"complete": 1, "error_seen": 0, "charge_per_packet_pc": reference})]
    for ohm, charge, error, complete in packets:
        runs.append((corner, ohm, {"complete": complete, "error_seen": error, "charge_per_packet_pc": charge}))
    return runs


def verdicts(rows):
    return {(corner, ohm): metered for corner, ohm, _, _, metered in rows}


def test_range_against_the_corner_reference():
    rows = records.electrode_range(range_runs([(5000.0, 2.8, 0, 1), (2000.0, 3.2, 0, 1)]))
    assert verdicts(rows) == {("typical", 2000.0): 0, ("typical", 5000.0): 1, ("typical", 10000.0): 1}
    ratio = {ohm: share for _, ohm, _, share, _ in rows}
    assert ratio[5000.0] == pytest.approx(2.8 / 2.6)


def test_range_spread_on_either_side():
    rows = records.electrode_range(range_runs([(6000.0, 2.4, 0, 1), (7000.0, 2.3, 0, 1),
                                               (8000.0, 2.85, 0, 1), (9000.0, 2.9, 0, 1)]))
    assert verdicts(rows) == {("typical", 6000.0): 1, ("typical", 7000.0): 0, ("typical", 8000.0): 1,
                              ("typical", 9000.0): 0, ("typical", 10000.0): 1}


def test_range_aborted_or_unfinished_is_not_metered():
    rows = records.electrode_range(range_runs([(4000.0, 2.6, 1, 0), (3000.0, 2.6, 0, 0)]))
    assert verdicts(rows)[("typical", 4000.0)] == 0
    assert verdicts(rows)[("typical", 3000.0)] == 0


def test_range_references_each_corner_on_its_own():
    runs = range_runs([(5000.0, 2.9, 0, 1)], "typical", 2.6) + range_runs([(5000.0, 2.9, 0, 1)], "slow_cold", 2.9)
    assert verdicts(records.electrode_range(runs)) == {
        ("slow_cold", 5000.0): 1, ("slow_cold", 10000.0): 1, ("typical", 5000.0): 0, ("typical", 10000.0): 1}


def test_range_limits_in_either_order():
    rows = records.electrode_range(range_runs([(2000.0, 3.5, 0, 1), (4000.0, 2.6, 1, 0), (5000.0, 2.6, 0, 1)]))
    assert records.range_limits(rows) == {"typical": (5000.0, 4000.0)}
    rows = records.electrode_range(list(reversed(range_runs([(4000.0, 2.6, 1, 0), (2000.0, 3.5, 0, 1),
                                                               (5000.0, 2.6, 0, 1)]))))
    assert records.range_limits(rows) == {"typical": (5000.0, 4000.0)}


def test_range_with_an_unmetered_reference_fails():
    with pytest.raises(MeasureError):
        records.electrode_range(range_runs([(5000.0, 2.6, 0, 1)], reference=2.6)[:1] + [
            ("typical", 20000.0, {"complete": 0, "error_seen": 1, "charge_per_packet_pc": 2.6})])


def test_fault_without_enable_fails():
    waves = fault_waves()
    waves["v(en)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        records.electrode_fault_figures(waves)


def test_fault_without_sensed_node_fails():
    waves = fault_waves()
    del waves["s2"]
    with pytest.raises(MeasureError):
        records.electrode_fault_figures(waves)


# ------------------------------------------------------------------ power-up

R_ELECTRODE = 10e3
C_ELECTRODE = 100e-9


def power_waves(vdd_start=1 * US, vdd_ramp=1 * US):
    time = np.arange(0, 2.5 * US, 0.1 * NS)
    down = window(time, 200 * NS, vdd_start, 1.0)
    ramp = window(time, vdd_start, vdd_start + vdd_ramp, 1.0)
    electrode = 10e-9 * down + 1e-6 * ramp
    emid = 1e-5 * time / time[-1]
    return {
        "time": time,
        "v(vddh)": 3.6 * np.clip(time / (100 * NS), 0, 1),
        "v(vdd)": 1.32 * np.clip((time - vdd_start) / vdd_ramp, 0, 1),
        "v(e1)": emid + R_ELECTRODE * electrode,
        "v(emid)": emid,
        "v(e2)": np.zeros_like(time),
        "i(vstim)": -2e-6 * down - 5e-6 * ramp,
        "i(vddh)": np.full_like(time, -1e-6) - 30e-6 * window(time, 1500 * NS, 1510 * NS, 1.0),
        "v(xdut.gen)": 0.2 * window(time, 500 * NS, 510 * NS, 1.0) + 3.0 * window(time, 2100 * NS, 2200 * NS, 1.0),
        "v(xdut.genb)": 3.6 * np.clip(time / (100 * NS), 0, 1) - 0.3 * window(time, 1200 * NS, 1210 * NS, 1.0)
        - 3.0 * window(time, 2100 * NS, 2200 * NS, 1.0),
    }


def power_figures(waves, vdd_start=1 * US, vdd_ramp=1 * US):
    return records.power_up_figures(waves, R_ELECTRODE, C_ELECTRODE, vdd_start, vdd_ramp)


def test_power_up_charges_and_currents():
    figures = power_figures(power_waves())
    # the down window runs from 100 ns after VDDH is up (99 ns) to 1 us
    down = (1000 - 199) * NS
    assert figures["electrode_charge_down_pc"] == pytest.approx(10e-9 * (down - 1 * NS) * 1e12, rel=2e-3)
    assert figures["electrode_charge_vdd_ramp_pc"] == pytest.approx(1.0, rel=1e-3)
    assert figures["vstim_charge_vdd_ramp_pc"] == pytest.approx(5.0, rel=1e-3)
    assert figures["vstim_mean_vdd_ramp_ua"] == pytest.approx(5.0, rel=1e-3)
    assert figures["vstim_mean_down_ua"] == pytest.approx(2.0 * (down - 1 * NS) / down, rel=2e-3)
    assert figures["vddh_mean_down_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["vddh_peak_vdd_ramp_ua"] == pytest.approx(31.0, rel=1e-3)
    assert figures["vddh_peak_down_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["electrode_held_change_pc"] == pytest.approx(C_ELECTRODE * 1e-5 * 2 / 2.5 * 1e12, rel=1e-3)


def test_power_up_en_gate_until_vdd_is_up():
    # the 3 V step at 2.1 us comes after the ramp and is not counted
    assert power_figures(power_waves())["en_gate_peak_v"] == pytest.approx(0.2, abs=1e-6)


def test_power_up_en_pmos_drive_from_vddh():
    # genb follows VDDH up, so its ramp is no drive; the 0.3 V dip at 1.2 us is
    assert power_figures(power_waves())["en_pmos_drive_peak_v"] == pytest.approx(0.3, abs=1e-6)


def test_power_up_without_en_pmos_gate_fails():
    waves = power_waves()
    del waves["v(xdut.genb)"]
    with pytest.raises(MeasureError):
        power_figures(waves)


def test_power_up_run_that_starts_after_zero():
    waves = power_waves()
    later = waves["time"] >= 10e-12
    waves = {name: value[later] for name, value in waves.items()}
    figures = power_figures(waves)
    assert figures["electrode_charge_vdd_ramp_pc"] == pytest.approx(1.0, rel=1e-3)
    assert figures["electrode_held_change_pc"] == pytest.approx(C_ELECTRODE * 1e-5 * 2 / 2.5 * 1e12, rel=2e-3)


def test_power_up_current_into_a_supply_reads_negative():
    waves = power_waves()
    waves["i(vstim)"] = -waves["i(vstim)"]
    assert power_figures(waves)["vstim_charge_vdd_ramp_pc"] == pytest.approx(-5.0, rel=1e-3)


def test_power_up_with_vdd_already_up_fails():
    waves = power_waves()
    waves["v(vdd)"] = np.full_like(waves["time"], 1.32)
    with pytest.raises(MeasureError):
        power_figures(waves)


def test_power_up_with_vddh_never_up_fails():
    waves = power_waves()
    waves["v(vddh)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        power_figures(waves)


def test_power_up_ramp_beyond_the_run_fails():
    with pytest.raises(MeasureError):
        power_figures(power_waves(), vdd_ramp=2 * US)


# ------------------------------------------------------------------ command line

def test_power_up_command(tmp_path):
    write_raw(tmp_path / "waves.raw", power_waves())
    (tmp_path / "run.log").write_text("electrode_ohm = 10000\nelectrode_farad = 1e-07\n"
                                      "vdd_start_s = 1e-06\nvdd_ramp_s = 1e-06\n")
    assert records.main(["power_up", "--folder", str(tmp_path)]) == 0


def test_power_up_command_without_log_line_fails(tmp_path):
    write_raw(tmp_path / "waves.raw", power_waves())
    (tmp_path / "run.log").write_text("electrode_ohm = 10000\nelectrode_farad = 1e-07\nvdd_start_s = 1e-06\n")
    assert records.main(["power_up", "--folder", str(tmp_path)]) == 1


def test_fault_command_without_raw_fails(tmp_path):
    assert records.main(["fault", "--folder", str(tmp_path)]) == 1


def test_range_command_without_runs_fails(tmp_path):
    with pytest.raises(MeasureError):
        records.range_command(tmp_path)


def test_range_command_with_a_foreign_folder_fails(tmp_path):
    (tmp_path / "typical_rail_1.0").mkdir()
    with pytest.raises(MeasureError):
        records.range_command(tmp_path)
