"""Datasheet plots from a finished signoff run.

    python3 -m soalume.plots RUN_FOLDER OUTPUT_FOLDER

RUN_FOLDER is the spec folder of a run (build/signoff/soalume/spec); the plots are the trim curve at tt and the
decision delay waveform at tt, both from the transistor-level schematic.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .measure import MeasureError, read_wrdata  # noqa: E402


def save(figure, axes, title, path):
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def trim_plot(run, output):
    log = (run / "trim" / "tt" / "command.log").read_text()
    rows = re.findall(r"^# code\s+(\d+): rising ([\d.]+), falling ([\d.]+)$", log, re.MULTILINE)
    if len(rows) != 16:
        raise MeasureError("the trim log does not list 16 codes")
    code, rising, falling = (np.array([float(row[k]) for row in rows]) for k in range(3))
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(code, (rising - 1) * 100, "o-", label="rising edge")
    axes.plot(code, (falling - 1) * 100, "s-", label="falling edge")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("TRIM[3:0]")
    axes.set_ylabel("trip ratio error (%)")
    save(figure, axes, "Trim at tt, 27 C, 1.8 V, 1 uA mean (schematic)", output / "trim.png")


def delay_plot(run, output):
    data = read_wrdata(run / "delay" / "tt" / "delay.dat", ["time", "i3", "out3"])
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    keep = data["time"] > 6e-6
    time = data["time"][keep] * 1e6
    axes.plot(time, data["i3"][keep] * 1e6, label="channel 3 current (uA)")
    axes.plot(time, data["out3"][keep], label="OUT3 (V)")
    axes.set_xlabel("time (us)")
    save(figure, axes, "Decision at tt, channel 3 from 0.8 to 1.2 of 1 uA (schematic)", output / "delay.png")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    run, output = Path(argv[0]), Path(argv[1])
    try:
        trim_plot(run, output)
        delay_plot(run, output)
    except (MeasureError, OSError) as error:
        print(f"soalume.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
