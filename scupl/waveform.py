"""Reading the waveform files that the benches write with ngspice wrdata."""

from dataclasses import dataclass

import numpy as np


class WaveformError(ValueError):
    pass


# grid checks
GRID_TOLERANCE = 0.01
MINIMUM_ROWS = 16


@dataclass
class Waveform:
    time: np.ndarray
    columns: dict

    @property
    def step(self):
        return self.time[1] - self.time[0]

    def __getitem__(self, name):
        return self.columns[name.lower()]


def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from error

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    header = lines[0].split()
    if not header or header[0].lower() != "time":
        raise WaveformError(f"{path}: header line does not start with 'time'")
    header = [name.lower() for name in header]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise WaveformError(f"{path}: missing column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
    if len(rows) < MINIMUM_ROWS:
        raise WaveformError(f"{path}: only {len(rows)} rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0]) + 2
        raise WaveformError(f"{path}:{row}: value is not finite")

    time = uniform_time(data[:, 0], path)
    columns = {name: data[:, header.index(name.lower())] for name in names}
    columns = {name.lower(): values for name, values in columns.items()}
    return Waveform(time, columns)


def uniform_time(time, source="waveform"):
    """Check that time is a gapless uniform grid and return it exactly uniform."""
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.nonzero(steps <= 0)[0][0]) + 3
        raise WaveformError(f"{source}:{row}: time is not increasing")

    step = (time[-1] - time[0]) / (len(time) - 1)
    deviation = np.abs(steps - step) / step
    if np.any(deviation > GRID_TOLERANCE):
        row = int(np.argmax(deviation)) + 3
        raise WaveformError(
            f"{source}:{row}: time step {steps[row - 3]:.4g} s departs from the "
            f"grid of {step:.4g} s (a gap or an unlinearized vector)")
    return time[0] + step * np.arange(len(time))
