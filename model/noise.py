from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23


def integrate(frequency, density):
    """Integral of a power density over frequency, each interval taken as a power law."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError("frequency and density must be equal vectors of two points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must rise from above zero")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("density must be finite and not negative")
    f1, f2 = frequency[:-1], frequency[1:]
    s1, s2 = density[:-1], density[1:]
    total = 0.0
    for a, b, sa, sb in zip(f1, f2, s1, s2):
        if sa == 0 or sb == 0:
            total += 0.5 * (sa + sb) * (b - a)
            continue
        exponent = np.log(sb / sa) / np.log(b / a)
        if abs(exponent + 1) < 1e-9:
            total += sa * a * np.log(b / a)
        else:
            total += sa * a / (exponent + 1) * ((b / a) ** (exponent + 1) - 1)
    return total


def thermal_current(resistance, temperature_c):
    """4kT/R in A^2/Hz."""
    return 4 * BOLTZMANN * (temperature_c + 273.15) / resistance


@dataclass
class Blocks:
    """Block quantities on one frequency grid, each from its own block simulation."""
    frequency: np.ndarray
    stage_voltage: np.ndarray      # V^2/Hz, input stage referred to the gate
    load_current: np.ndarray       # A^2/Hz, TIA load resistor into a held out
    stage_gm: np.ndarray           # S, gate to held out
    rf_current: np.ndarray         # A^2/Hz, Rf into a held in
    follower_current: np.ndarray   # A^2/Hz, follower and sink into a held fbm
    follower_conductance: float    # S, seen at fbm
    dac_current: np.ndarray        # A^2/Hz, DAC and bias into a held in
    post_voltage: np.ndarray       # V^2/Hz, post-amplifier referred to its input
    gate_static: np.ndarray        # F, input device with its drain held
    gate_stage: np.ndarray         # F, input device with the cascode and source on its drain
    rf_conductance: np.ndarray     # S, Rf seen from in
    rf_capacitance: np.ndarray     # F, Rf seen from in
    dac_capacitance: np.ndarray    # F, DAC seen from in
    wiring: float                  # F, drawn and routed wiring on in


def terms(blocks: Blocks, network, transfer) -> dict:
    """Input-referred noise density at the photodiode, A^2/Hz, term by term."""
    omega = 2 * np.pi * blocks.frequency
    source = network.source_admittance(omega)
    feedback = blocks.rf_conductance + 1j * omega * blocks.rf_capacitance
    shunt = blocks.wiring + blocks.dac_capacitance

    # Noise from the drain of the input device sees the gate with its drain still, and noise
    # from out sees it with the cascode node moving.
    device = source + 1j * omega * (blocks.gate_static + shunt) + feedback
    load = source + 1j * omega * (blocks.gate_stage + shunt) + feedback
    gain = np.abs(network.current_gain(omega)) ** 2

    at_input = {
        "rf": blocks.rf_current,
        "input_stage": blocks.stage_voltage * np.abs(device) ** 2,
        "load": blocks.load_current / blocks.stage_gm ** 2 * np.abs(load) ** 2,
        "follower": blocks.follower_current / blocks.follower_conductance ** 2 * np.abs(feedback) ** 2,
        "dac": blocks.dac_current,
    }
    referred = {name: density / gain for name, density in at_input.items()}
    referred["post"] = blocks.post_voltage / np.asarray(transfer) ** 2
    return referred


def integrated(blocks: Blocks, network, transfer) -> tuple:
    """Integrated input-referred noise in A rms, and each term's share of its power."""
    densities = terms(blocks, network, transfer)
    parts = {name: integrate(blocks.frequency, density) for name, density in densities.items()}
    total = sum(parts.values())
    return np.sqrt(total), {name: value / total for name, value in parts.items()}
