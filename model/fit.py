from pathlib import Path

import numpy as np

from . import noise, spice
from .spice import SimulationError


def on_grid(frequency, source_frequency, values):
    """Values of an AC table interpolated in log frequency onto the noise grid."""
    if frequency[0] < source_frequency[0] * (1 - 1e-6) or frequency[-1] > source_frequency[-1] * (1 + 1e-6):
        raise SimulationError("the AC sweep does not cover the noise sweep")
    return np.interp(np.log(frequency), np.log(source_frequency), values)


def noise_table(folder: Path, name: str) -> dict:
    return spice.table(folder / f"noise_{name}.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"])


def blocks(folder: Path, block_figures: dict, wiring: float) -> noise.Blocks:
    """The block quantities of the noise model from the tables of the blocks deck."""
    tables = {name: noise_table(folder, name) for name in ("stage", "load", "rf", "follower", "dac", "post")}
    frequency = tables["stage"]["frequency"]
    for name, table in tables.items():
        if len(table["frequency"]) != len(frequency) or not np.allclose(table["frequency"], frequency, rtol=1e-9):
            raise SimulationError(f"noise_{name}.txt is not on the grid of noise_stage.txt")
    admittance = spice.table(folder / "admittance.txt", ["frequency", "c_static", "c_stage", "gm_stage", "g_rf",
                                                         "c_rf", "c_dac"])

    def ac(name):
        return on_grid(frequency, admittance["frequency"], admittance[name])

    conductance = (block_figures["fol_gm"] + block_figures["fol_gmbs"] + block_figures["fol_gds"]
                   + block_figures["sink_gds"])
    return noise.Blocks(
        frequency=frequency,
        stage_voltage=tables["stage"]["inoise_spectrum"] ** 2,
        load_current=tables["load"]["onoise_spectrum"] ** 2,
        stage_gm=ac("gm_stage"),
        rf_current=tables["rf"]["onoise_spectrum"] ** 2,
        follower_current=tables["follower"]["onoise_spectrum"] ** 2,
        follower_conductance=conductance,
        dac_current=tables["dac"]["onoise_spectrum"] ** 2,
        post_voltage=tables["post"]["inoise_spectrum"] ** 2,
        gate_static=ac("c_static"),
        gate_stage=ac("c_stage"),
        rf_conductance=ac("g_rf"),
        rf_capacitance=ac("c_rf"),
        dac_capacitance=ac("c_dac"),
        wiring=wiring)


def transfer(folder: Path, frequency) -> tuple:
    """Photodiode to out of the receiver, inductor in place and shorted, on the noise grid."""
    table = spice.table(folder / "transfer.txt", ["frequency", "zpd", "zpd_short"])
    return (on_grid(frequency, table["frequency"], table["zpd"]),
            on_grid(frequency, table["frequency"], table["zpd_short"]))
