import os
import sys
from pathlib import Path

import numpy as np

from . import bursts, dac, decks, fit, netlist, network, noise, offset, spice
from .spice import SimulationError

LIMIT = 6e-3    # V, offset after calibration either side of zero


def error_db(model_na, transistor_na):
    """Distance between two noise figures in dB, the same whichever is higher."""
    return abs(20 * np.log10(model_na / transistor_na))


def environment() -> decks.Setup:
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set; the model runs as a signoff command bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return decks.Setup(root=Path.cwd(), folder=folder, header=Path(os.environ["SIGNOFF_HEADER"]),
                       cells=Path(os.environ["SIGNOFF_NETLIST"]), vdd=float(os.environ["SIGNOFF_VDD"]))


# One deck at a time, because signoff already runs the corners side by side on one core each.
def run_all(decks_to_run: dict) -> dict:
    return {name: spice.run(deck) for name, deck in decks_to_run.items()}


def draws(output: str, prefix: str, copies: int, source: str) -> np.ndarray:
    names = [f"{prefix}_{copy}" for copy in range(1, copies + 1)]
    found = spice.figures(output, names, source)
    return np.array([found[name] for name in names])


def comparator_offsets(output: str) -> np.ndarray:
    copies = decks.COMPARATOR_COPIES
    found = draws(output, "comparator", copies, "comparator")
    centre = draws(output, "preamp", copies, "comparator")
    window = draws(output, "window", copies, "comparator")
    resolution = 2 * window / 2 ** decks.SEARCH_STEPS
    at_edge = np.abs(np.abs(found - centre) - window) < 2 * resolution
    if np.any(at_edge):
        copies = [int(index) + 1 for index in np.flatnonzero(at_edge)]
        raise SimulationError(f"comparator offset at the edge of its window in draws {copies}")
    return found


def wiring(setup: decks.Setup) -> float:
    """Capacitance of the extracted core and of the top-level wire on in."""
    core = netlist.subcircuit(netlist.read(setup.cells), "rx_core")
    top = netlist.subcircuit(setup.circuit("rx"), "rx_open")
    return netlist.node_capacitance(core, "in") + netlist.node_capacitance(top, "in")


def main() -> int:
    setup = environment()

    # OPERATING POINT AND TRANSISTORS
    names = list(decks.OP_NODES) + ["zt_diff", "zt_out"]
    names += [f"{device}_{quantity}" for device in decks.SCHEMATIC_DEVICES
              for quantity in ("gm", "gmbs", "gds", "id")]
    first = run_all({"op": decks.operating_point(setup), "receiver": decks.receiver_noise(setup)})
    op = spice.figures(first["op"], names, "operating_point")
    transistor = spice.figures(first["receiver"], ["transistor_noise_na", "transistor_noise_short_na"],
                               "receiver_noise")

    # BLOCKS AND DRAWS
    common_mode = (op["v_outp"] + op["v_outn"]) / 2
    second = run_all({
        "blocks": decks.blocks(setup, op),
        "comparator": decks.comparator(setup, common_mode),
        "offsets": decks.offsets(setup),
        "dac": decks.dac_draws(setup, op),
        "reference": decks.reference(setup),
    })

    # NOISE
    block_figures = spice.figures(second["blocks"], ["fol_gm", "fol_gmbs", "fol_gds", "sink_gds", "dac_half"],
                                  "blocks")
    blocks = fit.blocks(setup.folder, block_figures, wiring(setup))
    transfer, transfer_short = fit.transfer(setup.folder, blocks.frequency)
    frontend, frontend_short = network.from_bench(netlist.read(setup.root / "bench" / "frontend.spice"))
    model_noise, shares = noise.integrated(blocks, frontend, transfer)
    model_noise_short, _ = noise.integrated(blocks, frontend_short, transfer_short)

    # OFFSET SOURCES
    if op["zt_diff"] <= 0:
        raise SimulationError(f"outp - outn falls for a current into in ({op['zt_diff']:.4g} ohm)")
    post_gain = op["zt_diff"] / op["zt_out"]
    tia = draws(second["offsets"], "tia", decks.COPIES, "offsets")
    raw = draws(second["offsets"], "raw", decks.COPIES, "offsets")
    tia_mean, tia_sigma = offset.sample(tia, "tia")
    post_mean, post_sigma = offset.sample(offset.post_offsets(tia, raw, post_gain), "post")
    nominal = spice.table(setup.folder / "dac_transfer.txt", ["dac_current"], rows=64)["dac_current"]
    bits, sink = dac.bits_of(nominal)
    bit_draws = np.column_stack([draws(second["dac"], f"bit{bit}", decks.COPIES, "dac_draws")
                                 for bit in range(dac.BITS)])
    sink_draws = draws(second["dac"], "sink", decks.COPIES, "dac_draws")
    half_draws = draws(second["dac"], "half", decks.COPIES, "dac_draws")
    comparator = comparator_offsets(second["comparator"])
    reference = spice.table(setup.folder / "reference.txt", ["time", "ref_error"])
    if reference["time"][-1] < decks.strobe_times()[-1]:
        raise SimulationError("reference.txt ends before the last strobe")
    reference_error = np.interp(decks.strobe_times(), reference["time"], reference["ref_error"])

    sink_mean, sink_sigma = offset.sample(sink_draws, "sink")
    half_mean, half_sigma = offset.sample(half_draws, "half")
    comparator_mean, comparator_sigma = offset.sample(comparator, "comparator")
    unit = offset.sigma_bound(dac.unit_sigma(bit_draws), dac.BITS * (decks.COPIES - 1))
    model = offset.OffsetModel(
        transimpedance=op["zt_diff"], post_gain=post_gain,
        tia_mean=tia_mean, tia_sigma=tia_sigma, post_mean=post_mean, post_sigma=post_sigma,
        bits=bits, unit_sigma=unit, sink=sink, sink_sigma=sink_sigma,
        half=nominal[32] - block_figures["dac_half"], half_sigma=half_sigma,
        comparator_mean=comparator_mean, comparator_sigma=comparator_sigma,
        reference_error=reference_error, noise_sigma=model_noise * op["zt_diff"])

    # BURSTS
    residuals, codes = bursts.run(model)
    spread = bursts.summary(residuals, LIMIT)
    np.savetxt(setup.folder / "offsets_mv.txt", residuals * 1e3, fmt="%.5f")

    figures = {
        "noise_error_db": error_db(model_noise * 1e9, transistor["transistor_noise_na"]),
        "model_noise_na": model_noise * 1e9,
        "transistor_noise_na": transistor["transistor_noise_na"],
        "model_noise_short_na": model_noise_short * 1e9,
        "transistor_noise_short_na": transistor["transistor_noise_short_na"],
        "offset_mean_mv": spread["mean"] * 1e3,
        "offset_sigma_mv": spread["sigma"] * 1e3,
        "offset_within_pct": spread["within"] * 100,
        "offset_3sigma_mv": spread["three_sigma"] * 1e3,
        "comparator_sigma_mv": model.comparator_sigma * 1e3,
        "step_mv": model.step * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    # DETAILS FOR THE NOTES
    details = [f"{name} share {value:.3f}" for name, value in shares.items()]
    details += [
        f"codes {codes.min()} to {codes.max()}",
        f"unit sigma {model.unit_sigma * 1e9:.2f} nA",
        f"tia {tia_mean * 1e3:.3f} +- {tia_sigma * 1e3:.3f} mV",
        f"post {post_mean * 1e3:.3f} +- {post_sigma * 1e3:.3f} mV",
        f"sink {sink * 1e6:.3f} uA, draws {sink_mean * 1e6:.3f} +- {sink_sigma * 1e6:.3f} uA",
        f"half {model.half * 1e9:.1f} nA, draws {half_mean * 1e9:.1f} +- {half_sigma * 1e9:.1f} nA",
        f"comparator {comparator_mean * 1e3:.3f} +- {comparator_sigma * 1e3:.3f} mV",
        f"reference error {reference_error[-1] * 1e6:.2f} uV at the last strobe",
        f"decision noise {model.noise_sigma * 1e3:.3f} mV",
        f"post gain {post_gain:.4f}",
        f"transimpedance {op['zt_diff']:.1f} ohm",
    ]
    (setup.folder / "model.txt").write_text("\n".join(details) + "\n")
    print("\n".join(details), file=sys.stderr)
    return 0
