import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, bursts, dac, decks, netlist, network, noise, offset, search, spice
from model.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases" / "model"
FRONTEND = Path(__file__).resolve().parent.parent / "bench" / "frontend.spice"


# NOISE INTEGRAL
def test_lone_resistor_integrates_to_four_kt_over_r_times_band():
    frequency = np.logspace(4, np.log10(250e6), 361)
    density = np.full_like(frequency, noise.thermal_current(7.2e3, 27.0))
    expected = 4 * 1.380649e-23 * 300.15 / 7.2e3 * (250e6 - 1e4)
    assert noise.integrate(frequency, density) == pytest.approx(expected, rel=1e-9)


def test_rising_density_integrates_as_a_power_law():
    frequency = np.logspace(4, np.log10(250e6), 11)
    assert noise.integrate(frequency, 1e-40 * frequency ** 2) == pytest.approx(1e-40 * (250e6 ** 3 - 1e12) / 3, rel=1e-9)
    assert noise.integrate(frequency, 1e-20 / frequency) == pytest.approx(1e-20 * math.log(25e3), rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    ([1e4, 1e4, 2e4], [1.0, 1.0, 1.0]),
    ([1e4, 2e4], [1.0, -1.0]),
    ([1e4, 2e4], [1.0, float("nan")]),
    ([1e4], [1.0]),
])
def test_bad_spectrum_fails(frequency, density):
    with pytest.raises(ValueError):
        noise.integrate(frequency, density)


# INPUT NETWORK AND MATCHING
def test_network_is_read_from_the_bench():
    frontend, short = network.from_bench(netlist.read(FRONTEND))
    assert (frontend.photodiode, frontend.inductance, frontend.resistance, frontend.pad) == (1e-12, 160e-9, 13.4, 0.2e-12)
    assert (short.inductance, short.resistance) == (0.0, 1e-3)


def test_parameter_value_takes_its_default():
    body = netlist.subcircuit(".subckt pd a b cdiode=1.2p\ncpd a 0 {cdiode}\nrs a b 13.4\n.ends pd\n", "pd")
    assert netlist.element_value(body, "cpd") == pytest.approx(1.2e-12)
    assert netlist.element_value(body, "rs") == pytest.approx(13.4)


def test_parameter_without_default_fails():
    body = netlist.subcircuit(".subckt pd a b\ncpd a 0 {cdiode}\n.ends pd\n", "pd")
    with pytest.raises(netlist.NetlistError):
        netlist.element_value(body, "cpd")


def test_source_admittance_and_gain_at_250_mhz():
    omega = 2 * math.pi * 250e6
    frontend = network.InputNetwork()
    assert frontend.source_admittance(omega) == pytest.approx(9.015691e-5 + 2.906455e-3j, rel=1e-6)
    assert abs(frontend.current_gain(omega)) == pytest.approx(1.651305, rel=1e-6)


def flat_blocks(frequency, **changes):
    ones = np.ones_like(frequency)
    values = dict(frequency=frequency, stage_voltage=0 * ones, load_current=0 * ones, stage_gm=ones,
                  rf_current=0 * ones, follower_current=0 * ones, follower_conductance=1.0, dac_current=0 * ones,
                  post_voltage=0 * ones, gate_static=0 * ones, gate_stage=0 * ones, rf_conductance=ones / 7.2e3,
                  rf_capacitance=0 * ones, dac_capacitance=0 * ones, wiring=0.0)
    values.update(changes)
    return noise.Blocks(**values)


def test_matching_term_against_a_hand_value():
    frequency = np.array([250e6])
    blocks = flat_blocks(frequency, stage_voltage=np.array([1e-18]), gate_static=np.array([0.4e-12]))
    terms = noise.terms(blocks, network.InputNetwork(), np.array([1e4]))
    assert terms["input_stage"][0] == pytest.approx(4.601384e-24, rel=1e-5)
    shorted = noise.terms(blocks, network.InputNetwork().shorted(), np.array([1e4]))
    assert shorted["input_stage"][0] == pytest.approx(6.33584e-24, rel=1e-4)


def test_post_amplifier_is_referred_through_the_transimpedance():
    frequency = np.array([1e6])
    blocks = flat_blocks(frequency, post_voltage=np.array([25e-18]))
    terms = noise.terms(blocks, network.InputNetwork(), np.array([5e3]))
    assert terms["post"][0] == pytest.approx(1e-24, rel=1e-12)


# DAC
def test_dac_without_mismatch_has_no_dnl():
    transfer = 0.9e-6 * (dac.CODES - 32)
    assert np.max(np.abs(dac.dnl(transfer))) < 1e-12
    bits, sink = dac.bits_of(transfer)
    assert np.allclose(bits, 0.9e-6 * 2.0 ** np.arange(6))
    assert sink == pytest.approx(32 * 0.9e-6)
    assert np.allclose(dac.current(dac.CODES, bits, sink), transfer)


def test_dac_bit_error_shows_at_its_carry():
    bits = 1e-6 * 2.0 ** np.arange(6)
    bits[5] -= 1e-6
    transfer = dac.current(dac.CODES, bits, 32e-6)
    steps = dac.dnl(transfer)
    lsb = (31 * 1e-6 + 31e-6) / 63
    assert transfer[32] - transfer[31] == pytest.approx(0.0, abs=1e-15)
    assert steps[31] == pytest.approx(-1.0, abs=1e-12)
    assert steps[30] == pytest.approx(1e-6 / lsb - 1, rel=1e-12)


def test_unit_sigma_from_draws():
    rng = np.random.default_rng(1)
    unit = 30e-9
    draws = 1e-6 * 2.0 ** np.arange(6) + rng.normal(0, 1, (4000, 6)) * unit * np.sqrt(2.0 ** np.arange(6))
    assert dac.unit_sigma(draws) == pytest.approx(unit, rel=0.03)
    with pytest.raises(ValueError):
        dac.unit_sigma(draws[:2])


# SEARCH
def ideal_model(**changes):
    values = dict(transimpedance=4e3, post_gain=-0.5, tia_mean=0.0, tia_sigma=0.0, post_mean=0.0, post_sigma=0.0,
                  bits=1e-6 * 2.0 ** np.arange(6), unit_sigma=0.0, sink=32e-6, sink_sigma=0.0, half=0.5e-6,
                  half_sigma=0.0, comparator_mean=0.0, comparator_sigma=0.0, reference_error=np.zeros(6),
                  noise_sigma=0.0)
    values.update(changes)
    return offset.OffsetModel(**values)


@pytest.mark.parametrize("raw", [23.1e-3, -37.7e-3, 1.3e-3, -0.9e-3])
def test_ideal_search_ends_within_half_a_step(raw):
    model = ideal_model()
    parts = {"raw": np.array([raw]), "bits": model.bits, "sink": np.array([model.sink]), "half": np.array([model.half])}
    codes = search.search(offset.during_search(model, parts), np.zeros(1))
    residual = offset.residual(model, parts, codes)[0]
    assert abs(residual) <= model.step / 2 + 1e-12
    assert codes[0] == 32 - round(raw / model.step)


def test_search_keeps_the_highest_code_below_the_threshold():
    model = ideal_model()
    raw = np.linspace(-60e-3, 60e-3, 241)
    parts = {"raw": raw, "bits": model.bits, "sink": np.full(raw.shape, model.sink), "half": np.full(raw.shape, model.half)}
    threshold = np.full(raw.shape, 1.1e-3)
    codes = search.search(offset.during_search(model, parts), threshold)
    levels = raw[:, None] + model.transimpedance * (dac.current(dac.CODES, model.bits, model.sink) - model.half)
    below = np.where(levels <= threshold[:, None], dac.CODES, -1).max(axis=1)
    assert np.array_equal(codes, np.maximum(below, 0))


def test_comparator_offset_moves_the_residual_with_its_sign():
    for threshold in (2e-3, -2e-3):
        model = ideal_model(comparator_mean=threshold, tia_sigma=20e-3)
        residuals, _ = bursts.run(model, count=2000, seed=3)
        assert np.mean(residuals) == pytest.approx(threshold, abs=0.1e-3)


# SUMMARY
def test_summary_is_the_same_for_a_mirrored_spread():
    values = np.array([-1e-3, 2e-3, 4e-3, -7e-3])
    ahead, behind = bursts.summary(values), bursts.summary(-values[::-1])
    assert ahead["three_sigma"] == pytest.approx(behind["three_sigma"])
    assert ahead["mean"] == pytest.approx(-behind["mean"])
    assert ahead["three_sigma"] == pytest.approx(0.5e-3 + 3 * np.std(values, ddof=1))
    assert ahead["within"] == pytest.approx(0.75)


def test_noise_error_is_the_same_either_side():
    assert bench.error_db(45.0, 50.0) == pytest.approx(bench.error_db(50.0, 45.0))
    assert bench.error_db(50.0, 45.0) == pytest.approx(20 * math.log10(50 / 45))


# RESULTS THAT MUST FAIL
def test_truncated_noise_table_fails():
    with pytest.raises(SimulationError, match="line 6: 2 fields for 3 columns"):
        spice.table(CASES / "noise_stage_truncated.txt", ["frequency", "inoise_spectrum"])


def test_garbled_noise_table_fails():
    with pytest.raises(SimulationError, match="line 3"):
        spice.table(CASES / "noise_stage_garbled.txt", ["frequency", "inoise_spectrum"])


def test_missing_table_and_short_table_fail(tmp_path):
    with pytest.raises(SimulationError, match="was not written"):
        spice.table(tmp_path / "dac_transfer.txt", ["dac_current"])
    (tmp_path / "dac_transfer.txt").write_text(" v-sweep dac_current\n 0 -2.95e-05\n")
    with pytest.raises(SimulationError, match="1 rows, 64 expected"):
        spice.table(tmp_path / "dac_transfer.txt", ["dac_current"], rows=64)


@pytest.mark.parametrize("case, message", [
    ("receiver_noise_missing.log", "transistor_noise_short_na not printed"),
    ("receiver_noise_twice.log", "transistor_noise_na printed twice"),
    ("receiver_noise_nan.log", "transistor_noise_na not printed"),
])
def test_bad_simulation_output_fails(case, message):
    with pytest.raises(SimulationError, match=message):
        spice.figures((CASES / case).read_text(), ["transistor_noise_na", "transistor_noise_short_na"])


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("Broken deck\nr1 a 0 1k\nxmissing a 0 nosuchcell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        spice.run(deck)


def test_header_without_mismatch_switch_fails(tmp_path):
    setup = decks.Setup(root=tmp_path, folder=tmp_path, header=CASES / "header_without_mismatch.spice",
                        cells=tmp_path / "cells.spice", vdd=1.8)
    with pytest.raises(netlist.NetlistError, match="MC_MM_SWITCH"):
        decks.mismatch_header(setup, 5)


def test_comparator_at_the_edge_of_its_window_fails():
    lines = []
    for copy in range(1, decks.COMPARATOR_COPIES + 1):
        found = 0.5e-3 + (2.9e-3 if copy == 4 else 0.0)
        lines += [f"preamp_{copy} = 0.5e-3", f"window_{copy} = 2.9e-3", f"comparator_{copy} = {found}"]
    with pytest.raises(SimulationError, match=r"draws \[4\]"):
        bench.comparator_offsets("\n".join(lines))


def test_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_DIR"):
        bench.environment()


# NETLISTS
def test_wiring_on_a_node():
    text = ".subckt core in out vss\nCw0 in out 1.5f\nCw1 vss in 2e-15\nCw2 out vss 9f\nCw3 in in 4f\n.ends core\n"
    body = netlist.subcircuit(text, "core")
    assert netlist.node_capacitance(body, "in") == pytest.approx(3.5e-15)
    assert netlist.value("160n") == pytest.approx(160e-9) and netlist.value("1meg") == pytest.approx(1e6)
    with pytest.raises(netlist.NetlistError):
        netlist.value("1.2.3p")


def test_sigma_bound_of_twelve_draws():
    assert offset.sigma_bound(1.0, 11) == pytest.approx(1.4043, rel=1e-3)
    assert offset.sigma_bound(1.0, 1000) == pytest.approx(1.0, abs=0.05)
    mean, sigma = offset.sample([1.0, 2.0, 3.0, 4.0], "draws")
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(offset.sigma_bound(np.std([1, 2, 3, 4], ddof=1), 3))
    with pytest.raises(ValueError):
        offset.sample([1.0, float("nan"), 2.0], "draws")
