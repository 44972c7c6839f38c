"""Datasheet plots and their record, from the simulations that make plots runs.

    python3 -m soalume.plots run FOLDER [RUN ...]
    python3 -m soalume.plots draw FOLDER DOC
"""

import re
import resource
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .measure import MeasureError, crossings, decision_delays, read_wrdata, wake_time  # noqa: E402
from .trim import CODES, spice_number  # noqa: E402

CURRENTS = ["100n", "200n", "500n", "1u", "2u", "5u"]
DELAY_CORNERS = ["tt", "ss_cold", "ff_hot"]
TEMPERATURE_CORNERS = ["tt_m40", "tt", "tt_105"]
JOBS = 2

WAKEUP_NAMES = (["time"] + [f"i{k}" for k in range(8)] + [f"out{k}" for k in range(8)] + ["bgood", "pd"])
CLOCK_NAMES = ["time", "clk", "bgood", "bias_ok"]

# wake-up traces: channel 2 sits 5 % above the mean and channel 3 5 % below it
WAKEUP_TRACES = [("PD", "pd"), ("CLK", "clk"), ("BIAS_OK", "bias_ok"), ("BGOOD", "bgood"),
                 ("OUT2 (1.05 x mean)", "out2"), ("OUT3 (0.95 x mean)", "out3")]


@dataclass
class Run:
    name: str
    config: str
    bench: str
    corners: list
    at: dict = field(default_factory=dict)
    data: list = field(default_factory=list)
    setting: str = ""

    def command(self, folder):
        line = ["signoff", "sim", self.config, self.bench, "--corner", ",".join(self.corners)]
        for key, values in self.at.items():
            line += ["--at", f"{key}={','.join(values)}"]
        return line + ["--out", str(folder / self.name), "-j", str(JOBS)]

    def folder(self, root, corner, value=None):
        """Run folder of one corner and, for a run with one --at parameter, one of its values."""
        if corner not in self.corners:
            raise MeasureError(f"{self.name} has no corner {corner}")
        point = corner
        if self.at:
            (key, values), = self.at.items()
            if value not in values:
                raise MeasureError(f"{self.name} has no {key} of {value}")
            point = f"{corner}_{key}_{value}"
        elif value is not None:
            raise MeasureError(f"{self.name} has no parameter")
        return Path(root) / self.name / "spec" / self.bench / point

    def folders(self, root):
        values = next(iter(self.at.values())) if self.at else [None]
        return [self.folder(root, corner, value) for corner in self.corners for value in values]


# The wake-up run names its light level, because signoff sim otherwise adds the 100 nA and 5 uA points
# that the range row asks for, and the 100 nA point alone simulates 41 us instead of 8 us.
RUNS = {run.name: run for run in [
    Run("trim", "signoff/soalume.toml", "trim", ["tt"], data=["command.log"],
        setting="1 uA mean, every code (the script's own)"),
    Run("delay", "signoff/soalume.toml", "delay", DELAY_CORNERS, {"imean": CURRENTS}, data=["delay.dat"]),
    Run("wakeup", "signoff/soalume.toml", "wakeup", ["tt"], {"imean": ["1u"]},
        data=["wakeup.dat", "clock.dat"]),
    Run("supply", "benches/plots.toml", "supply", TEMPERATURE_CORNERS, data=["run.log"],
        setting="1 uA mean, code 7 (the deck's own)"),
    Run("powerdown", "benches/plots.toml", "powerdown", TEMPERATURE_CORNERS, data=["run.log"],
        setting="code 7, IREF fed (the deck's own)"),
]}


# reading

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed_figure(text, name):
    """The one value that a deck or script printed as "name = number"."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise MeasureError(f"{name} is printed {len(values)} times, not once")
    if not re.fullmatch(NUMBER, values[0]):
        raise MeasureError(f"{name} = {values[0]} is not a number")
    value = float(values[0])
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def trim_codes(text):
    """Rising and falling trip ratio of every trim code, from the trim search's log."""
    rows = re.findall(rf"^# code\s+(\d+): rising ({NUMBER}), falling ({NUMBER})$", text, re.MULTILINE)
    codes = [int(row[0]) for row in rows]
    if codes != list(CODES):
        raise MeasureError(f"the trim log lists codes {codes}, not 0 to {len(CODES) - 1} once each")
    rising = np.array([float(row[1]) for row in rows])
    falling = np.array([float(row[2]) for row in rows])
    if not np.all(rising > falling):
        raise MeasureError("a code's rising trip does not lie above its falling one")
    return np.array(codes), rising, falling


def deck_conditions(text):
    """Temperature and supply that a run's deck or header set.

    signoff repeats the supply after the control section, so a value may stand more than once but must agree.
    """
    temps = {float(value) for value in re.findall(rf"^\.temp\s+({NUMBER})\s*$", text, re.MULTILINE)}
    supplies = {float(value) for value in re.findall(rf"^\.param\s+vdd\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)}
    if len(temps) != 1 or len(supplies) != 1:
        raise MeasureError("the deck does not set one temperature and one supply")
    return temps.pop(), supplies.pop()


def run_conditions(folder):
    deck = folder / "run.sp"
    return deck_conditions(read_text(deck if deck.exists() else folder / "header.spice"))


def extracted_cells(text):
    """Cells that a run's cells.spice took from an extraction."""
    if not text.startswith("* The cells of bench"):
        raise MeasureError("not the cell list of a bench")
    return sorted(re.findall(r"^\* (\S+), extracted by Magic$", text, re.MULTILINE))


def netlist_of(run, root):
    """Which cells every folder of a run simulated as extracted; all must agree."""
    found = {tuple(extracted_cells(read_text(folder / "cells.spice"))) for folder in run.folders(root)}
    if len(found) != 1:
        raise MeasureError(f"the folders of {run.name} simulated different netlists")
    cells = found.pop()
    if not cells:
        return "schematic"
    return f"{', '.join(cells)} extracted (capacitance only), other blocks schematic"


def delays(path, vdd):
    """Rising and falling decision delay (s) of one delay run, and how long the channel stays stepped up.

    Each stimulus edge must be answered once.
    """
    data = read_wrdata(path, ["time", "i3", "out3"])
    level = 0.5 * (data["i3"].min() + data["i3"].max())
    rising, falling = decision_delays(data["time"], data["i3"], level, data["out3"], 0.5 * vdd)
    if len(rising) != 1 or len(falling) != 1:
        raise MeasureError(f"{path}: the stimulus steps {len(rising)} and {len(falling)} times, not once each way")
    hold = crossings(data["time"], data["i3"], level, -1)[0] - crossings(data["time"], data["i3"], level, 1)[0]
    if hold <= 0:
        raise MeasureError(f"{path}: the channel steps down before it steps up")
    return rising[0], falling[0], hold


def wakeup_figures(wakeup, clock, vdd):
    """Times (s) after PD falls, and the clock edges between BIAS_OK and BGOOD, of one wake-up run."""
    if not np.array_equal(wakeup["time"], clock["time"]):
        raise MeasureError("the wake-up and clock files have different time axes")
    half = 0.5 * vdd
    falls = crossings(wakeup["time"], wakeup["pd"], half, -1)
    release = crossings(clock["time"], clock["bias_ok"], half, 1)
    ready = crossings(wakeup["time"], wakeup["bgood"], half, 1)
    if falls.size != 1 or release.size != 1 or ready.size != 1:
        raise MeasureError(f"PD falls {falls.size}, BIAS_OK rises {release.size} and BGOOD rises {ready.size} "
                           "times, not once each")
    if not falls[0] < release[0] < ready[0]:
        raise MeasureError("PD, BIAS_OK and BGOOD do not follow each other")
    outputs = np.array([wakeup[f"out{k}"] for k in range(8)])
    valid = wake_time(wakeup["time"], outputs, wakeup["bgood"], wakeup["pd"], vdd)
    rises = crossings(clock["time"], clock["clk"], half, 1)
    return {"pd_fall": falls[0], "bias_ok": release[0] - falls[0], "bgood": ready[0] - falls[0],
            "valid": valid, "clock_edges": int(np.sum((rises > release[0]) & (rises <= ready[0])))}


def cpu_seconds(root, run):
    return printed_figure(read_text(Path(root) / f"{run.name}.cpu"), "cpu_s")


# drawing

def finish(figure, axes, title, path):
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def amperes(value):
    """A SPICE current such as 100n as it reads in text (100 nA)."""
    return f"{value[:-1]} {value[-1]}A" if value[-1:].isalpha() else f"{value} A"


def log_axes(axes, xticks, yticks):
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xticks(xticks, [f"{tick:g}" for tick in xticks])
    axes.set_yticks(yticks, [f"{tick:g}" for tick in yticks])
    axes.minorticks_off()


def trim_plot(root, doc):
    run = RUNS["trim"]
    folder = run.folder(root, "tt")
    code, rising, falling = trim_codes(read_text(folder / "command.log"))
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(code, rising, "o-", markersize=4, label="rising OUT edge")
    axes.plot(code, falling, "s--", markersize=4, label="falling OUT edge")
    axes.axhline(1.0, color="grey", linewidth=0.6)
    axes.set_xticks(code)
    axes.set_xlabel("trim code TRIM[3:0]")
    axes.set_ylabel("trip ratio (channel / mean)")
    axes.legend(fontsize=8)
    finish(figure, axes, "Trim sweep, tt, 27 C, 1.8 V, 1 uA mean (trim bench, extracted core)", doc / "trim.png")

    centre = 0.5 * (rising + falling)
    steps = -np.diff(centre) * 100.0
    rows = [(f"{number}", f"{up:.5f}", f"{down:.5f}", f"{(middle - 1) * 100:+.2f}")
            for number, up, down, middle in zip(code, rising, falling, centre)]
    return {"file": "trim.png", "title": "Trip ratio against trim code", "runs": [run],
            "text": (f"Each code is a DC sweep of channel 0 up and back down at 27 C and 1.8 V, made by the trim "
                     f"search. The steps between codes run from {steps.min():.2f} % to {steps.max():.2f} % and the hysteresis from "
                     f"{(rising - falling).min() * 100:.2f} % to {(rising - falling).max() * 100:.2f} %."),
            "table": [("Code", "Rising trip", "Falling trip", "Centre error (%)"), *rows]}


def delay_plot(root, doc):
    run = RUNS["delay"]
    currents = np.array([spice_number(value) for value in CURRENTS])
    found = {}
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for colour, corner in zip(["C0", "C1", "C3"], run.corners):
        found[corner] = []
        for value in CURRENTS:
            folder = run.folder(root, corner, value)
            found[corner].append(delays(folder / "delay.dat", run_conditions(folder)[1]))
        rise, fall = (np.array([point[k] for point in found[corner]]) * 1e6 for k in range(2))
        axes.plot(currents * 1e6, rise, "o-", color=colour, markersize=4, label=f"{corner}, rising")
        axes.plot(currents * 1e6, fall, "s--", color=colour, markersize=4, label=f"{corner}, falling")
    log_axes(axes, currents * 1e6, [0.1, 0.2, 0.5, 1, 2, 5])
    axes.set_xlabel("mean photocurrent (uA)")
    axes.set_ylabel("decision delay (us)")
    axes.legend(fontsize=7, ncol=3)
    finish(figure, axes, "Decision delay, channel 3 steps 0.8 to 1.2 x mean (delay bench, extracted core)",
           doc / "delay.png")

    header = ("Mean current", *[f"{corner} rise / fall (us)" for corner in run.corners])
    rows = [(amperes(value), *[f"{found[corner][index][0] * 1e6:.3f} / {found[corner][index][1] * 1e6:.3f}"
                      for corner in run.corners]) for index, value in enumerate(CURRENTS)]
    # Below 1 uA the bench stretches its hold as one over the current. Say how long the output had to settle
    # before the step back at the lowest current, because a short wait would shorten the falling delay.
    left = {corner: (found[corner][0][2] - found[corner][0][0]) * 1e6 for corner in run.corners}
    hold = found[run.corners[0]][0][2] * 1e6
    text = ("Each delay runs from the channel's current step to the OUT3 edge of the same sense, read from the "
            "run's delay.dat. The testbench holds channel 3 at 1.2 times the mean for three time units, 3 us "
            f"at 1 uA and above and stretched as one over the current below ({hold:.0f} us at "
            f"{amperes(CURRENTS[0])}). At {amperes(CURRENTS[0])} the output has risen {min(left.values()):.1f} us "
            f"to {max(left.values()):.1f} us before the step back.")
    early = [corner for corner in run.corners if found[corner][0][1] < found[corner][1][1]]
    if early:
        text += (f" The falling delay at {amperes(CURRENTS[0])} still reads below the one at "
                 f"{amperes(CURRENTS[1])} at {' and '.join(early)}.")
    return {"file": "delay.png", "title": "Decision delay against mean current", "runs": [run], "text": text,
            "table": [header, *rows]}


def wakeup_plot(root, doc):
    run = RUNS["wakeup"]
    folder = run.folder(root, "tt", "1u")
    vdd = run_conditions(folder)[1]
    wakeup = read_wrdata(folder / "wakeup.dat", WAKEUP_NAMES)
    clock = read_wrdata(folder / "clock.dat", CLOCK_NAMES)
    figures = wakeup_figures(wakeup, clock, vdd)
    traces = {**wakeup, **clock}
    time = (traces["time"] - figures["pd_fall"]) * 1e6

    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    keep = time >= -0.5
    for level, (label, name) in enumerate(reversed(WAKEUP_TRACES)):
        axes.plot(time[keep], level * 1.3 + traces[name][keep] / vdd, linewidth=0.8)
    axes.set_yticks([level * 1.3 + 0.5 for level in range(len(WAKEUP_TRACES))])
    axes.set_yticklabels([label for label, _ in reversed(WAKEUP_TRACES)], fontsize=8)
    axes.set_xlim(-0.5, time[-1])
    axes.set_xlabel("time after PD falls (us)")
    axes.set_ylabel(f"each trace 0 to {vdd:g} V")
    finish(figure, axes, "Wake-up, tt, 1.8 V, 27 C, 1 uA mean (wakeup bench, extracted core)", doc / "wakeup.png")

    return {"file": "wakeup.png", "title": "Wake-up", "runs": [run],
            "text": (f"Times are from the fall of PD. The timer gave {figures['clock_edges']} rising clock edges "
                     f"between BIAS_OK and BGOOD."),
            "table": [("Event", "Time after PD falls (us)"),
                      ("BIAS_OK rises", f"{figures['bias_ok'] * 1e6:.3f}"),
                      ("BGOOD rises", f"{figures['bgood'] * 1e6:.3f}"),
                      ("Outputs valid (BGOOD and the last OUT edge)", f"{figures['valid'] * 1e6:.3f}")]}


def current_plot(root, doc):
    supply, powerdown = RUNS["supply"], RUNS["powerdown"]
    points = []
    for corner in TEMPERATURE_CORNERS:
        on, off = supply.folder(root, corner), powerdown.folder(root, corner)
        conditions = run_conditions(on)
        if run_conditions(off) != conditions:
            raise MeasureError(f"the supply and power-down runs at {corner} ran at different conditions")
        points.append((corner, *conditions, printed_figure(read_text(on / "run.log"), "idd_ua"),
                       printed_figure(read_text(off / "run.log"), "ipd_ua")))
    temps = [point[1] for point in points]

    figure, (left, right) = plt.subplots(1, 2, figsize=(6, 3.2), dpi=100)
    left.plot(temps, [point[3] for point in points], "o-", markersize=4)
    left.set_ylabel("supply current (uA)")
    left.set_ylim(0, 1.25 * max(point[3] for point in points))
    leak = [point[4] * 1e3 for point in points]
    right.plot(temps, leak, "s-", color="C1", markersize=4)
    right.set_ylabel("power-down current (nA)")
    right.set_yscale("log")
    ticks = [tick for tick in [0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100, 200, 500, 1000, 2000]
             if min(leak) / 2 <= tick <= max(leak) * 2]
    right.set_yticks(ticks, [f"{tick:g}" for tick in ticks])
    right.minorticks_off()
    for axes, title in [(left, "After BGOOD, 1 uA mean"), (right, "PD high, dark")]:
        axes.set_xlabel("temperature (C)")
        axes.set_xticks(temps)
        axes.set_title(title, fontsize=9)
        axes.grid(alpha=0.3)
    figure.suptitle("Supply current, tt, 1.8 V (supply and powerdown benches, extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(doc / "current.png")
    plt.close(figure)

    return {"file": "current.png", "title": "Supply and power-down current against temperature",
            "runs": [supply, powerdown],
            "text": ("Each current is what VDD supplies plus what the reference source drives into IREF. The "
                     "supply current is averaged from 1 us after BGOOD to the end of the run at 11 us, and the "
                     "power-down current from 10 us to 20 us with PD high and the photodiodes dark."),
            "table": [("Corner", "Temperature (C)", "VDD (V)", "Supply current (uA)", "Power-down current (nA)"),
                      *[(corner, f"{temp:g}", f"{vdd:g}", f"{on:.2f}", f"{off * 1e3:.2f}")
                        for corner, temp, vdd, on, off in points]]}


def table(rows):
    lines = ["| " + " | ".join(rows[0]) + " |", "|" + "---|" * len(rows[0])]
    return lines + ["| " + " | ".join(row) + " |" for row in rows[1:]]


def record(root, plots):
    lines = ["Generated by `python3 -m soalume.plots draw` from the simulations of `make plots`. Do not edit.", "",
             "# Datasheet plots", "",
             "Every plot below is drawn from the output of the `signoff sim` runs listed with it, which "
             "`make plots` runs into build/plots with two simulations at a time. The CPU time of a run is the user "
             "and system time of the command and its simulations.", ""]
    for plot in plots:
        lines += [f"## {plot['title']}", "", f"![{plot['title']}]({plot['file']})", ""]
        rows = [("Bench", "Configuration", "Corners", "Parameters", "Netlist", "CPU time (min)")]
        for run in plot["runs"]:
            parameters = ", ".join(f"{key} = {', '.join(values)}" for key, values in run.at.items()) or run.setting
            rows.append((run.bench, run.config, ", ".join(run.corners), parameters, netlist_of(run, root),
                         f"{cpu_seconds(root, run) / 60:.1f}"))
        lines += table(rows) + ["", plot["text"], ""] + table(plot["table"]) + [""]
    return "\n".join(lines)


def draw(root, doc):
    """Every plot and the record, drawn aside first so that a run that fails to read leaves doc as it was."""
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        plots = [plot(root, scratch) for plot in [trim_plot, delay_plot, wakeup_plot, current_plot]]
        (scratch / "plots.md").write_text(record(root, plots))
        for name in [plot["file"] for plot in plots] + ["plots.md"]:
            shutil.copyfile(scratch / name, doc / name)


# simulating

def simulate(root, run):
    """Run one entry of RUNS into a fresh folder; the CPU time goes to NAME.cpu only once its data is there.

    signoff sim exits non-zero when a row that the bench feeds is missed (decision delay below 1 uA,
    the trim steps), so the status is kept in the log and the data files decide.
    """
    shutil.rmtree(root / run.name, ignore_errors=True)
    (root / f"{run.name}.cpu").unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(root / f"{run.name}.log", "w") as log:
        status = subprocess.run(run.command(root), stdout=log, stderr=subprocess.STDOUT).returncode
        print(f"exit status {status}", file=log)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    missing = [str(folder / name) for folder in run.folders(root) for name in run.data
               if not (folder / name).is_file()]
    if missing:
        raise MeasureError(f"{run.name} left no {', '.join(missing)}; see {root / run.name}.log")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    (root / f"{run.name}.cpu").write_text(f"cpu_s = {cpu:.1f}\nstatus = {status}\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) >= 2 and argv[0] == "run":
            root = Path(argv[1])
            names = argv[2:] or list(RUNS)
            unknown = [name for name in names if name not in RUNS]
            if unknown:
                raise MeasureError(f"no run named {', '.join(unknown)}")
            root.mkdir(parents=True, exist_ok=True)
            for name in names:
                simulate(root, RUNS[name])
        elif len(argv) == 3 and argv[0] == "draw":
            draw(Path(argv[1]), Path(argv[2]))
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (MeasureError, OSError) as error:
        print(f"soalume.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
