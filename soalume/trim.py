"""Trim search and trip error on transistors, run as the command of the trim bench.

The code is chosen at 27 C and 1.8 V in the corner's own process, from one transient that visits all
16 codes with channel 0 ramping through each code's trip. The trip error of channel 0 is then measured
with that code at the corner's own supply and temperature, with a slower ramp.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, read_wrdata, trip_ratio, worst

ANALOG = "benches/lib/analog.sp"
CODES = range(16)
IMEAN = 1e-6
SETTLE = 20e-6
TRIM_TEMP = 27.0
TRIM_VDD = 1.8


class Window:
    """One trim code held while channel 0 ramps from centre - span to centre + span and back."""

    def __init__(self, code, centre, span, ramp):
        self.code, self.centre, self.span, self.ramp = code, centre, span, ramp

    @property
    def length(self):
        return SETTLE + 2 * self.ramp


def stimulus(windows, vdd):
    """Channel 0 and TRIM sources for a run of windows, each pin behind 1 kOhm."""
    light = [(0.0, (windows[0].centre - windows[0].span) * IMEAN)]
    trims = [[(0.0, vdd * ((windows[0].code >> bit) & 1))] for bit in range(4)]
    start = 0.0
    for window in windows:
        low, high = ((window.centre - window.span) * IMEAN, (window.centre + window.span) * IMEAN)
        if start > 0:
            light.append((start + 10e-9, low))
            for bit in range(4):
                trims[bit].append((start, trims[bit][-1][1]))
                trims[bit].append((start + 10e-9, vdd * ((window.code >> bit) & 1)))
        light += [(start + SETTLE, low), (start + SETTLE + window.ramp, high),
                  (start + window.length, low)]
        start += window.length

    def pwl(points):
        return " ".join(f"{time:.9e} {value:.9e}" for time, value in points)

    lines = [f"ilight0 light0 0 pwl({pwl(light)})"]
    for bit in range(4):
        lines.append(f"vtrim{bit} trimsource{bit} 0 pwl({pwl(trims[bit])})")
        lines.append(f"rtrim{bit} trimsource{bit} trim{bit} 1k")
    return "\n".join(lines), start


def deck(title, header, netlist, windows, vdd, data, overrides=""):
    text, stop = stimulus(windows, vdd)
    return "\n".join([
        f"* {title}", f".include {header}", overrides, f".include {netlist}",
        f".param imean={IMEAN:g}", f".include {ANALOG}", text,
        ".options method=gear", f".tran 0.1u {stop:.9e} 0 0.2u",
        ".control", "save i(vsense0) v(cmp0)", "run",
        f"let ratio = 8*i(vsense0)/(i(vsense0)+{7 * IMEAN:g})", f"wrdata {data} ratio v(cmp0)",
        ".endc", ".end"])


def simulate(name, text, folder, temp):
    """Run ngspice from the project root, so that the decks' relative includes resolve."""
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text + "\n")
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], capture_output=True, text=True)
    output = log.read_text() if log.exists() else ""
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.MULTILINE):
        raise MeasureError(f"ngspice failed on {path.name}; see {log}")
    temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = ([-\d.]+)", output)}
    if temps != {temp}:
        raise MeasureError(f"{path.name} ran at {sorted(temps)} C, not {temp} C")


def window_trips(path, windows, vdd):
    data = read_wrdata(path, ["time", "ratio", "cmp0"])
    trips = []
    start = 0.0
    for window in windows:
        keep = (data["time"] >= start + SETTLE) & (data["time"] <= start + window.length)
        trips.append(trip_ratio(data["time"][keep], data["ratio"][keep], data["cmp0"][keep], 0.5 * vdd))
        start += window.length
    return trips


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def main():
    try:
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        vdd, temp = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))

        # search: every code, centres from a quick ramp of +-3.5 % about the expected trip
        search = [Window(code, 1.0 + 0.0105 * (7 - code), 0.035, 300e-6) for code in CODES]
        simulate("search", deck("trim search at 27 C and 1.8 V", header, netlist, search, TRIM_VDD,
                                folder / "search.dat", f".temp {TRIM_TEMP:g}\n.param vdd={TRIM_VDD:g}"),
                 folder, TRIM_TEMP)
        found = window_trips(folder / "search.dat", search, TRIM_VDD)
        centres = np.array([trips.centre for trips in found])
        chosen = int(np.argmin(np.abs(centres - 1.0)))

        # check: the chosen code at the corner, slow enough that the edges do not lag
        check = [Window(chosen, centres[chosen], 0.025, 1000e-6)]
        simulate("corner", deck("trip error at the corner", header, netlist, check, vdd,
                                folder / "corner.dat"), folder, temp)
        trips = window_trips(folder / "corner.dat", check, vdd)[0]
    except (MeasureError, OSError, ValueError) as error:
        print(f"soalume.trim: {error}", file=sys.stderr)
        return 1

    steps = -np.diff(centres) * 100.0
    for code, trip in zip(CODES, found):
        print(f"# code {code:2d}: rising {trip.rising:.5f}, falling {trip.falling:.5f}")
    print(f"code = {chosen}")
    print(f"error_pct = {(trips.rising - 1.0) * 100.0:.4f}")
    print(f"error_pct = {(trips.falling - 1.0) * 100.0:.4f}")
    print(f"hysteresis_pct = {(trips.rising - trips.falling) * 100.0:.4f}")
    print(f"step_min_pct = {steps.min():.4f}")
    print(f"step_max_pct = {steps.max():.4f}")
    print(f"range_low_pct = {(centres.min() - 1.0) * 100.0:.4f}")
    print(f"range_high_pct = {(centres.max() - 1.0) * 100.0:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
