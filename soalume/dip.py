"""Supply dip: BGOOD must fall during the dip, come back after it, and the bits must be right on both sides.

Logic levels are read against half of the supply at the same instant, because a flag that merely follows a
sagging rail must not pass for a low one. The dip testbench runs it as `python3 -m soalume.bench dip`.
"""

import os
from dataclasses import dataclass

import numpy as np

from .measure import MeasureError, crossings, read_wrdata, stable_intervals

CHANNELS = range(8)

# output edges this close before a BGOOD edge belong to it, since OUT and BGOOD switch together
GUARD = 5e-9


@dataclass
class Dip:
    start: float
    end: float
    low: float


def find_dip(time, supply, nominal):
    """The one excursion of the supply well below nominal, from 10 % of its depth down to 10 % back up."""
    depth = nominal - float(np.min(supply))
    if depth < 0.2:
        raise MeasureError("the supply never dips")
    level = nominal - 0.1 * depth
    downs = crossings(time, supply, level, -1)
    ups = crossings(time, supply, level, 1)
    if downs.size != 1 or ups.size != 1 or ups[0] <= downs[0]:
        raise MeasureError("the supply needs exactly one dip that ends before the run does")
    return Dip(start=float(downs[0]), end=float(ups[0]), low=nominal - depth)


def _edges(time, signal, supply, direction):
    return crossings(time, signal - 0.5 * supply, 0.0, direction)


def _between(times, start, stop):
    return times[(times > start) & (times <= stop)]


def _high(time, signal, supply, when):
    return float(np.interp(when, time, signal - 0.5 * supply)) > 0.0


def _expected(time, currents, when):
    index = min(np.searchsorted(time, when), time.size - 1)
    levels = currents[:, index]
    return levels > levels.mean()


def dip_errors(time, supply, nominal, currents, outputs, bgood, pd):
    """Errors and timing of a run that wakes, dips and recovers.

    One error is counted for each BGOOD edge missing or extra in each phase (up once before the dip,
    down once during it, up once after it), for each output that reads wrong just before the dip and
    at the end of the run, for each output that is high or has an edge while BGOOD is low, and for each
    output edge while BGOOD is up beyond the one that its release may cause.
    """
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    bgood = np.asarray(bgood, dtype=float)
    pd = np.asarray(pd, dtype=float)
    currents = np.asarray(currents, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if currents.ndim != 2 or currents.shape != outputs.shape or currents.shape[1] != time.size:
        raise MeasureError("currents and outputs must be channel by time arrays of equal shape")
    for array in (supply, bgood, pd):
        if array.shape != time.shape:
            raise MeasureError("every waveform must share the time axis")
    if not np.all(np.isfinite(currents)) or not np.all(np.isfinite(outputs)):
        raise MeasureError("a waveform holds a value that is not a number")

    dip = find_dip(time, supply, nominal)
    rises = _edges(time, bgood, supply, 1)
    falls = _edges(time, bgood, supply, -1)
    errors = 0

    # BGOOD phases
    wake = _edges(time, pd, supply, -1)
    if wake.size != 1 or wake[0] >= dip.start:
        raise MeasureError("PD must fall exactly once, before the dip")
    if _edges(time, pd, supply, 1).size:
        raise MeasureError("PD must stay low after it falls")
    first = _between(rises, wake[0], dip.start)
    errors += abs(first.size - 1) + _between(falls, wake[0], dip.start).size
    drop = _between(falls, dip.start, dip.end)
    errors += abs(drop.size - 1) + _between(rises, dip.start, dip.end).size
    back = _between(rises, dip.end, time[-1])
    errors += abs(back.size - 1) + _between(falls, dip.end, time[-1]).size
    errors += _between(rises, time[0], wake[0]).size

    # outputs: low until BGOOD, steady while it is up, low while it is down
    edges = [np.concatenate([_edges(time, outputs[channel], supply, 1),
                             _edges(time, outputs[channel], supply, -1)]) for channel in CHANNELS]
    before = _expected(time, currents, dip.start)
    up_at = first[0] if first.size else dip.start
    down_at = drop[0] if drop.size else dip.end
    back_at = back[0] if back.size else time[-1]
    for channel in CHANNELS:
        errors += _between(edges[channel], time[0], up_at - GUARD).size
        errors += max(0, _between(edges[channel], up_at - GUARD, down_at - GUARD).size - int(before[channel]))
        errors += _between(edges[channel], down_at + GUARD, back_at - GUARD).size
        window = (time > down_at + GUARD) & (time < back_at - GUARD)
        errors += int(np.any(outputs[channel][window] > 0.5 * supply[window]))

    # bits just before the dip
    for channel in CHANNELS:
        reads = _high(time, outputs[channel], supply, dip.start) if first.size else None
        errors += int(reads != before[channel])

    # bits after the dip
    if back.size:
        quiet = [span for span in stable_intervals(time, currents) if span[0] <= back[0] <= span[1]]
        if not quiet or quiet[0][1] < time[-1]:
            raise MeasureError("the light must be constant from BGOOD's return to the end of the run")
        after = _expected(time, currents, time[-1])
        for channel in CHANNELS:
            late = _between(edges[channel], back[0] - GUARD, time[-1]).size
            errors += max(0, late - int(after[channel]))
            errors += int(_high(time, outputs[channel], supply, time[-1]) != after[channel])
    else:
        errors += outputs.shape[0]

    figures = {"errors": errors, "dip_low_v": dip.low}
    if drop.size:
        figures["drop_us"] = (drop[0] - dip.start) * 1e6
    if back.size:
        figures["recover_us"] = (back[0] - dip.end) * 1e6
    return figures


def figures_of_run(folder, nominal):
    """Figures of a dip testbench run from the dip.dat that the deck wrote in folder."""
    names = (["time"] + [f"i{k}" for k in CHANNELS] + [f"out{k}" for k in CHANNELS]
             + ["bgood", "pd", "supply"])
    data = read_wrdata(os.path.join(folder, "dip.dat"), names)
    return dip_errors(data["time"], data["supply"], nominal,
                      np.array([data[f"i{k}"] for k in CHANNELS]),
                      np.array([data[f"out{k}"] for k in CHANNELS]), data["bgood"], data["pd"])
