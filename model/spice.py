import re
import subprocess
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


# RUNNING NGSPICE
def run(deck: Path, timeout: float = 600) -> str:
    """Run one deck in batch mode in its own folder and return its output."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck.name} ran past {timeout:.0f} s") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{deck.name} exited with {result.returncode}, see {log}")
    for line in output.splitlines():
        if ERROR.search(line):
            raise SimulationError(f"{deck.name}: {line.strip()} (see {log})")
    return output


# READING RESULTS
def figures(output: str, names, source: str = "output") -> dict:
    """Take each name from 'name = number' lines; every name must be printed exactly once."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SimulationError(f"{source}: {match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{source}: {', '.join(missing)} not printed")
    for name, value in found.items():
        if not np.isfinite(value):
            raise SimulationError(f"{source}: {name} is {value}")
    return found


def table(path: Path, columns, rows: int = None) -> dict:
    """Read a wrdata file written with wr_singlescale and wr_vecnames into named columns."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path.name} holds no data")
    header = lines[0].split()
    for name in columns:
        if name not in header:
            raise SimulationError(f"{path.name} has no column {name}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SimulationError(f"{path.name} line {number}: {len(fields)} fields for {len(header)} columns")
        try:
            values.append([float(field) for field in fields])
        except ValueError as error:
            raise SimulationError(f"{path.name} line {number}: {error}") from error
    data = np.array(values)
    if rows is not None and len(data) != rows:
        raise SimulationError(f"{path.name} holds {len(data)} rows, {rows} expected")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    return {name: data[:, header.index(name)] for name in columns}
