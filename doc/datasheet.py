#!/usr/bin/env python3
"""Generates the plots and the characteristics table of doc/datasheet.rst (make datasheet)."""
import argparse
import importlib.util
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
CORNER_COLOURS = {"tt": "#222222", "ss_cold": "#2255ee", "ss_hot": "#dd2222", "ff_hot": "#33aa33"}

loader = importlib.util.spec_from_file_location("spread", ROOT / "bench" / "spread.py")
spread = importlib.util.module_from_spec(loader)
loader.loader.exec_module(spread)

# CHARACTERISTICS
# label, bench, figure, unit, netlist
CHARACTERISTICS = [
    ("Transimpedance at 1 MHz", "ac", "zt_dbohm", "dBohm", "extracted"),
    ("-3 dB bandwidth", "ac", "bw_mhz", "MHz", "extracted"),
    ("Peaking", "ac", "peaking_db", "dB", "extracted"),
    ("-3 dB bandwidth, inductor shorted", "ac", "bw_short_mhz", "MHz", "extracted"),
    ("Input noise, 10 kHz to 250 MHz", "noise", "irn_na", "nA rms", "extracted"),
    ("Input noise, inductor shorted", "noise", "irn_short_na", "nA rms", "extracted"),
    ("Noise density gain of the inductor at 250 MHz", "noise", "match_db", "dB", "extracted"),
    ("Overshoot, 10 uA pulse", "step", "overshoot_pct", "%", "extracted"),
    ("Main TIA phase margin, -20 and 85 C", "loop", "pm_main_deg", "deg", "extracted"),
    ("Dummy TIA phase margin, -20 and 85 C", "loop", "pm_dummy_deg", "deg", "extracted"),
    ("Offset before calibration", "cal", "offset_raw_mv", "mV", "extracted"),
    ("Offset after calibration", "cal", "offset_mv", "mV", "extracted"),
    ("Calibrated code", "cal", "code", "", "extracted"),
    ("Wake-up to within 5 mV", "wake", "wake_ns", "ns", "extracted"),
    ("Pulse for 10 uA after calibration", "wake", "pulse_mv", "mV", "extracted"),
    ("Active supply current", "wake", "idd_ma", "mA", "extracted"),
    ("Power-down supply current, clock running", "pd", "idd_ua", "uA", "extracted"),
    ("Power-down current of the logic alone", "pd", "idd_logic_ua", "uA", "extracted"),
    ("Bias start-up to 5%", "startup", "start_ns", "ns", "extracted"),
    ("DAC current from in at code 0", "dac", "dac_sink_ua", "uA", "schematic"),
    ("DAC current into in at code 63", "dac", "dac_source_ua", "uA", "schematic"),
    ("DAC step", "dac", "dac_lsb_ua", "uA", "schematic"),
    ("Offset after calibration, 18 uA ambient", "ambient", "offset_mv", "mV", "extracted"),
    ("Wake-up, 18 uA ambient", "ambient", "wake_ns", "ns", "extracted"),
    ("Recovery from a 100 uA, 20 ns pulse", "overload", "recover_ns", "ns", "extracted"),
    ("Peak output swing, 100 uA pulse", "overload", "peak_mv", "mV", "extracted"),
    ("Code kept through the 100 uA pulse (1 = kept)", "overload", "code_kept", "", "extracted"),
    ("Offset after a search cut short by en", "reenable", "offset_mv", "mV", "extracted"),
    ("Wake-up from the second enable edge", "reenable", "wake_ns", "ns", "extracted"),
    ("Model against transistors, integrated noise", "model", "noise_error_db", "dB", "model"),
    ("Residual offset, mean over bursts", "model", "offset_mean_mv", "mV", "model"),
    ("Residual offset, sigma over bursts", "model", "offset_sigma_mv", "mV", "model"),
    ("Residual offset, abs(mean) + 3 sigma", "model", "offset_3sigma_mv", "mV", "model"),
]
RUN_FOLDER = re.compile(r"^(?P<corner>%s)(?:_(?P<rest>.+))?$" % "|".join(CORNERS))


class DatasheetError(Exception):
    pass


# READING
# A deck's run writes run.log and a command bench's run command.log.
def run_log(folder):
    logs = [folder / name for name in ("run.log", "command.log") if (folder / name).is_file()]
    if len(logs) != 1:
        raise DatasheetError(f"{folder}: expected one of run.log and command.log, found {len(logs)}")
    return logs[0]


def runs(spec, bench):
    """Run logs of one bench by corner, with every sample and sweep point of that corner."""
    folder = Path(spec) / bench
    found = {}
    for path in sorted(folder.glob("*")) if folder.is_dir() else []:
        match = RUN_FOLDER.match(path.name)
        if match:
            found.setdefault(match["corner"], []).append(run_log(path))
    if not found:
        raise DatasheetError(f"{bench}: no runs under {folder}")
    return found


def corner_values(spec, bench, figure):
    """One figure of every run of a bench, by corner."""
    values = {}
    for corner, logs in runs(spec, bench).items():
        try:
            values[corner] = [spread.figures_of(log, [figure])[figure] for log in logs]
        except spread.SpreadError as error:
            raise DatasheetError(str(error)) from None
    return values


def characteristic(spec, bench, figure):
    """Least, typical and greatest value over the corners, with the corners that ran.

    Typical is the tt run, or the mean at tt where tt has samples or sweep points."""
    values = corner_values(spec, bench, figure)
    every = [value for corner_values in values.values() for value in corner_values]
    typical = statistics.fmean(values["tt"]) if "tt" in values else None
    ordered = [corner for corner in CORNERS if corner in values]
    return min(every), typical, max(every), ordered


def table(spec, run_name, characteristics=CHARACTERISTICS):
    lines = [
        ".. Generated by doc/datasheet.py (make datasheet); do not edit by hand.",
        "",
        f"Figures from {run_name}. Typical is the tt run (the tt mean where tt has mismatch",
        "samples or two temperatures). Min and max are taken over every run of the corners listed.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - parameter",
        "     - min",
        "     - typ",
        "     - max",
        "     - unit",
        "     - corners",
        "     - netlist",
    ]
    for label, bench, figure, unit, netlist in characteristics:
        least, typical, greatest, corners = characteristic(spec, bench, figure)
        cells = [label, f"{least:.4g}", "" if typical is None else f"{typical:.4g}",
                 f"{greatest:.4g}", unit, ", ".join(corners), netlist]
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(lines) + "\n"


def columns(path, count):
    """Columns of a wrdata file; every second column repeats the scale."""
    import numpy as np

    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise DatasheetError(f"{path}: expected {2 * count} columns, found {data.shape[1]}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


# PLOTS
def plot_corners(spec, plt, bench, data, scale, ylabel, limit=None):
    """Both input networks at every corner, in place solid and shorted dashed, on log frequency."""
    figure, axes = plt.subplots(figsize=(6.4, 4))
    for corner in CORNERS:
        frequency, (with_inductor, shorted) = columns(spec / bench / corner / data, 2)
        colour = CORNER_COLOURS[corner]
        axes.plot(frequency, with_inductor * scale, color=colour, label=f"{corner}, 160 nH")
        axes.plot(frequency, shorted * scale, color=colour, linestyle="--", linewidth=0.8,
                  label=f"{corner}, shorted")
    axes.set_xscale("log")
    if limit is not None:
        axes.axhline(limit, color="#888888", linewidth=0.6)
    axes.axvline(250e6, color="#888888", linewidth=0.6)
    axes.set(xlabel="frequency (Hz)", ylabel=ylabel)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    return figure, axes


def plot_transimpedance(spec, out, plt):
    figure, axes = plot_corners(spec, plt, "ac", "zt_curve.txt", 1,
                                "transimpedance (dBohm)", limit=66)
    axes.set(xlim=(1e6, 10e9), ylim=(40, 80))
    figure.tight_layout()
    figure.savefig(out / "transimpedance.png", dpi=110)
    plt.close(figure)


def plot_noise(spec, out, plt):
    figure, axes = plot_corners(spec, plt, "noise", "noise_density.txt", 1e12,
                                "input noise density (pA/rtHz)")
    axes.set_yscale("log")
    figure.tight_layout()
    figure.savefig(out / "noise_density.png", dpi=110)
    plt.close(figure)


def plot_wake(spec, out, plt):
    time, (difference, code) = columns(spec / "wake" / "tt" / "wake_wave.txt", 2)
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(time * 1e6, difference * 1e3, color="#2255ee", linewidth=0.8)
    axes.set(xlabel="time (us)", ylabel="outp - outn (mV)", ylim=(-60, 60))
    axes.grid(True, linewidth=0.3)
    code_axes = axes.twinx()
    code_axes.step(time * 1e6, code, where="post", color="#dd2222", linewidth=0.8)
    code_axes.set(ylabel="DAC code", ylim=(0, 64))
    axes.set_title("wake-up at tt: enable at 0.1 us, 10 uA pulse at 2 us", fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "wake.png", dpi=110)
    plt.close(figure)


def plot_offset(spec, out, plt):
    import numpy as np

    bins = np.linspace(-6, 6, 49)
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, colour in (("tt", "#9bb5f0"), ("ss_hot", "#f0b59b")):
        path = spec / "model" / corner / "offsets_mv.txt"
        if not path.is_file():
            raise DatasheetError(f"{path}: missing")
        bursts = np.loadtxt(path, ndmin=1)
        axes.hist(bursts, bins=bins, density=True, color=colour, alpha=0.7,
                  label=f"model, {bursts.size} bursts at {corner}")
    samples = [value for values in corner_values(spec, "cal", "offset_mv").values() for value in values]
    axes.hist(samples, bins=bins, density=True, histtype="step", color="#dd2222", linewidth=1.2,
              label=f"transistors, {len(samples)} cal samples at four corners")
    axes.set(xlabel="offset after calibration (mV)", ylabel="density (1/mV)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "offset.png", dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots and characteristics table")
    parser.add_argument("spec", type=Path, help="spec folder of the full signoff run")
    parser.add_argument("run_name", help="the full run, as the table names it")
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args(argv)

    try:
        text = table(arguments.spec, arguments.run_name)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        plot_transimpedance(arguments.spec, arguments.out, plt)
        plot_noise(arguments.spec, arguments.out, plt)
        plot_wake(arguments.spec, arguments.out, plt)
        plot_offset(arguments.spec, arguments.out, plt)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    (arguments.out / "characteristics.rst").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
