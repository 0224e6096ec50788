import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TOLERANCE_DEG = 0.5
ECHO = re.compile(r"^(\w+) = (.*)$")
ERROR = re.compile(r"^\s*error\b", re.I)


# DECK RUNNER
def simulate(deck, folder):
    """Run one case deck in batch from folder, finding bench/ through sourcepath as signoff does."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    path = CASES / deck
    assert path.is_file(), f"missing case deck {path}"
    (folder / ".spiceinit").write_text(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run([ngspice, "-b", str(path)], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=60)
    log = (result.stdout + result.stderr).splitlines()
    assert result.returncode == 0, f"ngspice exited {result.returncode}:\n" + "\n".join(log)
    figures = {}
    for line in log:
        match = ECHO.match(line.strip())
        if match and match[2].strip():
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pytest.fail(f"unparsed figure line: {line}")
    errors = [line for line in log if ERROR.match(line)]
    return figures, errors


# KNOWN ANSWERS
def polynomial(gain, poles_at_origin, zeros_hz, poles_hz, f0):
    """Numerator and denominator of T in p = s / (2 pi f0)."""
    numerator = np.poly1d([gain])
    denominator = np.poly1d([1.0])
    for zero in zeros_hz:
        numerator *= np.poly1d([f0 / zero, 1.0])
    for pole in poles_hz:
        denominator *= np.poly1d([f0 / pole, 1.0])
    denominator *= np.poly1d([1.0] + [0.0] * poles_at_origin)
    return numerator, denominator


def mirrored(numerator, denominator):
    """The same loop at p -> 1/p, both sides multiplied by p^order."""
    order = max(numerator.order, denominator.order)
    flip = lambda side: np.poly1d(list(side.coeffs[::-1]) + [0.0] * (order - side.order))
    return flip(numerator), flip(denominator)


def crossings(numerator, denominator, f0, start_hz=1.0, stop_hz=1e6):
    """Frequency (Hz) and margin (deg) of every unity crossing, in frequency order.

    |T(jw)| = 1 is a root of N(p) N(-p) - D(p) D(-p) on the imaginary axis. The phase is unwrapped
    from start_hz, as cph does in the deck."""
    negate = np.poly1d([-1.0, 0.0])
    level = numerator * numerator(negate) - denominator * denominator(negate)
    roots = [root.imag for root in level.roots if root.imag > 0 and abs(root.real) < 1e-6 * abs(root)]
    found = sorted(f0 * x for x in roots if start_hz < f0 * x < stop_hz)
    loop = lambda f: numerator(1j * f / f0) / denominator(1j * f / f0)
    for f in found:
        assert abs(abs(loop(f)) - 1) < 1e-9, f"root at {f} Hz is not on |T| = 1"
    grid = np.union1d(np.logspace(math.log10(start_hz), math.log10(stop_hz), 6001), found)
    phase = np.degrees(np.unwrap(np.angle(loop(grid))))
    return [(f, 180 - abs(phase[np.searchsorted(grid, f)])) for f in found]


# Integrator with a pole at its unity frequency, unity at x^2 (1 + x^2) = 1 in units of the pole
SINGLE_DEG = 90 - math.degrees(math.atan(math.sqrt((math.sqrt(5) - 1) / 2)))

# Integrator at 100 Hz, double zero at 300 Hz, double pole at 10 kHz, referred to 1 kHz
THREE = polynomial(0.1, 1, [300.0, 300.0], [1e4, 1e4], 1e3)


# CASES
def test_single_crossing(tmp_path):
    figures, errors = simulate("single.sp", tmp_path)
    assert not errors
    assert figures["crossings"] == 1
    assert figures["margin_deg"] == pytest.approx(SINGLE_DEG, abs=TOLERANCE_DEG)


def test_single_crossing_numpy_agrees():
    answer = crossings(*polynomial(1.0, 1, [], [1e3], 1e3), 1e3)
    assert len(answer) == 1
    assert answer[0][1] == pytest.approx(SINGLE_DEG, abs=1e-6)


def test_three_crossings_worst_last(tmp_path):
    answer = crossings(*THREE, 1e3)
    margins = [margin for _, margin in answer]
    assert len(margins) == 3 and int(np.argmin(margins)) == 2
    assert max(margins) - min(margins) > 10 * TOLERANCE_DEG
    figures, errors = simulate("three_worst_last.sp", tmp_path)
    assert not errors
    assert figures["crossings"] == 3
    assert figures["margin_deg"] == pytest.approx(min(margins), abs=TOLERANCE_DEG)


def test_three_crossings_worst_first(tmp_path):
    answer = crossings(*mirrored(*THREE), 1e3)
    margins = [margin for _, margin in answer]
    assert len(margins) == 3 and int(np.argmin(margins)) == 0
    assert max(margins) - min(margins) > 10 * TOLERANCE_DEG
    figures, errors = simulate("three_worst_first.sp", tmp_path)
    assert not errors
    assert figures["crossings"] == 3
    assert figures["margin_deg"] == pytest.approx(min(margins), abs=TOLERANCE_DEG)


def test_unstable_margin_is_negative(tmp_path):
    figures, errors = simulate("unstable.sp", tmp_path)
    assert not errors
    assert figures["crossings"] == 1
    assert figures["margin_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(8))), abs=TOLERANCE_DEG)


def test_interpolation_between_coarse_samples(tmp_path):
    figures, errors = simulate("straight.sp", tmp_path)
    assert not errors
    assert figures["crossings"] == 1
    assert figures["margin_deg"] == pytest.approx(60, abs=TOLERANCE_DEG)


def test_never_crossing_fails(tmp_path):
    figures, errors = simulate("never_crosses.sp", tmp_path)
    assert figures["first_deg"] == pytest.approx(SINGLE_DEG, abs=TOLERANCE_DEG)
    assert "Error: loop gain never crosses unity" in errors
    assert figures["crossings"] == 0
    assert "second_deg" not in figures


def test_wrong_input_name_fails(tmp_path):
    figures, errors = simulate("wrong_name.sp", tmp_path)
    assert "first_deg" in figures
    assert any("db(loop)" in line for line in errors)
    assert "second_deg" not in figures


def test_worst_of_two_in_both_orders(tmp_path):
    figures, errors = simulate("worst_orders.sp", tmp_path)
    assert not errors
    assert figures["larger_first"] == pytest.approx(506.7, abs=1e-6)
    assert figures["larger_second"] == pytest.approx(440.04, abs=1e-6)


def test_worst_of_two_missing_case_fails(tmp_path):
    figures, errors = simulate("worst_missing.sp", tmp_path)
    assert figures["whole"] == pytest.approx(506.7, abs=1e-6)
    assert any("second gt first" in line for line in errors)
    assert "partial" not in figures


# BANDWIDTH
def first_crossing(response, start_hz=1e6, stop_hz=10e9):
    """Level at start_hz, first frequency 3 dB below it, and peaking clamped at 0, on a fine grid."""
    level = lambda f: 20 * np.log10(abs(response(f)))
    low = level(start_hz)
    grid = np.logspace(math.log10(start_hz), math.log10(stop_hz), 200001)
    levels = level(grid)
    below = np.nonzero(levels < low - 3)[0]
    assert len(below), "the response never falls 3 dB"
    k = below[0]
    share = (levels[k - 1] - (low - 3)) / (levels[k - 1] - levels[k])
    cutoff = grid[k - 1] + share * (grid[k] - grid[k - 1])
    return low, cutoff, max(levels.max() - low, 0.0)


def lift(f, centre_hz, q_zero, q_pole):
    s = 1j * f / centre_hz
    return (s * s + s / q_zero + 1) / (s * s + s / q_pole + 1)


def lowpass(f, pole_hz):
    return 1 / (1 + 1j * f / pole_hz)


def test_rc_lowpass(tmp_path):
    low, cutoff, peaking = first_crossing(lambda f: 4000 * lowpass(f, 1 / (2 * math.pi * 1e3 * 1e-12)))
    assert cutoff == pytest.approx(1 / (2 * math.pi * 1e3 * 1e-12) * math.sqrt(10 ** 0.3 - 1), rel=1e-4)
    figures, errors = simulate("lowpass.sp", tmp_path)
    assert figures["low_db"] == pytest.approx(low, abs=0.01)
    assert figures["low_db"] == pytest.approx(72.04, abs=0.01)
    assert figures["cutoff_hz"] == pytest.approx(cutoff, rel=0.005)
    assert figures["peaking_db"] == 0


def test_bandwidth_missing_input_fails(tmp_path):
    figures, errors = simulate("lowpass.sp", tmp_path)
    assert "cutoff_hz" in figures
    assert any("db(gain)" in line for line in errors)
    assert "again_db" not in figures and "again_hz" not in figures


def test_dip_before_the_rolloff_is_the_crossing(tmp_path):
    low, cutoff, peaking = first_crossing(lambda f: lift(f, 100e6, 2, 0.5) * lowpass(f, 1e9))
    assert cutoff < 100e6
    figures, errors = simulate("dip_first.sp", tmp_path)
    assert not errors
    assert figures["low_db"] == pytest.approx(low, abs=0.01)
    assert figures["cutoff_hz"] == pytest.approx(cutoff, rel=0.005)
    assert figures["peaking_db"] == 0


def test_rolloff_before_a_late_peak_is_the_crossing(tmp_path):
    low, cutoff, peaking = first_crossing(lambda f: lowpass(f, 100e6) * lift(f, 300e6, 2, 16))
    assert cutoff < 150e6 and peaking > 6
    figures, errors = simulate("rolloff_first.sp", tmp_path)
    assert not errors
    assert figures["cutoff_hz"] == pytest.approx(cutoff, rel=0.005)
    assert figures["peaking_db"] == pytest.approx(peaking, abs=0.05)


def test_peaking_takes_the_higher_lift_in_both_orders(tmp_path):
    first = first_crossing(lambda f: lift(f, 10e6, 1, 4) * lift(f, 100e6, 1, 2) * lowpass(f, 2e9))
    second = first_crossing(lambda f: lift(f, 10e6, 1, 2) * lift(f, 100e6, 1, 4) * lowpass(f, 2e9))
    figures, errors = simulate("peaks_orders.sp", tmp_path)
    assert not errors
    assert first[2] > 11 and second[2] > 11
    assert figures["higher_first_db"] == pytest.approx(first[2], abs=0.05)
    assert figures["higher_second_db"] == pytest.approx(second[2], abs=0.05)
    assert figures["higher_first_hz"] == pytest.approx(first[1], rel=0.005)
    assert figures["higher_second_hz"] == pytest.approx(second[1], rel=0.005)


# OVERSHOOT
# Every pulse steps from 5 mV to 105 mV between 30 and 50 ns, with a 12% bump first or last.
def test_overshoot_known(tmp_path):
    figures, errors = simulate("overshoot_cases.sp", tmp_path)
    assert figures["early_base_mv"] == pytest.approx(5, abs=1e-3)
    assert figures["early_settled_mv"] == pytest.approx(105, abs=1e-3)
    assert figures["early_pct"] == pytest.approx(12, abs=0.01)
    assert figures["late_pct"] == pytest.approx(12, abs=0.01)
    assert figures["flat_pct"] == pytest.approx(0, abs=0.01)


# A fragment sourced once more without its input vector voids that figure alone.
@pytest.mark.parametrize("deck, kept, voided", [
    ("overshoot_cases.sp", "flat_pct", "missing_pct"),
    ("glitch_cases.sp", "fallbig_glitch_mv", "missing_glitch_mv"),
])
def test_missing_response_fails(tmp_path, deck, kept, voided):
    figures, errors = simulate(deck, tmp_path)
    assert kept in figures
    assert any("no such vector as 'response'" in line for line in errors)
    assert voided not in figures


# SEQUENCE, OFFSETS AND SETTLING
# en at 100.1 ns, fast falls at 1200.1 ns, code 44, -20 mV raw, 2 mV calibrated, last entry into
# the 5 mV band at 1610 ns and a 40 mV pulse.
@pytest.mark.parametrize("deck, expected", [
    ("wake_one.sp", {"tenable_ns": 100.1, "tready_ns": 1500.1, "tfast_ns": 1200.1, "twin_ns": 1700.1,
                     "wake_ns": 1509.9}),
    ("wake_two.sp", {"tenable_ns": 900.1, "tready_ns": 1600.1, "tfast_ns": 1300.1, "wake_ns": 809.9}),
])
def test_wake_known(tmp_path, deck, expected):
    figures, errors = simulate(deck, tmp_path)
    assert not errors
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.1 if name == "wake_ns" else 0.01), name
    assert figures["code"] == 44
    assert figures["raw_mv"] == pytest.approx(-20, abs=0.01)
    assert figures["cal_mv"] == pytest.approx(2, abs=0.01)
    assert figures["pulse_mv"] == pytest.approx(40, abs=0.01)


def test_window_after_the_pulse_fails(tmp_path):
    figures, errors = simulate("wake_pulse_early.sp", tmp_path)
    assert figures["cal_mv"] == pytest.approx(2, abs=0.01)
    assert any("leaves no settled window before the pulse" in line for line in errors)
    assert "pulse_mv" not in figures and "wake_ns" not in figures


def test_output_outside_the_band_at_the_pulse_fails(tmp_path):
    figures, errors = simulate("wake_drift.sp", tmp_path)
    assert any("more than 5 mV from vcal" in line for line in errors)
    assert "wake_ns" not in figures


def test_raw_window_reaching_ready_fails(tmp_path):
    figures, errors = simulate("wake_early_ready.sp", tmp_path)
    assert figures["tready_ns"] == pytest.approx(1350.1, abs=0.01)
    assert any("raw window ends after ready" in line for line in errors)
    assert "raw_mv" not in figures


def test_missing_bit_fails(tmp_path):
    figures, errors = simulate("wake_missing.sp", tmp_path)
    assert figures["tready_ns"] == pytest.approx(1500.1, abs=0.01)
    assert any("v(d3)" in line for line in errors)
    assert "code" not in figures


# RECOVERY
def test_last_entry_from_either_side(tmp_path):
    figures, errors = simulate("recover_known.sp", tmp_path)
    assert figures["high_ns"] == pytest.approx(1290, abs=0.1)
    assert figures["low_ns"] == pytest.approx(1200, abs=0.1)
    assert any("tfrom" in line for line in errors)
    assert "nostart_ns" not in figures


# SUPPLY-STEP GLITCH
def test_glitch_known(tmp_path):
    figures, errors = simulate("glitch_cases.sp", tmp_path)
    assert figures["risebig_rise_mv"] == pytest.approx(3, abs=0.01)
    assert figures["risebig_fall_mv"] == pytest.approx(-2, abs=0.01)
    assert figures["risebig_glitch_mv"] == pytest.approx(3, abs=0.01)
    assert figures["fallbig_rise_mv"] == pytest.approx(-2, abs=0.01)
    assert figures["fallbig_fall_mv"] == pytest.approx(-5, abs=0.01)
    assert figures["fallbig_glitch_mv"] == pytest.approx(5, abs=0.01)
