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
    ("-3 dB bandwidth, 0.8 pF photodiode", "ac", "bw_08p_mhz", "MHz", "extracted"),
    ("-3 dB bandwidth, 1.2 pF photodiode", "ac", "bw_12p_mhz", "MHz", "extracted"),
    ("Overshoot, 10 uA pulse, 0.8 pF photodiode", "step", "overshoot_08p_pct", "%", "extracted"),
    ("Overshoot, 10 uA pulse, 1.2 pF photodiode", "step", "overshoot_12p_pct", "%", "extracted"),
    ("Input noise, 1.2 pF photodiode", "noise", "irn_12p_na", "nA rms", "extracted"),
    ("Main TIA phase margin, -20 and 85 C", "loop", "pm_main_deg", "deg", "extracted"),
    ("Dummy TIA phase margin, -20 and 85 C", "loop", "pm_dummy_deg", "deg", "extracted"),
    ("Input impedance at 398 MHz, -20 and 85 C", "loop", "zin_high_ohm", "ohm", "extracted"),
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
    ("Peak of in, 100 uA pulse", "overload", "in_peak_v", "V", "extracted"),
    ("Code kept through the 100 uA pulse (1 = kept)", "overload", "code_kept", "", "extracted"),
    ("Offset after a search cut short by en", "reenable", "offset_mv", "mV", "extracted"),
    ("Wake-up from the second enable edge", "reenable", "wake_ns", "ns", "extracted"),

    # low gain
    ("Transimpedance at 1 MHz, low gain", "ac", "zt_low_dbohm", "dBohm", "extracted"),
    ("Gain step at 1 MHz, high minus low gain", "ac", "gain_step_db", "dB", "extracted"),
    ("-3 dB bandwidth, low gain", "ac", "bw_low_mhz", "MHz", "extracted"),
    ("Peaking, low gain", "ac", "peaking_low_db", "dB", "extracted"),
    ("Input noise, 10 kHz to 250 MHz, low gain", "noise", "irn_low_na", "nA rms", "extracted"),
    ("Overshoot, 40 uA pulse, low gain", "step", "overshoot_low_pct", "%", "extracted"),
    ("-3 dB bandwidth, 0.8 pF photodiode, low gain", "ac", "bw_low_08p_mhz", "MHz", "extracted"),
    ("-3 dB bandwidth, 1.2 pF photodiode, low gain", "ac", "bw_low_12p_mhz", "MHz", "extracted"),
    ("Overshoot, 40 uA pulse, 0.8 pF photodiode, low gain", "step", "overshoot_low_08p_pct", "%",
     "extracted"),
    ("Overshoot, 40 uA pulse, 1.2 pF photodiode, low gain", "step", "overshoot_low_12p_pct", "%",
     "extracted"),
    ("Settled output for 40 uA, low gain", "step", "settled_low_mv", "mV", "extracted"),
    ("Output for 40 uA over ten times that for 4 uA, low gain", "step", "linearity_low_db", "dB",
     "extracted"),
    ("Main TIA phase margin, -20 and 85 C, low gain", "loop", "pm_main_low_deg", "deg",
     "extracted"),
    ("Input impedance at 398 MHz, -20 and 85 C, low gain", "loop", "zin_low_ohm", "ohm",
     "extracted"),
    ("Input impedance at 398 MHz, low over high gain", "loop", "zin_ratio", "", "extracted"),
    ("Offset before calibration, low gain", "cal_low", "offset_raw_low_mv", "mV", "extracted"),
    ("Offset after calibration, low gain", "cal_low", "offset_low_mv", "mV", "extracted"),
    ("Calibrated code, low gain", "cal_low", "code_low", "", "extracted"),
    ("Wake-up to within 5 mV, low gain", "wake_low", "wake_low_ns", "ns", "extracted"),
    ("Pulse for 40 uA after calibration, low gain", "wake_low", "pulse_low_mv", "mV",
     "extracted"),
    ("Active supply current, low gain", "wake_low", "idd_low_ma", "mA", "extracted"),
    ("Offset after gain_lo falls with en high", "wake_low", "held_offset_mv", "mV", "extracted"),
    ("Code kept after gain_lo falls with en high (1 = kept)", "wake_low", "held_code_kept", "",
     "extracted"),
    ("DAC current from in at code 0, low gain", "dac", "dac_sink_low_ua", "uA", "schematic"),
    ("DAC current into in at code 63, low gain", "dac", "dac_source_low_ua", "uA", "schematic"),
    ("DAC step, low gain", "dac", "dac_lsb_low_ua", "uA", "schematic"),
    ("Offset after calibration, 18 uA ambient, low gain", "ambient_low", "offset_low_mv", "mV",
     "extracted"),
    ("Wake-up, 18 uA ambient, low gain", "ambient_low", "wake_low_ns", "ns", "extracted"),
    ("Pulse for 40 uA on 18 uA ambient, low gain", "ambient_low", "pulse_low_mv", "mV",
     "extracted"),
    ("Recovery from a 400 uA, 20 ns pulse, low gain", "wake_low", "recover_low_ns", "ns",
     "extracted"),
    ("Peak output swing, 400 uA pulse, low gain", "wake_low", "peak_low_mv", "mV",
     "extracted"),
    ("Peak of in, 400 uA pulse, low gain", "wake_low", "in_peak_low_v", "V", "extracted"),
    ("Code kept through the 400 uA pulse (1 = kept), low gain", "wake_low", "code_low_kept",
     "", "extracted"),

    # model
    ("Model against transistors, integrated noise", "model", "noise_error_db", "dB", "model"),
    ("Residual offset, mean over bursts", "model", "offset_mean_mv", "mV", "model"),
    ("Residual offset, sigma over bursts", "model", "offset_sigma_mv", "mV", "model"),
    ("Residual offset, abs(mean) + 3 sigma", "model", "offset_3sigma_mv", "mV", "model"),
]

SUPPLY_CHARACTERISTICS = [
    ("Larger glitch of a 20 mV rise and fall of vdd in 1 ns", "supply", "glitch_mv", "mV",
     "extracted"),
    ("Larger glitch of a 20 mV rise and fall of vdd in 1 ns, low gain", "supply", "glitch_low_mv",
     "mV", "extracted"),
    ("Gain from vdd to outp - outn at 1 MHz", "supply", "psr_1m_db", "dB", "extracted"),
    ("Gain from vdd to outp - outn at 100 MHz", "supply", "psr_100m_db", "dB", "extracted"),
    ("Gain from vdd to outp - outn, highest up to 1 GHz", "supply", "psr_peak_db", "dB",
     "extracted"),
    ("Glitch for a 20 mV rise of vdd in 1 ns", "supply", "step_up_mv", "mV", "extracted"),
    ("Glitch for a 20 mV fall of vdd in 1 ns", "supply", "step_down_mv", "mV", "extracted"),
    ("Gain from vdd to outp - outn at 1 MHz, low gain", "supply", "psr_low_1m_db", "dB",
     "extracted"),
    ("Gain from vdd to outp - outn at 100 MHz, low gain", "supply", "psr_low_100m_db", "dB",
     "extracted"),
    ("Gain from vdd to outp - outn, highest up to 1 GHz, low gain", "supply", "psr_low_peak_db",
     "dB", "extracted"),
    ("Glitch for a 20 mV rise of vdd in 1 ns, low gain", "supply", "step_up_low_mv", "mV",
     "extracted"),
    ("Glitch for a 20 mV fall of vdd in 1 ns, low gain", "supply", "step_down_low_mv", "mV",
     "extracted"),
]

# Series of the wrdata curves, in the order the decks write them
GAIN_SERIES = ("in_place", "shorted", "low")
SUPPLY_SERIES = ("high", "low")

# The supply bench steps vdd up at 100 ns and back down at 200 ns
SUPPLY_STEPS = {"rise": 100e-9, "fall": 200e-9}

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


def worst_corner(spec, bench, figures):
    """Corner whose runs give the largest magnitude of any of the figures, the earlier corner
    of CORNERS on a tie."""
    largest = {}
    for figure in figures:
        for corner, values in corner_values(spec, bench, figure).items():
            largest[corner] = max([largest.get(corner, 0.0)] + [abs(value) for value in values])
    worst = None
    for corner in CORNERS:
        if corner in largest and (worst is None or largest[corner] > largest[worst]):
            worst = corner
    return worst


def table(spec, run_name, characteristics=CHARACTERISTICS):
    """The characteristics as a list-table; every row that cannot be read is reported at once."""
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
    errors = []
    for label, bench, figure, unit, netlist in characteristics:
        try:
            least, typical, greatest, corners = characteristic(spec, bench, figure)
        except DatasheetError as error:
            errors.append(str(error))
            continue
        cells = [label, f"{least:.4g}", "" if typical is None else f"{typical:.4g}",
                 f"{greatest:.4g}", unit, ", ".join(corners), netlist]
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    if errors:
        raise DatasheetError("\n".join(dict.fromkeys(errors)))
    return "\n".join(lines) + "\n"


def columns(path, count):
    """Columns of a wrdata file; every second column repeats the scale."""
    import numpy as np

    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise DatasheetError(f"{path}: expected {2 * count} columns, found {data.shape[1]}")
    scale = data[:, 0]
    if any(not np.array_equal(data[:, 2 * index], scale) for index in range(count)):
        raise DatasheetError(f"{path}: the series do not share one scale")
    return scale, [data[:, 2 * index + 1] for index in range(count)]


def series(path, names):
    """Scale and the named series of a wrdata file."""
    scale, values = columns(path, len(names))
    return scale, dict(zip(names, values))


def curves(spec, bench, data, names):
    """One wrdata file of a bench at every corner, each as its scale and named series."""
    return {corner: series(Path(spec) / bench / corner / data, names) for corner in CORNERS}


# PLOTS
def corner_legend(axes, styles):
    from matplotlib.lines import Line2D

    handles = [Line2D([], [], color=CORNER_COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [Line2D([], [], color="#777777", linestyle=style, label=label)
                for label, style in styles]
    axes.legend(handles=handles, fontsize=7)


def plot_gains(spec, plt, bench, data, scale, ylabel, limit=None):
    """High gain with the inductor in place and shorted beside low gain with it in place, at
    every corner, on log frequency and one vertical scale."""
    figure, (high, low) = plt.subplots(1, 2, figsize=(9.6, 4), sharey=True)
    for corner, (frequency, curve) in curves(spec, bench, data, GAIN_SERIES).items():
        colour = CORNER_COLOURS[corner]
        high.plot(frequency, curve["in_place"] * scale, color=colour)
        high.plot(frequency, curve["shorted"] * scale, color=colour, linestyle="--", linewidth=0.8)
        low.plot(frequency, curve["low"] * scale, color=colour)
    for axes, title in ((high, "high gain"), (low, "low gain, 160 nH")):
        axes.set_xscale("log")
        axes.axvline(250e6, color="#888888", linewidth=0.6)
        axes.set(xlabel="frequency (Hz)")
        axes.set_title(title, fontsize=9)
        axes.grid(True, which="both", linewidth=0.3)
    if limit is not None:
        high.axhline(limit, color="#888888", linewidth=0.6)
    high.set(ylabel=ylabel)
    corner_legend(high, [("160 nH", "-"), ("shorted", "--")])
    return figure, (high, low)


def plot_transimpedance(spec, out, plt):
    figure, (high, low) = plot_gains(spec, plt, "ac", "zt_curve.txt", 1,
                                     "transimpedance (dBohm)", limit=66)
    high.set(xlim=(1e6, 10e9), ylim=(40, 80))
    low.set(xlim=(1e6, 10e9))
    figure.tight_layout()
    figure.savefig(out / "transimpedance.png", dpi=110)
    plt.close(figure)


def plot_noise(spec, out, plt):
    figure, (high, _) = plot_gains(spec, plt, "noise", "noise_density.txt", 1e12,
                                   "input noise density (pA/rtHz)")
    from matplotlib.ticker import NullFormatter, ScalarFormatter

    high.set_yscale("log")
    high.yaxis.set_major_formatter(ScalarFormatter())
    high.yaxis.set_minor_formatter(NullFormatter())
    high.set_yticks([2, 3, 5, 10, 20, 50])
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


def plot_supply_rejection(supply, out, plt):
    figure, axes = plt.subplots(figsize=(6.4, 4))
    for corner, (frequency, curve) in curves(supply, "supply", "supply_curve.txt",
                                             SUPPLY_SERIES).items():
        colour = CORNER_COLOURS[corner]
        axes.plot(frequency, curve["high"], color=colour)
        axes.plot(frequency, curve["low"], color=colour, linestyle="--", linewidth=0.8)
    axes.set_xscale("log")
    axes.axvline(250e6, color="#888888", linewidth=0.6)
    axes.set(xlabel="frequency (Hz)", ylabel="vdd to outp - outn (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    corner_legend(axes, [("high gain", "-"), ("low gain", "--")])
    figure.tight_layout()
    figure.savefig(out / "supply_rejection.png", dpi=110)
    plt.close(figure)


def plot_supply_step(supply, out, plt):
    """Output glitch at tt and at the corner of the largest glitch in high gain, both gains."""
    worst = worst_corner(supply, "supply", ["step_up_mv", "step_down_mv"])
    shown = ["tt"] if worst == "tt" else ["tt", worst]
    waves = {corner: series(Path(supply) / "supply" / corner / "supply_step.txt", SUPPLY_SERIES)
             for corner in shown}
    figure, panels = plt.subplots(1, 2, figsize=(9.6, 3.6), sharey=True)
    for axes, (edge, start) in zip(panels, SUPPLY_STEPS.items()):
        for corner, (time, wave) in waves.items():
            colour = CORNER_COLOURS[corner]
            since = (time - start) * 1e9
            axes.plot(since, wave["high"] * 1e3, color=colour, label=f"{corner}, high gain")
            axes.plot(since, wave["low"] * 1e3, color=colour, linestyle="--", linewidth=0.8,
                      label=f"{corner}, low gain")
        axes.set(xlim=(-2, 15), xlabel=f"time from the {edge} of vdd (ns)")
        axes.set_title(f"20 mV {edge} of vdd in 1 ns", fontsize=9)
        axes.grid(True, linewidth=0.3)
    panels[0].set(ylabel="change of outp - outn (mV)")
    panels[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "supply_step.png", dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots and characteristics tables")
    parser.add_argument("spec", type=Path, help="spec folder of the full signoff run")
    parser.add_argument("supply", type=Path, help="spec folder of the run that holds the supply bench")
    parser.add_argument("run_name", help="the full run, as the tables name it")
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args(argv)

    # TABLES
    # Both are read before anything is drawn, so that every missing figure is reported at once.
    texts, errors = {}, []
    supply_name = arguments.run_name
    if arguments.supply != arguments.spec:
        supply_name = f"the supply bench in {arguments.supply}, beside {arguments.run_name}"
    for name, spec, run_name, characteristics in (
            ("characteristics.rst", arguments.spec, arguments.run_name, CHARACTERISTICS),
            ("supply.rst", arguments.supply, supply_name, SUPPLY_CHARACTERISTICS)):
        try:
            texts[name] = table(spec, run_name, characteristics)
        except DatasheetError as error:
            errors.extend(str(error).splitlines())
    if errors:
        for error in errors:
            print(f"datasheet: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # PLOTS
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        plot_transimpedance(arguments.spec, arguments.out, plt)
        plot_noise(arguments.spec, arguments.out, plt)
        plot_wake(arguments.spec, arguments.out, plt)
        plot_offset(arguments.spec, arguments.out, plt)
        plot_supply_rejection(arguments.supply, arguments.out, plt)
        plot_supply_step(arguments.supply, arguments.out, plt)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for name, text in texts.items():
        (arguments.out / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
