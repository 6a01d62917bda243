#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench.py    Command benches of the error model
# ------------------------------------------------------------------------------

import argparse
import sys

import blocks
import errors
import measure
from measure import MeasureError

PAD_FARAD = 1e-12          # E1 and E2 pads, as every deck loads them
PIN_WIRE_FARAD = 65e-15   # pin wire (25 fF) and TOP wire (40 fF) of the macro level
LOW_FARAD = 1.25e-12       # RET with the low pin, architecture section 1
STIM_OHM = 1.0             # VSTIM feed of every deck
PRECHARGE_HELD = -0.114    # V, electrode capacitor after a 4095-packet cathodic phase
PULSE_PACKETS = 8


# ------------------------------------------------------------------ block runs

def block_parameters(run):
    """Runs the passive, switch and packet decks and builds the model's parameters."""
    passives = blocks.log_values(run.simulate("passives"),
                                 ("unit_farad_1", "unit_farad_2", "sense_ohm_1", "sense_ohm_2"))
    switches = blocks.log_values(run.simulate("switches"),
                                 ("r_en", "r_hs1", "r_hs2", "r_ls1", "r_ls2", "r_st1", "r_st2",
                                  "c_high_cathodic", "c_high_anodic"))
    folder = run.simulate("packets", levels=("flecam.spice",))
    deck = blocks.log_values(folder, ("electrode_ohm", "electrode_farad"))
    waves = blocks.packet_vectors(measure.read_raw(folder / "waves.raw"))
    units = (passives["unit_farad_1"], passives["unit_farad_2"])
    packet = blocks.packet_parameters(waves, deck["electrode_ohm"], units)
    return assemble(passives, switches, packet, deck), packet


def assemble(passives, switches, packet, deck):
    """Model parameters from the block figures (error model sections 2 to 4)."""
    vstim = 1.0 + float(blocks.rail()) * (float(blocks.vddh()) - 1.0)
    paths = tuple(
        errors.Path(unit_farad=passives[f"unit_farad_{index}"],
                    sense_ohm=passives[f"sense_ohm_{index}"],
                    steer_ohm=switches[f"r_st{index}"],
                    trip_level=packet["trip_level_v"][index - 1],
                    t_off=packet["t_off_s"][index - 1],
                    injection=packet["injection_c"][index - 1])
        for index in (1, 2))
    cathodic = errors.Polarity(
        bridge_ohm=STIM_OHM + switches["r_en"] + switches["r_hs2"] + switches["r_ls1"],
        high_farad=switches["c_high_cathodic"] + PAD_FARAD + PIN_WIRE_FARAD)
    anodic = errors.Polarity(
        bridge_ohm=STIM_OHM + switches["r_en"] + switches["r_hs1"] + switches["r_ls2"],
        high_farad=switches["c_high_anodic"] + PAD_FARAD + PIN_WIRE_FARAD)
    draft = errors.Parameters(
        paths=paths, cathodic=cathodic, anodic=anodic, sensed_farad=0.0, low_farad=LOW_FARAD,
        first_farad=0.0, ret_level=packet["ret_level_v"],
        terminal_delay=packet["pkt_delay_s"] + errors.SEQUENCER_BRIDGES + packet["en_delay_s"],
        vstim=vstim, r_electrode=deck["electrode_ohm"], c_electrode=deck["electrode_farad"])
    sensed = errors.sensed_farad(draft, packet["steady_packet_c"], packet["steady_current_a"])
    draft = errors.replace(draft, sensed_farad=sensed)
    first = errors.first_farad(draft, packet["first_packet_c"], packet["steady_packet_c"])
    return errors.replace(draft, first_farad=first)


# ------------------------------------------------------------------ benches

def model_bench():
    run = blocks.Run()
    parameters, packet = block_parameters(run)

    folder = run.simulate("pulse", levels=("flecam.spice", "flecam_seq.spice"),
                          replace={"flecam_seq_top.so": "flecam_seq_model_top.so"}, stopped=True)
    deck = blocks.log_values(folder, ("electrode_ohm", "electrode_farad"))
    measured = measure.pulse_figures(measure.read_raw(folder / "waves.raw"), deck["electrode_ohm"],
                                     deck["electrode_farad"], packets=PULSE_PACKETS)
    if not measured["complete"]:
        raise MeasureError("the transistor pulse did not complete")
    cathodic, anodic, residual = errors.pulse(parameters, PULSE_PACKETS)
    error = errors.delivered_error((cathodic, anodic), (measured["delivered_cathodic_pc"] * 1e-12,
                                                         measured["delivered_anodic_pc"] * 1e-12))

    long_residual = errors.pulse(parameters, 4095)[2]
    precharged = errors.pulse(parameters, 64, held=PRECHARGE_HELD)[2]
    figures = {
        "delivered_error_pct": error,
        "model_cathodic_pc": cathodic * 1e12,
        "model_anodic_pc": anodic * 1e12,
        "pulse_cathodic_pc": measured["delivered_cathodic_pc"],
        "pulse_anodic_pc": measured["delivered_anodic_pc"],
        "model_residual_8_pc": residual * 1e12,
        "pulse_residual_8_pc": measured["residual_pc"],
        "residual_4095_pc": long_residual * 1e12,
        "longest_pulse_4pc": errors.longest_pulse(parameters),
        "precharged_64_pc": precharged * 1e12,
        "noise_sigma_fc": errors.noise_sigma(parameters.paths[0].unit_farad, noise_volts(run)) * 1e15,
    }
    figures.update(parameter_figures(parameters, packet))
    figures["block_cpu_s"] = run.cpu_seconds
    return figures


def mc_bench():
    run = blocks.Run()
    parameters, packet = block_parameters(run)
    figures = {"residual_pc": errors.pulse(parameters, 64)[2] * 1e12}
    figures.update(parameter_figures(parameters, packet))
    figures["block_cpu_s"] = run.cpu_seconds
    return figures


def noise_volts(run):
    """Comparator input noise over the loop bandwidth, from .noise (error model section 5)."""
    return blocks.log_values(run.simulate("noise"), ("input_noise_v",))["input_noise_v"]


def parameter_figures(parameters, packet):
    first, second = parameters.paths
    return {
        "t_off_1_ns": first.t_off * 1e9,
        "t_off_2_ns": second.t_off * 1e9,
        "trip_1_mv": first.trip_level * 1e3,
        "trip_2_mv": second.trip_level * 1e3,
        "unit_1_pf": first.unit_farad * 1e12,
        "unit_2_pf": second.unit_farad * 1e12,
        "injection_1_fc": first.injection * 1e15,
        "injection_2_fc": second.injection * 1e15,
        "sense_ohm": first.sense_ohm,
        "sensed_pf": parameters.sensed_farad * 1e12,
        "first_pf": parameters.first_farad * 1e12,
        "terminal_delay_ns": parameters.terminal_delay * 1e9,
        "bridge_cathodic_ohm": parameters.cathodic.bridge_ohm,
        "bridge_anodic_ohm": parameters.anodic.bridge_ohm,
        "high_cathodic_pf": parameters.cathodic.high_farad * 1e12,
        "high_anodic_pf": parameters.anodic.high_farad * 1e12,
        "steady_packet_pc": packet["steady_packet_c"] * 1e12,
        "drain_block_pc": packet["drain_c"] * 1e12,
    }


BENCHES = {"model": model_bench, "mc": mc_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description="error model bench of one corner or sample")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    try:
        figures = BENCHES[arguments.bench]()
    except (MeasureError, OSError, ValueError) as error:
        print(f"bench {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
