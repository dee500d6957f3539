"""ngspice runs and ASCII raw files"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """A simulation failed, or its output cannot be read."""


def read_raw(path):
    """Read an ngspice ASCII raw file into a list of plots.

    Each plot is a dict with its title, plot name, flags and an ordered dict of vectors.
    A missing header field, a short or unparsable value block, or a count that does not
    match the header raises SimulationError.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no raw file")
    text = path.read_text(errors="replace")
    if text and not text.endswith("\n"):
        raise SimulationError(f"{path}: truncated inside its last line")
    lines = text.splitlines()
    plots, index = [], 0
    while index < len(lines):
        if not lines[index].strip():
            index += 1
            continue
        plot, index = _read_plot(path, lines, index)
        plots.append(plot)
    if not plots:
        raise SimulationError(f"{path}: empty raw file")
    return plots


def _read_plot(path, lines, index):
    header = {}
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        if not _:
            if re.match(r"\s*\d+\s+\S+$", lines[index]):
                raise SimulationError(f"{path}:{index + 1}: more value rows than the header's point count")
            raise SimulationError(f"{path}:{index + 1}: garbled header line '{lines[index][:60]}'")
        header[key.strip()] = value.strip()
        index += 1
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise SimulationError(f"{path}: header has no '{key}'")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except ValueError:
        raise SimulationError(f"{path}: garbled variable or point count") from None
    complex_data = "complex" in header["Flags"]
    names = []
    index += 1
    for _ in range(count):
        if index >= len(lines):
            raise SimulationError(f"{path}: variable list ends early")
        words = lines[index].split()
        if len(words) < 3:
            raise SimulationError(f"{path}:{index + 1}: garbled variable line")
        names.append(words[1])
        index += 1
    if index < len(lines) and re.match(r"\s+\d+\s+\S+\s+\S+", lines[index]):
        raise SimulationError(f"{path}:{index + 1}: more variables listed than the header's variable count {count}")
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise SimulationError(f"{path}: no 'Values:' section")
    index += 1
    data = np.zeros((points, count), dtype=complex if complex_data else float)
    for point in range(points):
        for variable in range(count):
            while index < len(lines) and not lines[index].strip():
                index += 1
            if index >= len(lines):
                raise SimulationError(f"{path}: truncated at point {point} of {points}")
            words = lines[index].split()
            if variable == 0:
                if len(words) != 2 or words[0] != str(point):
                    raise SimulationError(f"{path}:{index + 1}: expected point {point}, read '{lines[index][:60]}'")
                text = words[1]
            else:
                if len(words) != 1:
                    raise SimulationError(f"{path}:{index + 1}: garbled value '{lines[index][:60]}'")
                text = words[0]
            data[point, variable] = _number(path, index, text, complex_data)
            index += 1
    vectors = {name: data[:, column] for column, name in enumerate(names)}
    if not complex_data:
        vectors = {name: np.asarray(values, dtype=float) for name, values in vectors.items()}
    return {"title": header.get("Title", ""), "name": header["Plotname"], "vectors": vectors}, index


def _number(path, index, text, complex_data):
    try:
        if complex_data:
            real, imaginary = text.split(",")
            value = complex(float(real), float(imaginary))
        else:
            value = float(text)
    except ValueError:
        raise SimulationError(f"{path}:{index + 1}: not a number: '{text[:40]}'") from None
    if not np.isfinite(value):
        raise SimulationError(f"{path}:{index + 1}: not a finite number: '{text[:40]}'")
    return value


def vector(plot, name):
    """One vector of a plot, by name, case-insensitive."""
    for key, values in plot["vectors"].items():
        if key.lower() == name.lower():
            return values
    raise SimulationError(f"plot '{plot['name']}' has no vector {name}; it has {', '.join(list(plot['vectors'])[:8])}")


def run(deck, folder, name, minutes=30):
    """Run one ngspice deck in batch mode and return its printed output.

    A non-zero exit, an 'Error' line, a time-out or a missing ngspice raises SimulationError.
    """
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=os.environ | {"OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck_path}: ngspice timed out after {minutes} min") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line]
    if done.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit code {done.returncode}"
        raise SimulationError(f"{deck_path}: {reason}; see {folder / (name + '.log')}")
    return log


def printed(log, name):
    """The value of a 'name = number' line that ngspice printed."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise SimulationError(f"ngspice printed no value for {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationError(f"ngspice printed {name} = {found[-1]}, which is not a number") from None
