"""Trim-code and contrast sweeps of the Verilog-A model, one section a corner.

    python3 -m soalume.sweeps corner CORNER MODEL_LOG DELAY_LOG SECTION.json
    python3 -m soalume.sweeps collect OUTPUT.md SECTION.json ...

MODEL_LOG is the model bench's command log at the corner, which prints the block parameters, and
DELAY_LOG the delay bench's post log at the same corner. A point that fails is written as a failure
and makes the command exit non-zero.
"""

import json
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from .measure import MeasureError, read_wrdata, sweep_trips
from .model import MODEL, OSDI, PARAMETERS, card
from .trim import IMEAN, STEP, Window, follow

CORNERS = ("tt", "ss_cold", "ff_hot")
MODEL_FIGURES = PARAMETERS + ("vdd_v", "temp_c", "agreement_pp", "model_decision_rise_us", "model_decision_fall_us",
                              "model_decision_us")
DELAY_FIGURES = ("decision_rise_us", "decision_fall_us", "decision_us")
CONTRASTS = (0.01, 0.02, 0.05, 0.1, 0.2)
PATTERNS = {"1 of 8": (0,), "4 of 8": (0, 2, 5, 7), "7 of 8": (0, 1, 2, 3, 4, 5, 7)}
NOMINAL_STEP = 0.0105
SETTLE = 5e-6


def figures(log, names):
    """Figures printed as NAME = VALUE, each exactly once."""
    text = Path(log).read_text()
    found = {}
    for name in names:
        matches = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(matches) != 1:
            raise MeasureError(f"{Path(log).name} gives {name} {len(matches)} times, not once")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise MeasureError(f"{Path(log).name}: {name} is not a number") from None
        if not np.isfinite(found[name]):
            raise MeasureError(f"{Path(log).name}: {name} is not finite")
    return found


def levels(lit, contrast):
    """Channel levels, as fractions of the mean: lit channels sit contrast above it and the others share the rest.

    Returns None where the other channels would need a negative current.
    """
    if not lit or len(lit) >= 8 or not contrast > 0:
        raise MeasureError("a pattern needs some lit and some dark channels, and a positive contrast")
    high = 1.0 + contrast
    low = (8.0 - high * len(lit)) / (8 - len(lit))
    if low < 0:
        return None
    return [high if k in lit else low for k in range(8)]


def wrong_bits(path, lit, vdd):
    """Outputs at the end of the run that are wrong or undecided (within 40 % of the supply from its middle)."""
    data = read_wrdata(path, ["time"] + [f"out{k}" for k in range(8)])
    if data["time"][-1] < SETTLE * 0.999:
        raise MeasureError(f"{path} ends at {data['time'][-1]:g} s, before {SETTLE:g} s")
    wrong = 0
    for k in range(8):
        final = data[f"out{k}"][-1]
        decided = abs(final - 0.5 * vdd) > 0.4 * vdd
        wrong += int(not decided or (final > 0.5 * vdd) != (k in lit))
    return wrong


def reason(error, folder=None):
    """A failure as the record gives it, without the scratch folder or a directory of this machine."""
    if isinstance(error, OSError) and error.filename:
        return f"cannot read {Path(error.filename).name}: {error.strerror}"
    text = str(error)
    return text.replace(f"{folder}/", "") if folder else text


def run(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.MULTILINE):
        raise MeasureError(f"ngspice failed on {name}")


def trim_sweep(found, folder, osdi):
    rows = []
    for code in range(16):
        window = Window(code, 1.0 + NOMINAL_STEP * (7 - code), 0.04)
        deck = MODEL.format(card=card(found, code, found["vdd_v"]), osdi=osdi, imean=IMEAN,
                            low=window.centre - window.span, span2=2 * window.span, follow="\n".join(follow(folder)),
                            step_size=STEP, rest=7 * IMEAN, temp=found["temp_c"], data=folder / f"code{code}.dat")
        try:
            run(deck, folder, f"code{code}")
            trips = sweep_trips(folder / f"code{code}.dat", found["vdd_v"], output="out0", awake=None)
            rows.append({"code": code, "rising": trips.rising, "falling": trips.falling})
        except MeasureError as error:
            rows.append({"code": code, "failed": reason(error, folder)})
    return rows


def contrast_deck(found, channels, start, osdi, data):
    vdd = found["vdd_v"]
    return "\n".join([
        f"* Verilog-A model, outputs starting {start}", card(found, 7, vdd), f".temp {found['temp_c']:g}",
        "nmodel in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 0 soalume",
        *[f"ilight{k} in{k} 0 {level * IMEAN:.6g}" for k, level in enumerate(channels)],
        ".ic " + " ".join(f"v(out{k})={0.0 if start == 'low' else vdd:g}" for k in range(8)),
        ".control", f"pre_osdi {osdi}", f"tran 10n {SETTLE:g}",
        f"wrdata {data} " + " ".join(f"v(out{k})" for k in range(8)), ".endc", ".end"])


def contrast_sweep(found, folder, osdi):
    rows = []
    for label, lit in PATTERNS.items():
        for contrast in CONTRASTS:
            row = {"pattern": label, "contrast": contrast}
            channels = levels(lit, contrast)
            if channels is None:
                row["impossible"] = True
                rows.append(row)
                continue
            row["lit"], row["dark"] = channels[lit[0]], min(channels)
            for start in ("low", "high"):
                data = folder / f"contrast_{start}.dat"
                data.unlink(missing_ok=True)
                try:
                    run(contrast_deck(found, channels, start, osdi, data), folder, f"contrast_{start}")
                    row[start] = wrong_bits(data, lit, found["vdd_v"])
                except MeasureError as error:
                    row[start] = f"failed: {reason(error, folder)}"
            rows.append(row)
    return rows


def revision():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def corner(name, model_log, delay_log, output):
    """Run both sweeps at one corner and write its record; returns the number of failed points."""
    record = {"corner": name, "revision": revision()}
    try:
        found = figures(model_log, MODEL_FIGURES)
        record["model"] = found
        osdi = Path(OSDI).resolve()
        if not osdi.is_file():
            raise MeasureError(f"{OSDI} is missing; run make first")
        with tempfile.TemporaryDirectory() as scratch:
            folder = Path(scratch)
            record["codes"] = trim_sweep(found, folder, osdi)
            record["contrasts"] = contrast_sweep(found, folder, osdi)
    except (MeasureError, OSError) as error:
        record["failed"] = reason(error)
    try:
        record["delay"] = figures(delay_log, DELAY_FIGURES)
    except (MeasureError, OSError) as error:
        record["delay_failed"] = reason(error)
    Path(output).write_text(json.dumps(record, indent=1) + "\n")
    return failures(record)


def failures(record):
    count = int("failed" in record) + int("delay_failed" in record)
    count += sum("failed" in row for row in record.get("codes", []))
    count += sum(isinstance(row.get(start), str) for row in record.get("contrasts", []) for start in ("low", "high"))
    return count


def trim_table(rows):
    lines = ["| Code | Rising trip | Falling trip | Centre, % from 1 | Step from the code before, % |",
             "|---|---|---|---|---|"]
    previous = None
    for row in rows:
        if "failed" in row:
            lines.append(f"| {row['code']} | failed: {row['failed']} | | | |")
            previous = None
            continue
        centre = 0.5 * (row["rising"] + row["falling"])
        step = "" if previous is None else f"{(previous - centre) * 100:.3f}"
        lines.append(f"| {row['code']} | {row['rising']:.4f} | {row['falling']:.4f} | {(centre - 1) * 100:+.2f} "
                     f"| {step} |")
        previous = centre
    return lines


def contrast_table(rows):
    lines = ["| Pattern | Contrast | Lit level | Dark level | Wrong bits, outputs starting low "
             "| Wrong bits, outputs starting high |", "|---|---|---|---|---|---|"]
    for row in rows:
        head = f"| {row['pattern']} | {row['contrast'] * 100:g} %"
        if row.get("impossible"):
            lines.append(f"{head} | not possible, the dark channels would need a negative current | | | |")
            continue
        lines.append(f"{head} | {row['lit']:.4f} | {row['dark']:.4f} | {row['low']} | {row['high']} |")
    return lines


def corner_table(records, rows, source):
    """One line a figure, one column a corner; a corner whose run failed reads 'failed'."""
    lines = ["| Figure | " + " | ".join(record["corner"] for record in records) + " |",
             "|---" * (len(records) + 1) + "|"]
    for name, label, digits in rows:
        cells = []
        for record in records:
            value = record.get(source, {}).get(name)
            cells.append("failed" if value is None else f"{value:.{digits}g}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def delay_table(records):
    lines = ["| Corner | Transistors, decision_us | rise | fall | Model, model_decision_us | rise | fall |",
             "|---|---|---|---|---|---|---|"]
    for record in records:
        cells = []
        for source, prefix in (("delay", "decision"), ("model", "model_decision")):
            figures_found = record.get(source)
            for suffix in ("us", "rise_us", "fall_us"):
                value = None if figures_found is None else figures_found.get(f"{prefix}_{suffix}")
                cells.append("failed" if value is None else f"{value:.3f} us")
        lines.append(f"| {record['corner']} | " + " | ".join(cells) + " |")
    return lines


PARAMETER_ROWS = [("gain1", "Copy 1 gain", 5), ("gain2", "Copy 2 gain", 5), ("average", "Averaging ratio at code 7", 5),
                  ("step_pct", "Trim step, %", 4), ("hysteresis_pct", "Hysteresis, % of the threshold", 3),
                  ("offset_pct", "Comparator offset, % of the threshold", 2), ("tau_us", "Mirror time constant, us", 3),
                  ("agreement_pp", "agreement_pp against the transistors", 3)]


def document(records):
    revisions = sorted({record["revision"] for record in records})
    lines = ["<!-- Generated by `make model-sweeps` (python3 -m soalume.sweeps); edit the generator, not this file -->",
             "# Model sweeps", "",
             "These are the Verilog-A model's trim-code and contrast sweeps at every corner. At each corner the model "
             "bench (`signoff sim signoff/soalume.toml model --corner CORNER`) measures the model's parameters on the "
             "front end, the core and one comparator, and the sweeps then run on the model with those parameters at "
             "the corner's supply. The models configuration simulates the drawn core as extracted and the other blocks "
             f"as schematics. Every run below was made on revision {', '.join(revisions)}.", "",
             "## Parameters", "",
             "The last line is the model bench's `model_agreement` figure, the worse of the rising and falling trip "
             "of channel 0 at code 7 against the transistors of the whole analog section.", ""]
    lines += corner_table(records, PARAMETER_ROWS, "model")
    lines += ["", "## Decision delay", "",
              "Both figures come from the delay bench's stimulus, channel 3 stepping from 0.8 to 1.2 times a 1 uA "
              "mean and back, measured the same way (the larger of the rising and falling delay). The transistors' "
              "figure is the delay bench (`signoff sim signoff/soalume.toml delay --corner CORNER`), with the "
              "extracted core and the sequencer's output gates. The model's is printed by the model bench. The "
              "model's only lag is the photocurrent mirror's, so the comparator's own settling is not in its figure.",
              ""]
    lines += delay_table(records)
    for record in records:
        model = record.get("model", {})
        supply = f" ({model['vdd_v']:g} V, {model['temp_c']:g} C)" if "vdd_v" in model else ""
        lines += ["", f"## {record['corner']}{supply}", ""]
        if "failed" in record:
            lines += [f"The sweeps did not run at this corner: {record['failed']}."]
            continue
        lines += ["### Trim codes", "",
                  "Channel 0 sweeps up and back down in DC against seven channels at the mean, as in the model bench.",
                  ""]
        lines += trim_table(record["codes"])
        lines += ["", "### Contrast at code 7", "",
                  f"Lit channels sit the given fraction above the mean and the others share the rest. Wrong bits "
                  f"are counted after {SETTLE * 1e6:g} us, from outputs that start low and from outputs that start "
                  f"high, and an output that has not settled within 10 % of a rail counts as wrong. A channel whose "
                  f"level lies between the falling and the rising trip keeps the bit that it started with, so a small "
                  f"contrast can read right from one start and wrong from the other.", ""]
        lines += contrast_table(record["contrasts"])
    return "\n".join(lines) + "\n"


def collect(output, sections):
    records = [json.loads(Path(section).read_text()) for section in sections]
    names = [record["corner"] for record in records]
    if sorted(names) != sorted(CORNERS):
        raise MeasureError(f"the sections cover {', '.join(names)}, not {', '.join(CORNERS)}")
    records.sort(key=lambda record: CORNERS.index(record["corner"]))
    Path(output).write_text(document(records))
    return sum(failures(record) for record in records)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 5 and argv[0] == "corner":
            if argv[1] not in CORNERS:
                raise MeasureError(f"{argv[1]} is not one of {', '.join(CORNERS)}")
            failed = corner(*argv[1:])
            print(f"wrote {argv[4]}")
        elif len(argv) >= 3 and argv[0] == "collect":
            failed = collect(argv[1], argv[2:])
            print(f"wrote {argv[1]}")
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (MeasureError, OSError, ValueError) as error:
        print(f"soalume.sweeps: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"soalume.sweeps: {failed} points failed; they are written in the record", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
