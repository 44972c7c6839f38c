"""Trim search and trip error on transistors, run as the command of the trim bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, check_log, sweep_trips

ANALOG = "benches/lib/analog.sp"
CODES = range(16)
IMEAN = 1e-6
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
NOMINAL = 7
STEP = 1e-3
SEARCH_STEP = 2e-3

# The trip is a static fold of the comparator's hysteresis loop, so a DC sweep of channel 0 up and back
# down, each point starting from the one before, finds both edges without the lag of a ramp. The timer
# sits parked with EN low, as it does once BGOOD is set, and every sweep point checks that BIAS_OK
# (the wake latch) is high.


def follow(folder):
    """Control lines that let the DC sweeps below follow a branch.

    HSPICE mode, which the kit needs while the netlist is read, starts every DC point from a fresh
    operating point and so loses the hysteresis branch. Reading an empty script with ngbehavior=a
    clears that mode for the sweeps that follow.
    """
    script = folder / "follow.cir"
    return [f'echo "*ng_script" > {script}', "set ngbehavior=a", f"source {script}"]


class Window:
    """One trim code held while channel 0 sweeps from centre - span to centre + span and back."""

    def __init__(self, code, centre, span):
        self.code, self.centre, self.span = code, centre, span


def sweeps(windows, vdd, folder, name, step=STEP, imean=IMEAN):
    """Stimulus and control lines for one DC sweep a window, each written to NAME_INDEX.dat."""
    lines = ["vsweep sweep 0 0", "vlow low 0 1", "vhigh high 0 1",
             f"bphoto0 light0 0 i={imean:g}*(v(low)+(v(high)-v(low))*(1-abs(1-v(sweep))))"]
    for bit in range(4):
        lines += [f"vtrim{bit} trimsource{bit} 0 0", f"rtrim{bit} trimsource{bit} trim{bit} 1k"]
    lines += [".options itl2=200", ".control", "save i(vsense0) v(cmp0) v(bias_ok)", *follow(folder)]
    for index, window in enumerate(windows):
        lines += [f"alter vtrim{bit} dc={vdd * ((window.code >> bit) & 1):g}" for bit in range(4)]
        lines += [f"alter vlow dc={window.centre - window.span:.6f}",
                  f"alter vhigh dc={window.centre + window.span:.6f}",
                  f"dc vsweep 0 2 {step:g}",
                  f"let ratio = 8*i(vsense0)/(i(vsense0)+{7 * imean:g})",
                  f"wrdata {folder / f'{name}_{index}.dat'} ratio v(cmp0) v(bias_ok)"]
    return lines + [".endc"]


def deck(title, header, netlist, windows, vdd, folder, name, overrides="", step=STEP, imean=IMEAN):
    return "\n".join([f"* {title}", f".include {header}", overrides, f".include {netlist}",
                      f".param imean={imean:g}", f".include {ANALOG}",
                      *sweeps(windows, vdd, folder, name, step, imean), ".end"])


def simulate(name, text, folder, temp):
    """Run ngspice from the project root, so that the decks' relative includes resolve."""
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text + "\n")
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], capture_output=True, text=True)
    output = log.read_text() if log.exists() else ""
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.MULTILINE):
        raise MeasureError(f"ngspice failed on {path.name}; see {log}")
    check_log(output, log.name)
    temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = ([-\d.]+)", output)}
    if temps != {temp}:
        raise MeasureError(f"{path.name} ran at {sorted(temps)} C, not {temp} C")


def window_trips(folder, name, windows, vdd):
    return [sweep_trips(folder / f"{name}_{index}.dat", vdd) for index in range(len(windows))]


def choose_code(centres):
    """The code whose trip centre lies closest to 1; the lower code wins a tie."""
    centres = np.asarray(centres, dtype=float)
    if centres.shape != (len(CODES),) or not np.all(np.isfinite(centres)):
        raise MeasureError(f"need {len(CODES)} trip centres")
    return int(np.argmin(np.abs(centres - 1.0)))


def figures(found, chosen, check):
    """Printed figures: the chosen code's trip error at the corner, hysteresis, and the search's steps."""
    centres = np.array([trips.centre for trips in found])
    steps = -np.diff(centres) * 100.0
    return [("code", chosen),
            ("error_pct", (check.rising - 1.0) * 100.0),
            ("error_pct", (check.falling - 1.0) * 100.0),
            ("hysteresis_pct", (check.rising - check.falling) * 100.0),
            ("step_min_pct", steps.min()),
            ("step_max_pct", steps.max()),
            ("range_low_pct", (centres.min() - 1.0) * 100.0),
            ("range_high_pct", (centres.max() - 1.0) * 100.0)]


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    """A number as SPICE writes it (100n, 5u, 1e-6); anything else fails."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?\s*", text.lower())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def main():
    # The light level and a fixed code are bench parameters for the record of the trip error over the
    # light range (--at imean=100n --at code=7); the rows run at 1 uA with the code that the search picks.
    try:
        imean = spice_number(os.environ.get("SIGNOFF_IMEAN", "1u"))
        fixed = os.environ.get("SIGNOFF_CODE")
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        vdd, temp = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))

        if fixed:
            chosen = int(spice_number(fixed))
            if chosen not in CODES:
                raise MeasureError(f"code {chosen} is outside 0 to 15")
            check = [Window(chosen, 1.0 + 0.0105 * (NOMINAL - chosen), 0.05)]
        else:
            # search: every code, +-3.5 % about the trip that the nominal step gives, in steps of 0.012 %
            search = [Window(code, 1.0 + 0.0105 * (NOMINAL - code), 0.035) for code in CODES]
            simulate("search", deck("trim search at 27 C and 1.8 V", header, netlist, search, TRIM_VDD, folder,
                                    "search", f".temp {TRIM_TEMP:g}\n.param vdd={TRIM_VDD:g}", SEARCH_STEP,
                                    imean),
                     folder, TRIM_TEMP)
            found = window_trips(folder, "search", search, TRIM_VDD)
            chosen = choose_code([trips.centre for trips in found])
            check = [Window(chosen, found[chosen].centre, 0.025)]

        # check: the chosen code at the corner's own supply and temperature
        simulate("corner", deck("trip error at the corner", header, netlist, check, vdd, folder, "corner",
                                  imean=imean),
                 folder, temp)
        trips = window_trips(folder, "corner", check, vdd)[0]
    except (MeasureError, OSError, ValueError) as error:
        print(f"soalume.trim: {error}", file=sys.stderr)
        return 1

    if fixed:
        print(f"code = {chosen}")
        print(f"error_pct = {(trips.rising - 1.0) * 100.0:.4f}")
        print(f"error_pct = {(trips.falling - 1.0) * 100.0:.4f}")
        print(f"hysteresis_pct = {(trips.rising - trips.falling) * 100.0:.4f}")
        return 0
    for code, trip in zip(CODES, found):
        print(f"# code {code:2d}: rising {trip.rising:.5f}, falling {trip.falling:.5f}")
    for name, value in figures(found, chosen, trips):
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
