"""Reading ngspice wrdata files."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read(path, names=None):
    """Return a dict of columns from a wrdata file written with wr_singlescale and wr_vecnames.

    Complex vectors (ac analysis) come back as one complex column.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise WaveformError(f"{path}: no data")
    header = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value")

    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    if names is not None:
        missing = [name for name in names if name not in columns]
        if missing:
            raise WaveformError(f"{path}: missing {', '.join(missing)}")
    return columns
