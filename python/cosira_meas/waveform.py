import math
from pathlib import Path

import numpy as np

from ._check import finite_array, finite_number, positive_number, whole_number


def _number(word):
    try:
        return float(word)
    except ValueError:
        return None


def read_wrdata(path, names):
    """The vectors of an ngspice wrdata file, as {"time": ..., name: ...}.

    The file holds a scale column before each vector (time value time value ...),
    or a single scale column when wr_singlescale is set, with or without the
    header line of wr_vecnames. The names are given in the order of the columns.
    """
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"vector names must be distinct and not 'time': {names}")

    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError as error:
        raise ValueError(f"no file {path}") from error
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"can't read {path}: {error}") from error

    rows = []
    header = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        row = [_number(word) for word in words]
        if None in row:
            if rows or header is not None or any(value is not None for value in row):
                raise ValueError(f"{path}:{number}: not numeric: {line.strip()[:80]}")
            header = words
            continue
        if rows and len(row) != len(rows[0]):
            raise ValueError(f"{path}:{number}: {len(row)} columns where the file has {len(rows[0])}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path} holds no data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a non-finite value")
    if header is not None and len(header) != data.shape[1]:
        raise ValueError(f"{path}: the header names {len(header)} columns, the data has {data.shape[1]}")

    # paired scales or one scale
    columns = data.shape[1]
    if header is not None:
        paired = columns % 2 == 0 and len({word.lower() for word in header[0::2]}) == 1
    else:
        paired = columns % 2 == 0 and all(np.array_equal(data[:, index], data[:, 0]) for index in range(0, columns, 2))
    vectors = columns // 2 if paired else columns - 1
    if vectors != len(names):
        raise ValueError(f"{path} holds {vectors} vectors, not the {len(names)} named")
    if paired:
        if not all(np.array_equal(data[:, index], data[:, 0]) for index in range(0, columns, 2)):
            raise ValueError(f"{path}: the vectors do not share one time scale")
        values = data[:, 1::2]
    else:
        values = data[:, 1:]

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    result = {"time": time}
    result.update({name: values[:, index] for index, name in enumerate(names)})
    return result


def resample(time, values, start, period, cycles, points):
    """Uniform samples over [start, start + cycles * period), by linear interpolation.

    Returns (grid, samples), with points samples and the end point left out, so
    that the window holds a whole number of periods for a DFT.
    """
    time = finite_array(time, "time")
    values = finite_array(values, "values")
    if time.size != values.size:
        raise ValueError(f"{time.size} time points but {values.size} values")
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")

    start = finite_number(start, "start")
    period = positive_number(period, "period")
    cycles = whole_number(cycles, "cycles", 1)
    points = whole_number(points, "points", 2)

    stop = start + cycles * period
    slack = 1e-9 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s lies outside the data, {time[0]:.6g} to {time[-1]:.6g} s")

    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, values)


def uniform_step(grid):
    """The step of a uniform grid, or ValueError."""
    grid = finite_array(grid, "grid")
    if grid.size < 2:
        raise ValueError("a grid needs at least two points")
    steps = np.diff(grid)
    step = (grid[-1] - grid[0]) / (grid.size - 1)
    if step <= 0 or not math.isclose(steps.min(), step, rel_tol=1e-6) or not math.isclose(steps.max(), step, rel_tol=1e-6):
        raise ValueError("the grid is not uniform")
    return step
