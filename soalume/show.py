"""Print the codes of a function run with the bits that the macro gave."""

import sys

import numpy as np

from .bench import _traces
from .measure import MeasureError, crossings, stable_intervals, value_at


def table(path, vdd):
    data, currents, outputs = _traces(path)
    time = data["time"]
    rises = crossings(time, data["bgood"], 0.5 * vdd, 1)
    ready = rises[0] if rises.size else np.inf
    rows = []
    for start, end in stable_intervals(time, currents):
        if end <= ready:
            continue
        index = np.searchsorted(time, 0.5 * (start + end))
        levels = currents[:, index]
        expected = "".join("1" if level > levels.mean() else "0" for level in levels)
        read = "".join("1" if value_at(time, outputs[k], end) > 0.5 * vdd else "0" for k in range(8))
        rows.append((end * 1e6, levels.mean() * 1e6, expected, read))
    return ready, rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m soalume.show FUNCTION.dat [VDD]", file=sys.stderr)
        return 2
    try:
        ready, rows = table(argv[0], float(argv[1]) if len(argv) == 2 else 1.8)
    except (MeasureError, ValueError) as error:
        print(f"soalume.show: {error}", file=sys.stderr)
        return 1
    print(f"BGOOD rose at {ready * 1e6:.2f} us")
    print("  at (us)  mean (uA)  expected  OUT[0..7]")
    for end, mean, expected, read in rows:
        flag = "" if expected == read else "  <- wrong"
        print(f"  {end:7.2f}  {mean:9.3f}  {expected}  {read}{flag}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
