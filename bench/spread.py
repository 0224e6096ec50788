#!/usr/bin/env python3
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

FIGURES = ["offset_raw_mv", "code", "offset_mv"]
CODE_ENDS = (0, 63)
SAMPLE = re.compile(r"sample_(\d+)$")


class SpreadError(Exception):
    pass


# READING
def sample_logs(spec, bench):
    folders = [path for path in (Path(spec) / bench).glob("*sample_*") if SAMPLE.search(path.name)]
    if not folders:
        raise SpreadError(f"{bench}: no sample runs under {Path(spec) / bench}")
    folders.sort(key=lambda path: int(SAMPLE.search(path.name)[1]))
    return [(int(SAMPLE.search(path.name)[1]), path / "run.log") for path in folders]


# A figure printed twice or not at all fails the sample, because ngspice keeps a failed measure's
# old value and a stale figure would pass unnoticed.
def figures_of(log, names):
    if not log.is_file():
        raise SpreadError(f"{log}: missing")
    found = {name: [] for name in names}
    for line in log.read_text(errors="replace").splitlines():
        for name in names:
            prefix = f"{name} = "
            if line.startswith(prefix):
                found[name].append(line[len(prefix):].strip())
    values = {}
    for name, texts in found.items():
        if len(texts) != 1:
            raise SpreadError(f"{log}: {name} printed {len(texts)} times")
        try:
            value = float(texts[0])
        except ValueError:
            raise SpreadError(f"{log}: {name} = {texts[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise SpreadError(f"{log}: {name} = {texts[0]} is not finite")
        values[name] = value
    return values


# SUMMARY
def spread(spec, bench, names=FIGURES):
    samples = {number: figures_of(log, names) for number, log in sample_logs(spec, bench)}
    summary = {}
    for name in names:
        values = [figures[name] for figures in samples.values()]
        summary[name] = {
            "samples": len(values),
            "mean": statistics.fmean(values),
            "sigma": statistics.stdev(values) if len(values) > 1 else 0.0,
            "min": min(values),
            "max": max(values),
        }
    ends = sorted(number for number, figures in samples.items()
                  if "code" in figures and figures["code"] in CODE_ENDS)
    return summary, ends


def main(argv=None):
    parser = argparse.ArgumentParser(description="mean, sigma (n - 1), min and max over mismatch samples")
    parser.add_argument("spec", help="spec folder of a signoff sim run")
    parser.add_argument("benches", nargs="+")
    arguments = parser.parse_args(argv)

    status = 0
    print(f"{'bench':10} {'figure':15} {'samples':>7} {'mean':>9} {'sigma':>9} {'min':>9} {'max':>9}")
    for bench in arguments.benches:
        try:
            summary, ends = spread(arguments.spec, bench)
        except SpreadError as error:
            print(f"spread: {error}", file=sys.stderr)
            status = 1
            continue
        for name, row in summary.items():
            print(f"{bench:10} {name:15} {row['samples']:7d} {row['mean']:9.3f} {row['sigma']:9.3f}"
                  f" {row['min']:9.3f} {row['max']:9.3f}")
        if ends:
            print(f"spread: {bench}: code at 0 or 63 in samples {ends}", file=sys.stderr)
            status = 1
        else:
            print(f"{bench}: code never at 0 or 63")
    return status


if __name__ == "__main__":
    sys.exit(main())
