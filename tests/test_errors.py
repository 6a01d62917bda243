# ------------------------------------------------------------------------------
# test_errors.py    Known-answer tests of the error model
# ------------------------------------------------------------------------------

import sys
from dataclasses import replace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import blocks     # noqa: E402
import errors     # noqa: E402
from measure import MeasureError  # noqa: E402


def make(t_off=2e-9, sense_ohm=0.0, high=0.0, terminal=None, low=0.0, sensed=0.0):
    path = errors.Path(unit_farad=8e-12, sense_ohm=sense_ohm, steer_ohm=0.0,
                       trip_level=0.3, t_off=t_off, injection=0.0)
    return errors.Parameters(
        paths=(path, path),
        cathodic=errors.Polarity(bridge_ohm=0.0, high_farad=high),
        anodic=errors.Polarity(bridge_ohm=0.0, high_farad=high),
        sensed_farad=sensed, low_farad=low, first_farad=0.0, ret_level=0.3,
        terminal_delay=t_off if terminal is None else terminal, vstim=3.3)


# ------------------------------------------------------------------ terms

def test_packet_charge_known_answer():
    parameters = make(t_off=2e-9)
    path = parameters.paths[0]
    # 8 pF x 0.3 V + 300 uA x 2 ns
    assert errors.packet_charge(parameters, path, 300e-6) == pytest.approx(2.4e-12 + 0.6e-12, rel=1e-9)


def test_sense_resistor_cancels_t_off():
    parameters = make(t_off=2e-9, sense_ohm=250.0)
    path = parameters.paths[0]
    assert errors.packet_charge(parameters, path, 300e-6) == pytest.approx(2.4e-12, rel=1e-9)


def test_current_share_of_low_node():
    # C_low takes part of the current, so the current term scales by C / C_tot
    parameters = make(t_off=2e-9, low=8e-12)
    path = parameters.paths[0]
    assert errors.packet_charge(parameters, path, 300e-6) == pytest.approx(2.4e-12 + 0.3e-12, rel=1e-9)


def test_current_sign_of_electrode_voltage():
    parameters = make()
    path = parameters.paths[0]
    base = errors.current(parameters, parameters.cathodic, path, 0.0)
    assert base == pytest.approx(3.0 / 10e3)
    assert errors.current(parameters, parameters.cathodic, path, -0.1) == pytest.approx(2.9 / 10e3)
    assert errors.current(parameters, parameters.anodic, path, -0.1) == pytest.approx(3.1 / 10e3)


def test_drain_sign():
    parameters = make(high=1e-12)
    assert errors.drain_charge(parameters, parameters.cathodic, 0.0, -0.1) == pytest.approx(3.2e-12)
    assert errors.drain_charge(parameters, parameters.anodic, 0.0, -0.1) == pytest.approx(3.4e-12)


def test_terminal_charge():
    parameters = make(t_off=2e-9, terminal=3e-9)
    assert errors.terminal_charge(parameters, parameters.paths[0], 300e-6) == pytest.approx(0.3e-15 * 1e3)


def test_noise_sigma():
    assert errors.noise_sigma(8e-12, 1e-3) == pytest.approx(8e-15)


# ------------------------------------------------------------------ pulses

def test_balanced_pulse_has_no_residual():
    # packet independent of current and no drain: both phases deliver the same
    cathodic, anodic, residual = errors.pulse(make(t_off=2e-9, sense_ohm=250.0), 64)
    assert cathodic == pytest.approx(64 * 2.4e-12, rel=1e-9)
    assert residual == pytest.approx(0.0, abs=1e-18)


def test_residual_sign_and_growth():
    # a positive current term makes anodic packets larger, since the
    # cathodic phase leaves the electrode capacitor aiding the anodic current
    parameters = make(t_off=2e-9)
    short = errors.pulse(parameters, 100)[2]
    long = errors.pulse(parameters, 200)[2]
    assert short > 0
    assert long / short == pytest.approx(4.0, rel=0.05)
    negative = errors.pulse(make(t_off=2e-9, sense_ohm=500.0), 100)[2]
    assert negative < 0


def test_longest_pulse_matches_search():
    parameters = make(t_off=2e-9)
    longest = errors.longest_pulse(parameters, limit=4e-12)
    assert abs(errors.pulse(parameters, longest)[2]) <= 4e-12
    assert abs(errors.pulse(parameters, longest + 1)[2]) > 4e-12
    assert errors.longest_pulse(make(t_off=2e-9, sense_ohm=250.0)) == 4095


def test_delivered_error_picks_worse_phase_in_both_orders():
    assert errors.delivered_error((1.02, 0.97), (1.0, 1.0)) == pytest.approx(-3.0)
    assert errors.delivered_error((0.97, 1.02), (1.0, 1.0)) == pytest.approx(-3.0)
    assert errors.delivered_error((1.05, 1.0), (1.0, 1.0)) == pytest.approx(5.0)


def test_delivered_error_refuses_bad_input():
    with pytest.raises(ValueError):
        errors.delivered_error((1.0,), (1.0, 1.0))
    with pytest.raises(ValueError):
        errors.delivered_error((1.0, 1.0), (0.0, 1.0))


# ------------------------------------------------------------------ parameters

def test_sensed_farad_round_trip():
    parameters = make(t_off=2e-9, low=1.2e-12)
    target = errors.packet_charge(replace(parameters, sensed_farad=0.3e-12), parameters.paths[0], 300e-6)
    assert errors.sensed_farad(parameters, target, 300e-6) == pytest.approx(0.3e-12, rel=1e-6)
    with pytest.raises(ValueError):
        errors.sensed_farad(parameters, 1e-9, 300e-6)


def test_first_farad():
    parameters = make()
    assert errors.first_farad(parameters, 3.0e-12, 2.6e-12) == pytest.approx(0.4e-12 / 0.3)
    with pytest.raises(ValueError):
        errors.first_farad(replace(parameters, ret_level=0.0), 3.0e-12, 2.6e-12)


def test_corrected_packets_closer_than_uncorrected():
    parameters = make(t_off=2e-9)
    target = 1e-9
    count, charge = errors.corrected_packets(parameters, target)
    plain = errors.phase(parameters, parameters.cathodic, errors.uncorrected_packets(target), 0.0)[0]
    assert abs(charge - target) < abs(plain - target)
    assert errors.uncorrected_packets(2.4e-12 * 10) == 10


# ------------------------------------------------------------------ block run logs

def test_log_values(tmp_path):
    (tmp_path / "run.log").write_text("r_en = 116.0\nother line\nc_high = 2.1e-13\n")
    assert blocks.log_values(tmp_path, ("r_en", "c_high")) == {"r_en": 116.0, "c_high": 2.1e-13}
    with pytest.raises(MeasureError):
        blocks.log_values(tmp_path, ("r_en", "r_hs1"))
    (tmp_path / "run.log").write_text("r_en = \n")
    with pytest.raises(MeasureError):
        blocks.log_values(tmp_path, ("r_en",))


def test_cpu_seconds_and_failures():
    text = "Total analysis time (seconds) = 1.5\nx\nTotal analysis time (seconds) = 2.25\n"
    assert blocks.cpu_seconds(text) == pytest.approx(3.75)
    assert blocks._failed("Error: unknown subckt foo\n")
    assert blocks._failed("doAnalyses: TRAN:  Timestep too small\n")
    assert not blocks._failed("Circuit: flecam packet parameters for the error model\n")
