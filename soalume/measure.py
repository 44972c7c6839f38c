"""Trip point, decision delay and bit checks on simulated waveforms."""

import math
from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the asked figure."""


@dataclass
class Trips:
    rising: float
    falling: float

    @property
    def centre(self):
        return 0.5 * (self.rising + self.falling)


def _checked(*arrays):
    out = []
    for array in arrays:
        values = np.asarray(array, dtype=float)
        if values.ndim != 1 or values.size < 2:
            raise MeasureError("a waveform needs at least two samples")
        if not np.all(np.isfinite(values)):
            raise MeasureError("a waveform holds a value that is not a number")
        out.append(values)
    if len({values.size for values in out}) != 1:
        raise MeasureError("waveforms of unequal length")
    return out


def crossings(time, signal, level, direction):
    """Interpolated times where signal crosses level; direction is +1 (rising) or -1 (falling)."""
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    time, signal = _checked(time, signal)
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    above = signal > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def value_at(time, signal, when):
    time, signal = _checked(time, signal)
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:g} lies outside the waveform")
    return float(np.interp(when, time, signal))


def trip_ratio(sweep, ratio, output, threshold):
    """Channel-to-mean ratio at the first rising and the first falling output edge.

    sweep orders the samples (time of a ramp, or the index of a DC sweep up and then down), ratio is the
    channel current over the array mean at each sample, output is the comparator or pin voltage.
    """
    sweep, ratio, output = _checked(sweep, ratio, output)
    ups = crossings(sweep, output, threshold, 1)
    downs = crossings(sweep, output, threshold, -1)
    if ups.size == 0 or downs.size == 0:
        raise MeasureError("the output does not switch both ways")
    return Trips(rising=float(np.interp(ups[0], sweep, ratio)),
                 falling=float(np.interp(downs[0], sweep, ratio)))


def worst(values):
    """The value of largest magnitude; the first one wins a tie."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a value that is not a number")
    return max(values, key=abs)


def decision_delays(time, stimulus, stimulus_level, output, output_level):
    """Delay from each stimulus edge to the next output edge of the same sense.

    Returns (rising delays, falling delays) in seconds. Every stimulus edge must be answered.
    """
    time, stimulus, output = _checked(time, stimulus, output)
    result = []
    for direction in (1, -1):
        starts = crossings(time, stimulus, stimulus_level, direction)
        ends = crossings(time, output, output_level, direction)
        if starts.size == 0:
            raise MeasureError("the stimulus has no edge of that sense")
        delays = []
        for start in starts:
            later = ends[ends >= start]
            if later.size == 0:
                raise MeasureError(f"no output edge follows the stimulus edge at {start:g} s")
            delays.append(float(later[0] - start))
        result.append(delays)
    return result[0], result[1]


def count_edges(time, signal, level, start=None, stop=None):
    """Number of crossings of level, both senses, between start and stop."""
    times = np.concatenate([crossings(time, signal, level, 1), crossings(time, signal, level, -1)])
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    return int(times.size)


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, as a dict of name to array; the first name is the sweep.

    wrdata writes a sweep column before each vector, so a file of n vectors has 2n columns.
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not rows:
        raise MeasureError(f"{path} is empty")
    vectors = len(names) - 1
    if vectors < 1:
        raise MeasureError("name the sweep and at least one vector")
    try:
        table = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != 2 * vectors:
        raise MeasureError(f"{path} has {table.shape[1] if table.ndim == 2 else 0} columns, "
                           f"not {2 * vectors}")
    data = {names[0]: table[:, 0]}
    for column, name in enumerate(names[1:]):
        if not np.array_equal(table[:, 2 * column], table[:, 0]):
            raise MeasureError(f"{path}: the sweep columns disagree")
        data[name] = table[:, 2 * column + 1]
    _checked(*data.values())
    return data


def stable_intervals(time, currents, tolerance=1e-12):
    """(start, end) times of the stretches where no stimulus current moves."""
    time = _checked(time)[0]
    currents = np.atleast_2d(np.asarray(currents, dtype=float))
    if currents.shape[1] != time.size or not np.all(np.isfinite(currents)):
        raise MeasureError("the currents do not fit the time axis")
    moving = np.any(np.abs(np.diff(currents, axis=1)) > tolerance, axis=0)
    intervals = []
    start = None
    for index, busy in enumerate(moving):
        if not busy and start is None:
            start = time[index]
        if busy and start is not None:
            intervals.append((start, time[index]))
            start = None
    if start is not None:
        intervals.append((start, time[-1]))
    return [(a, b) for a, b in intervals if b > a]


def bit_errors(time, currents, outputs, bgood, vdd, settle, guard=0.0):
    """Wrong bits and spurious edges of the outputs against the ideal mean comparison.

    A stable stretch that ends after BGOOD rises is checked at its end: each output must read
    its channel's current against the mean of all. Within a stretch an output may change once,
    and only where its expected bit changed or BGOOD rose; any other edge counts. Before BGOOD
    every output must stay low. Stretches shorter than settle are not checked for level.
    Returns (errors, checks).
    """
    time, bgood = _checked(time, bgood)
    currents = np.asarray(currents, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if currents.shape != outputs.shape or currents.shape[1] != time.size:
        raise MeasureError("currents and outputs must be channel by time arrays of equal shape")
    half = 0.5 * vdd
    rises = crossings(time, bgood, half, 1)
    errors = 0
    checks = 0
    if rises.size == 0:
        return currents.shape[0], currents.shape[0]
    ready = rises[0]
    errors += rises.size - 1 + crossings(time, bgood, half, -1).size

    for channel in range(outputs.shape[0]):
        errors += count_edges(time, outputs[channel], half, stop=ready - guard)

    previous = None
    for start, end in stable_intervals(time, currents):
        if end <= ready:
            previous = None
            continue
        index = np.searchsorted(time, 0.5 * (start + end))
        levels = currents[:, index]
        expected = levels > levels.mean()
        window_start = max(start, ready - guard)
        for channel in range(outputs.shape[0]):
            allowed = 1 if (previous is None or expected[channel] != previous[channel]) else 0
            edges = count_edges(time, outputs[channel], half, start=window_start, stop=end)
            errors += max(0, edges - allowed)
        if end - max(start, ready) >= settle:
            bits = np.array([value_at(time, outputs[channel], end) > half
                             for channel in range(outputs.shape[0])])
            errors += int(np.sum(bits != expected))
            checks += outputs.shape[0]
        previous = expected
    return errors, checks
