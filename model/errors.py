#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# errors.py    Error model of the charge metering
# ------------------------------------------------------------------------------
# Section numbers refer to the error model document (doc/error_model.rst).

from dataclasses import dataclass, replace

VREF = 0.3                 # V
NOMINAL_PACKET = 8e-12 * VREF
SEQUENCER_BRIDGES = 70e-12  # s, ADC and d_cosim delays plus half the DAC edge of the wrapper


@dataclass(frozen=True)
class Polarity:
    """Terms of one polarity: the bridge path it conducts through and its high pin."""
    bridge_ohm: float          # EN + HS + LS (+ VSTIM source) in series
    high_farad: float          # high pin and TOP, drained when EN opens
    edge_charge: float = 0.0   # bridge switch charge put through the electrode at the phase edges


@dataclass(frozen=True)
class Path:
    """Terms of one metering path."""
    unit_farad: float          # C, unit capacitor with its plate wiring
    sense_ohm: float           # R, between the sensed node and the plate
    steer_ohm: float           # ST switch
    trip_level: float          # V of the sensed node when the comparator trips (VREF + Vos)
    t_off: float               # s, trip to the ST switch opening
    injection: float           # C taken from the plate as ST opens


@dataclass(frozen=True)
class Parameters:
    paths: tuple               # (path 1, path 2)
    cathodic: Polarity
    anodic: Polarity
    sensed_farad: float        # C_S, sensed node
    low_farad: float           # C_low, RET and the low pin
    first_farad: float         # capacitance that the first packet charges from zero beyond a steady one
    ret_level: float           # V of RET when the first packet ends
    terminal_delay: float      # s, last trip to the EN switch opening
    vstim: float
    r_electrode: float = 10e3
    c_electrode: float = 100e-9


# ------------------------------------------------------------------ terms

def total_farad(path, parameters):
    """C_tot = C + C_low + C_S (section 2)."""
    return path.unit_farad + parameters.low_farad + parameters.sensed_farad


def current(parameters, polarity, path, held):
    """Electrode current at the trip, with the electrode capacitor at held
    (V(emid) - V(E2)); cathodic current falls as held goes negative (section 3)."""
    sign = 1.0 if polarity is parameters.cathodic else -1.0
    share = (path.unit_farad + parameters.sensed_farad) / total_farad(path, parameters)
    ohms = parameters.r_electrode + polarity.bridge_ohm + path.steer_ohm * share
    return max(parameters.vstim - path.trip_level + sign * held, 0.0) / ohms


def packet_charge(parameters, path, amps):
    """Q = (C + C_S) (VREF + Vos) + I ((C + C_S) t_off - R C^2) / C_tot - Q_inj (section 2)."""
    c, cs = path.unit_farad, parameters.sensed_farad
    ctot = total_farad(path, parameters)
    return ((c + cs) * path.trip_level
            + amps * ((c + cs) * path.t_off - path.sense_ohm * c * c) / ctot
            - path.injection)


def first_packet(parameters):
    """Charge of the first packet beyond a steady one, RET starting from zero (section 4.1)."""
    return parameters.first_farad * parameters.ret_level


def terminal_charge(parameters, path, amps):
    """Current after the last packet's ST opening until EN opens (section 4.2)."""
    return amps * (parameters.terminal_delay - path.t_off)


def drain_charge(parameters, polarity, amps, held):
    """High pin and TOP drained through the electrode once EN is open (section 4.3)."""
    sign = 1.0 if polarity is parameters.cathodic else -1.0
    high = parameters.vstim - amps * polarity.bridge_ohm
    return polarity.high_farad * (high + sign * held)


def noise_sigma(unit_farad, noise_volts):
    """Packet charge spread from comparator noise referred to its input (section 5).
    An estimate from .noise, because ngspice has no periodic noise analysis."""
    return unit_farad * noise_volts


# ------------------------------------------------------------------ pulses

def phase(parameters, polarity, packets, held):
    """Charge delivered in one phase of packets and the electrode voltage after
    it. The electrode capacitor is integrated packet by packet, and every phase
    starts on path 1 (section 3)."""
    sign = 1.0 if polarity is parameters.cathodic else -1.0
    delivered = first_packet(parameters) + polarity.edge_charge
    held -= sign * delivered / parameters.c_electrode
    amps = 0.0
    path = parameters.paths[0]
    for index in range(packets):
        path = parameters.paths[index % 2]
        amps = current(parameters, polarity, path, held)
        charge = packet_charge(parameters, path, amps)
        delivered += charge
        held -= sign * charge / parameters.c_electrode
    tail = terminal_charge(parameters, path, amps)
    tail += drain_charge(parameters, polarity, amps, held - sign * tail / parameters.c_electrode)
    delivered += tail
    held -= sign * tail / parameters.c_electrode
    return delivered, held


def pulse(parameters, packets, held=0.0):
    """Biphasic pulse: (cathodic charge, anodic charge, residual). The residual
    is the change of the electrode capacitor's charge, anodic less cathodic."""
    start = held
    cathodic, held = phase(parameters, parameters.cathodic, packets, held)
    anodic, held = phase(parameters, parameters.anodic, packets, held)
    return cathodic, anodic, parameters.c_electrode * (held - start)


def longest_pulse(parameters, limit=4e-12, most=4095):
    """Largest packet count up to most whose residual stays within limit (section 6).
    The residual grows about with the square of the count, so the search is by bisection
    on the first count that misses."""
    if abs(pulse(parameters, most)[2]) <= limit:
        return most
    low, high = 1, most
    if abs(pulse(parameters, low)[2]) > limit:
        return 0
    while high - low > 1:
        middle = (low + high) // 2
        if abs(pulse(parameters, middle)[2]) <= limit:
            low = middle
        else:
            high = middle
    return low


def delivered_error(model, measured):
    """Model against transistors in percent, the worse of the two phases, with its sign."""
    if len(model) != len(measured) or not measured:
        raise ValueError("one model charge per measured phase is needed")
    errors = []
    for predicted, seen in zip(model, measured):
        if not seen > 0:
            raise ValueError(f"measured charge {seen!r} is not positive")
        errors.append(100.0 * (predicted - seen) / seen)
    return max(errors, key=abs)


def uncorrected_packets(target):
    """Packet count for a target charge at the nominal 2.4 pC (section 7)."""
    return max(1, round(target / NOMINAL_PACKET))


def corrected_packets(parameters, target, most=4095):
    """Packet count whose modelled cathodic charge comes closest to target (section 7)."""
    guess = uncorrected_packets(target)
    per_packet = phase(parameters, parameters.cathodic, min(max(guess, 2), most), 0.0)[0] / min(max(guess, 2), most)
    best = None
    for count in {max(1, min(most, round(target / per_packet) + step)) for step in (-2, -1, 0, 1, 2)}:
        charge = phase(parameters, parameters.cathodic, count, 0.0)[0]
        if best is None or abs(charge - target) < abs(best[1] - target):
            best = (count, charge)
    return best


# ------------------------------------------------------------------ parameters from block runs

def sensed_farad(parameters, steady_charge, amps, most=2e-12):
    """C_S for which the packet term of section 2 gives the steady packet that the
    packet run delivered at its current, averaged over both paths (section 2.1)."""
    def mismatch(farad):
        trial = replace(parameters, sensed_farad=farad)
        charges = [packet_charge(trial, path, amps) for path in trial.paths]
        return sum(charges) / len(charges) - steady_charge

    low, high = 0.0, most
    if mismatch(low) > 0 or mismatch(high) < 0:
        raise ValueError(f"no sensed capacitance within 0 to {most:.3g} F gives {steady_charge:.4g} C")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if mismatch(middle) > 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def first_farad(parameters, first_charge, steady_charge):
    """Capacitance charged from zero by the first packet beyond a steady one (section 4.1)."""
    if not parameters.ret_level > 0:
        raise ValueError("RET level at the first packet must be positive")
    return (first_charge - steady_charge) / parameters.ret_level
