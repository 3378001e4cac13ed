"""Coherent tone measurement on ngspice transient and AC output."""

import math
from pathlib import Path

import numpy as np


class DataError(ValueError):
    """An input file that is missing, empty, cut off or not numbers."""


def read_wrdata(path, wanted=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: array}; a complex vector (its name twice in a row) comes back complex.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].strip():
        raise DataError(f"{path}: empty file")
    names = lines[0].split()
    if not names or any(_is_number(name) for name in names):
        raise DataError(f"{path}: first line is no header of vector names")
    rows, numbers = [], []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise DataError(f"{path}: line {number} has {len(words)} values, the header names {len(names)} (file cut off?)")
        rows.append(words)
        numbers.append(number)
    if not rows:
        raise DataError(f"{path}: no rows of data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        number = next(number for number, words in zip(numbers, rows) if not all(map(_is_number, words)))
        raise DataError(f"{path}: line {number} holds something that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: holds nan or inf")

    columns, index = {}, 0
    while index < len(names):
        name = names[index].lower()
        if index + 1 < len(names) and names[index + 1].lower() == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    if wanted:
        absent = [name for name in wanted if name.lower() not in columns]
        if absent:
            raise DataError(f"{path}: no column {', '.join(absent)} (has {', '.join(columns)})")
    return columns


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def uniform(time, signal, start, stop, points):
    """The signal linearly interpolated onto points equal steps from start, stop excluded."""
    time = np.asarray(time, dtype=float)
    if np.any(np.diff(time) < 0):
        raise DataError("time is not monotonic")
    if start < time[0] - 1e-15 or stop > time[-1] * (1 + 1e-9) + 1e-15:
        raise DataError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, np.asarray(signal, dtype=float))


def whole_cycles(frequency, window, tolerance=1e-6):
    """Whether the window holds a whole number of cycles of the frequency."""
    cycles = frequency * window
    return abs(cycles - round(cycles)) <= tolerance * max(1.0, cycles) and round(cycles) >= 1


def tone(time, signal, frequency, start, cycles, step=1e-12):
    """Complex peak amplitude of one tone by a coherent DFT over whole cycles.

    cos(2 pi f t + phi) with amplitude A gives A * exp(j phi), t counted from zero.
    """
    if cycles < 1 or int(cycles) != cycles:
        raise ValueError("a coherent window holds a whole number of cycles")
    stop = start + cycles / frequency
    points = max(64, int(math.ceil((stop - start) / step)))
    grid, values = uniform(time, signal, start, stop, points)
    return 2.0 / points * np.sum(values * np.exp(-2j * math.pi * frequency * grid))


def tones(time, signal, frequencies, start, stop, step=1e-12):
    """Complex peak amplitudes of tones at known frequencies, fitted jointly with a DC term.

    Over a window that holds whole cycles of every frequency this equals the DFT; where it
    doesn't (a 1 GHz tone beside a 997 MHz LO over one IF cycle), the joint fit keeps one
    tone from leaking into another.
    """
    points = max(64, int(math.ceil((stop - start) / step)))
    grid, values = uniform(time, signal, start, stop, points)
    basis = [np.ones_like(grid)]
    for frequency in frequencies:
        basis += [np.cos(2 * math.pi * frequency * grid), -np.sin(2 * math.pi * frequency * grid)]
    matrix = np.column_stack(basis)
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return [complex(solution[1 + 2 * index], solution[2 + 2 * index]) for index in range(len(frequencies))]


def db(ratio):
    return 20.0 * math.log10(abs(ratio))


def phase_deg(value):
    return math.degrees(math.atan2(value.imag, value.real))


def wrap_deg(angle):
    """An angle folded into -180 to 180 degrees."""
    return (angle + 180.0) % 360.0 - 180.0


def read_raw_ascii(path):
    """Vectors of the first plot of an ngspice ASCII raw file, {name: array}, names as written."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise DataError(f"{path}: not an ngspice ASCII raw file") from None
    if "complex" in next((line for line in lines if line.startswith("Flags:")), ""):
        raise DataError(f"{path}: complex raw files are not read here")
    names = [line.split("\t")[2] for line in lines[start:start + count]]
    numbers = []
    for line in lines[values_at:]:
        words = line.split()
        if not words:
            continue
        try:
            numbers.append(float(words[-1]))
        except ValueError:
            raise DataError(f"{path}: a value is not a number: {line.strip()[:60]}") from None
    if len(numbers) != count * points or points < 1:
        raise DataError(f"{path}: holds {len(numbers)} values, the header promises {count * points} (file cut off?)")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}
