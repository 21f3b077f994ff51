"""Reading the waveform tables that ngspice's wrdata writes."""
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def load(path, names):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveError(f"{path}: empty")
    header = lines[0].split()
    missing = [n for n in names if n not in header]
    if missing:
        raise WaveError(f"{path}: columns {missing} not in header {header}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError as err:
            raise WaveError(f"{path}:{number}: {err}") from None
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: values that are not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {n: table[:, header.index(n)] for n in names}


def load_complex(path, name):
    """A complex AC vector (real and imaginary columns under one name) and its frequencies."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", name, name]:
        raise WaveError(f"{path}: header is not 'frequency {name} {name}'")
    try:
        table = np.array([[float(f) for f in line.split()] for line in lines[1:]])
    except ValueError as err:
        raise WaveError(f"{path}: {err}") from None
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != 3:
        raise WaveError(f"{path}: not a table of frequency, real and imaginary parts")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: values that are not finite")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]
