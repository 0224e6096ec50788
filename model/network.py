from dataclasses import dataclass

import numpy as np

from . import netlist


@dataclass
class InputNetwork:
    """Photodiode, series inductor with its loss, and pad, as in bench/frontend.spice."""
    photodiode: float = 1e-12     # F
    inductance: float = 160e-9    # H
    resistance: float = 13.4      # ohm in series with the inductor
    pad: float = 0.2e-12          # F

    def series(self, omega):
        return self.resistance + 1j * omega * self.inductance

    def source_admittance(self, omega):
        """Y_s = jw Cpad + 1 / (R + jw L + 1 / (jw Cpd)), seen from in."""
        return 1j * omega * self.pad + 1.0 / (self.series(omega) + 1.0 / (1j * omega * self.photodiode))

    def current_gain(self, omega):
        """Short-circuit current at in for a unit photodiode current."""
        return 1.0 / (1.0 + 1j * omega * self.photodiode * self.series(omega))

    def shorted(self, wire: float = 1e-3):
        return InputNetwork(self.photodiode, 0.0, wire, self.pad)


def from_bench(text: str) -> tuple:
    """The network and its shorted twin, read from the frontend subcircuits."""
    body = netlist.subcircuit(text, "frontend")
    network = InputNetwork(
        photodiode=netlist.element_value(body, "cpd"),
        inductance=netlist.value(netlist.element(body, "lser")[3]),
        resistance=netlist.value(netlist.element(body, "rser")[3]),
        pad=netlist.value(netlist.element(body, "cpad")[3]))
    short = netlist.subcircuit(text, "frontend_short")
    wire = netlist.value(netlist.element(short, "rwire")[3])
    return network, network.shorted(wire)
