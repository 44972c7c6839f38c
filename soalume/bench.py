"""Figures of the plain benches, read from the data files that the decks write.

Run after a deck as `python3 -m soalume.bench KIND`, in the run folder named by SIGNOFF_DIR.
"""

import os
import sys

import numpy as np

from . import brownout, dip
from .measure import (MeasureError, bit_errors, check_log, count_edges, crossings, decision_delays, read_wrdata,
                      sweep_trips, wake_time, worst)

CHANNELS = range(8)


def _vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def _path(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def _traces(name):
    names = (["time"] + [f"i{k}" for k in CHANNELS] + [f"out{k}" for k in CHANNELS]
             + ["bgood", "pd"])
    data = read_wrdata(_path(name), names)
    currents = np.array([data[f"i{k}"] for k in CHANNELS])
    outputs = np.array([data[f"out{k}"] for k in CHANNELS])
    return data, currents, outputs


def function(settle, name="function.dat"):
    data, currents, outputs = _traces(name)
    errors, checks = bit_errors(data["time"], currents, outputs, data["bgood"], _vdd(), settle)
    if checks == 0:
        raise MeasureError("no code was checked after BGOOD")
    return {"errors": errors, "checks": checks}


def wakeup(settle):
    vdd = _vdd()
    data, currents, outputs = _traces("wakeup.dat")
    edges, _ = bit_errors(data["time"], currents, outputs, data["bgood"], vdd, settle)
    figures = {"false_edges": edges}
    wake = wake_time(data["time"], outputs, data["bgood"], data["pd"], vdd)
    if wake is None:
        falls = crossings(data["time"], data["pd"], 0.5 * vdd, -1)
        figures["wake_us"] = (data["time"][-1] - falls[0]) * 1e6
        figures["bgood_missing"] = 1
        return figures
    figures["wake_us"] = wake * 1e6
    figures["clock_edges"] = clock()["clock_edges"]
    return figures


def delay():
    vdd = _vdd()
    data = read_wrdata(_path("delay.dat"), ["time", "i3", "out3"])
    level = 0.5 * (data["i3"].min() + data["i3"].max())
    rising, falling = decision_delays(data["time"], data["i3"], level, data["out3"], 0.5 * vdd)
    rise, fall = max(rising) * 1e6, max(falling) * 1e6
    return {"decision_rise_us": rise, "decision_fall_us": fall, "decision_us": worst([rise, fall])}


def clock():
    vdd = _vdd()
    data = read_wrdata(_path("clock.dat"), ["time", "clk", "bgood", "bias_ok"])
    release = crossings(data["time"], data["bias_ok"], 0.5 * vdd, 1)
    ready = crossings(data["time"], data["bgood"], 0.5 * vdd, 1)
    if release.size == 1:
        ready = ready[ready > release[0]]
    if release.size != 1 or ready.size == 0:
        raise MeasureError("the clock run needs one bias_ok rise and a BGOOD rise after it")
    rises = crossings(data["time"], data["clk"], 0.5 * vdd, 1)
    edges = rises[(rises > release[0]) & (rises <= ready[0])]
    return {"clock_edges": edges.size, "ready_us": (ready[0] - release[0]) * 1e6,
            "late_edges": count_edges(data["time"], data["bgood"], 0.5 * vdd, start=ready[0] + 1e-12)}


def run_log():
    """Every deck's run must have solved its operating point, not fallen back to a transient."""
    try:
        check_log(open(_path("run.log")).read(), "run.log")
    except OSError as error:
        raise MeasureError(f"cannot read run.log: {error.strerror}") from None
    return {}


def trip():
    vdd = _vdd()
    trips = sweep_trips(_path("trip.dat"), vdd)
    return {"trip_up": trips.rising, "trip_down": trips.falling,
            "trip_pct": (trips.centre - 1.0) * 100.0,
            "hysteresis_pct": (trips.rising - trips.falling) * 100.0}


def stability():
    """Phase margin from the loop gain over frequency, the least over every crossing of unity gain.

    The phase is continuous from the lowest frequency, where the loop gain of this negative feedback
    loop is real and positive, so a crossing past -180 degrees reads as a negative margin.
    """
    data = read_wrdata(_path("loop.dat"), ["frequency", "gain_db", "phase_deg"])
    gain, phase = data["gain_db"], data["phase_deg"]
    if abs(phase[0]) > 45.0:
        raise MeasureError("the loop gain is not real and positive at the lowest frequency")
    figures = {"peak_gain_db": float(gain.max())}
    above = gain >= 0
    crossing = np.nonzero(above[:-1] != above[1:])[0]
    # below unity at every frequency the loop cannot ring
    if gain.max() < 0:
        figures["phase_margin_deg"] = 180.0
        return figures
    if crossing.size == 0:
        raise MeasureError("the loop gain stays above unity over the whole sweep")
    margins = []
    for index in crossing:
        share = gain[index] / (gain[index] - gain[index + 1])
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append(180.0 + angle)
    figures["unity_crossings"] = len(margins)
    figures["phase_margin_deg"] = min(margins)
    return figures


def abort():
    """A wake-up cut short by PD in a high phase of CLK: how fast the timer parks and what the supply draws after."""
    vdd = _vdd()
    data = read_wrdata(_path("abort.dat"), ["time", "pd", "clk", "bias_ok", "bgood", "isupply", "iref"])
    time = data["time"]
    falls, rises = crossings(time, data["pd"], 0.5 * vdd, -1), crossings(time, data["pd"], 0.5 * vdd, 1)
    release = crossings(time, data["bias_ok"], 0.5 * vdd, 1)
    if falls.size != 1 or rises.size != 1 or rises[0] < falls[0] or release.size == 0 or release[0] > rises[0]:
        raise MeasureError("the run needs PD to fall, BIAS_OK to rise, then PD to rise once")
    stop = rises[0]
    clock_rises = crossings(time, data["clk"], 0.5 * vdd, 1)
    counted = clock_rises[(clock_rises > release[0]) & (clock_rises < stop)]
    if counted.size < 2:
        raise MeasureError("PD rose before the count had begun")
    if np.interp(stop, time, data["clk"]) < 0.5 * vdd:
        raise MeasureError("PD rose in a low phase of CLK")
    if data["bgood"].max() > 0.5 * vdd:
        raise MeasureError("BGOOD rose in a wake-up that was cut short")
    clock_falls = crossings(time, data["clk"], 0.5 * vdd, -1)
    parked = clock_falls[clock_falls > stop]
    if parked.size == 0:
        raise MeasureError("CLK never fell after PD rose")
    settled = time >= stop + 0.5e-6
    if time[-1] < stop + 2.5e-6:
        raise MeasureError("the run ends less than 2.5 us after PD rose")
    supply = data["iref"] - data["isupply"]
    return {"clocks_before_pd": counted.size, "park_ns": (parked[0] - stop) * 1e9,
            "idd_after_ua": float(supply[settled].max()) * 1e6,
            "late_clock_edges": int((clock_rises > stop).sum())}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    kinds = {"function": lambda: function(settle=0.0), "wakeup": lambda: wakeup(settle=0.0),
             "startup": lambda: function(settle=0.0, name="startup.dat"), "delay": delay, "trip": trip,
             "clock": clock, "stability": stability, "log": run_log, "abort": abort,
             "dip": lambda: dip.figures_of_run(os.environ.get("SIGNOFF_DIR", "."), _vdd()),
             "brownout": lambda: brownout.figures(read_wrdata(_path("brownout.dat"), brownout.NAMES))}
    if len(argv) != 1 or argv[0] not in kinds:
        print(f"usage: python3 -m soalume.bench {{{','.join(kinds)}}}", file=sys.stderr)
        return 2
    try:
        run_log()
        figures = kinds[argv[0]]()
    except MeasureError as error:
        print(f"soalume.bench {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
