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
    """Channel-to-mean ratio at the rising and the falling output edge of one sweep up and back down.

    sweep orders the samples (time of a ramp, or the variable of a DC sweep up and then down), ratio is the
    channel current over the array mean at each sample, output is the comparator or pin voltage. The output
    must start low, rise exactly once before the ratio's maximum and fall exactly once after it.
    """
    sweep, ratio, output = _checked(sweep, ratio, output)
    if np.any(np.diff(sweep) <= 0):
        raise MeasureError("the sweep does not run forwards")
    if not output[0] < threshold:
        raise MeasureError("the output does not start low")
    peak = sweep[int(np.argmax(ratio))]
    if peak in (sweep[0], sweep[-1]):
        raise MeasureError("the ratio does not rise and fall back")
    ups = crossings(sweep, output, threshold, 1)
    downs = crossings(sweep, output, threshold, -1)
    if ups.size != 1 or downs.size != 1:
        raise MeasureError(f"the output rises {ups.size} and falls {downs.size} times, not once each")
    if not ups[0] <= peak <= downs[0]:
        raise MeasureError("the output does not rise before the ratio's maximum and fall after it")
    return Trips(rising=float(np.interp(ups[0], sweep, ratio)),
                 falling=float(np.interp(downs[0], sweep, ratio)))


def sweep_trips(path, vdd, output="cmp0", awake="bias_ok"):
    """Trips of DC sweeps up and back down, written by wrdata as ratio, output and the awake flag.

    A sweep that loses its branch reads no hysteresis, so the rising trip must lie above the falling one.
    The file may hold several sweeps of the same loop on different points, one after the other. A sweep can
    leave its branch before the fold but never after it, so the latest rising and the earliest falling trip
    of the sweeps are taken.
    """
    data = read_wrdata(path, ["sweep", "ratio", output] + ([awake] if awake else []))
    if awake and np.any(data[awake] < 0.5 * vdd):
        raise MeasureError(f"{path}: {awake} is low at some point of the sweep")
    starts = np.concatenate([[0], np.nonzero(np.diff(data["sweep"]) < 0)[0] + 1, [data["sweep"].size]])
    each = []
    for start, stop in zip(starts[:-1], starts[1:]):
        part = slice(start, stop)
        trips = trip_ratio(data["sweep"][part], data["ratio"][part], data[output][part], 0.5 * vdd)
        if not trips.rising > trips.falling:
            raise MeasureError(f"{path}: the rising trip does not lie above the falling one")
        each.append(trips)
    return Trips(rising=max(trips.rising for trips in each), falling=min(trips.falling for trips in each))


def check_log(text, name="the log"):
    """Fail on a log whose operating point fell back to a transient, which leaves latches undecided."""
    if "Transient op" in text:
        raise MeasureError(f"{name}: the operating point fell back to a transient")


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


def _edge_times(time, signal, level):
    return np.sort(np.concatenate([crossings(time, signal, level, 1), crossings(time, signal, level, -1)]))


def bit_errors(time, currents, outputs, bgood, vdd, settle, guard=5e-9):
    """Wrong bits and false edges of the outputs against the ideal mean comparison.

    Every output stays low until BGOOD rises. BGOOD opens the outputs, so in the stretch of constant light
    that holds BGOOD's rise an output whose channel lies above the mean rises once, within guard of BGOOD,
    and has no other edge. In each later stretch an output may change once, and only where its expected
    bit changed. A stretch that lasts settle after BGOOD is checked at its end. Returns (errors, checks).
    The default guard is half the 10 ns clock period, because BGOOD and the output gates follow the same
    flip-flop and their edges lie a gate delay or two apart.
    """
    time, bgood = _checked(time, bgood)
    currents = np.asarray(currents, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if currents.ndim != 2 or currents.shape != outputs.shape or currents.shape[1] != time.size:
        raise MeasureError("currents and outputs must be channel by time arrays of equal shape")
    channels = outputs.shape[0]
    half = 0.5 * vdd
    rises = crossings(time, bgood, half, 1)
    falls = crossings(time, bgood, half, -1)
    edges = [_edge_times(time, outputs[channel], half) for channel in range(channels)]
    if rises.size == 0:
        return channels, channels
    ready = rises[0]
    errors = rises.size - 1 + falls.size
    errors += sum(int(np.sum(times < ready - guard)) for times in edges)

    intervals = stable_intervals(time, currents)
    if not intervals:
        raise MeasureError("the light never holds still")
    checks = 0
    previous = None
    for index, (start, end) in enumerate(intervals):
        opening = time[0] if index == 0 else start
        closing = intervals[index + 1][0] if index + 1 < len(intervals) else np.inf
        if closing <= ready - guard:
            continue
        levels = currents[:, np.searchsorted(time, 0.5 * (start + end))]
        expected = levels > levels.mean()
        for channel in range(channels):
            times = edges[channel]
            times = times[(times >= max(opening, ready - guard)) & (times < closing)]
            if previous is None:
                allowed = int(expected[channel] and np.any(np.abs(times - ready) <= guard))
            else:
                allowed = int(expected[channel] != previous[channel])
            errors += max(0, times.size - allowed)
        if end - max(start, ready) >= settle:
            bits = np.array([value_at(time, outputs[channel], end) > half for channel in range(channels)])
            errors += int(np.sum(bits != expected))
            checks += channels
        previous = expected
    return errors, checks


def wake_time(time, outputs, bgood, pd, vdd):
    """Time from PD's fall to the later of BGOOD's rise and the last output edge; None without BGOOD."""
    time, bgood, pd = _checked(time, bgood, pd)
    half = 0.5 * vdd
    falls = crossings(time, pd, half, -1)
    if falls.size != 1:
        raise MeasureError("the wake-up run needs exactly one falling PD edge")
    rises = crossings(time, bgood, half, 1)
    if rises.size == 0:
        return None
    last = rises[0]
    for output in np.asarray(outputs, dtype=float):
        times = _edge_times(time, output, half)
        if times.size:
            last = max(last, times[-1])
    return float(last - falls[0])
