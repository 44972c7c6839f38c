"""Brown-out trips against the lowest supply at which the bits and the bias rails still hold.

Read from the brownout.dat that the brown-out testbench writes, a slow ramp of the supply from the corner's
supply down and back, by `python3 -m soalume.bench brownout`.
"""

import numpy as np

from .measure import MeasureError, crossings

NAMES = ["time", "vdd", "wrong", "brownout", "okp", "okpc", "vbnc"]
RAILS = ["okp", "okpc"]

# VBNC biases cascode gates, so its level is judged as a voltage, and the other rails by their own detectors
VBNC_DROP = 0.05


def _first_drop(vdd, flag):
    """Supply at the first point of a falling sweep where flag passes 0.5 upwards, or None."""
    if flag[0] > 0.5:
        raise MeasureError("the flag is already set at the top of the sweep")
    drops = crossings(-vdd, flag, 0.5, 1)
    return float(-drops[0]) if drops.size else None


def figures(data):
    vdd = data["vdd"]
    bottom = int(np.argmin(vdd))
    if bottom in (0, vdd.size - 1):
        raise MeasureError("the supply does not fall and rise back")
    down = slice(0, bottom + 1)
    up = slice(bottom, vdd.size)
    low = float(vdd[bottom])

    # the detector's flag is high on a brown-out
    brownout = data["brownout"] - 0.5 * vdd
    if brownout[0] >= 0 or brownout[-1] >= 0:
        raise MeasureError("the brown-out flag is set at the corner's supply")
    if brownout[bottom] <= 0:
        raise MeasureError("the brown-out flag is clear at the bottom of the ramp")
    falls = crossings(-vdd[down], brownout[down], 0.0, 1)
    rises = crossings(vdd[up], brownout[up], 0.0, -1)
    if falls.size != 1 or rises.size != 1:
        raise MeasureError(f"the brown-out flag sets {falls.size} and clears {rises.size} times, not once each")
    falling, rising = float(-falls[0]), float(rises[0])

    fall = {name: values[down] for name, values in data.items()}
    if fall["wrong"][0] > 0.5:
        raise MeasureError("a bit is wrong at the corner's supply")
    lowest = _first_drop(fall["vdd"], fall["wrong"])
    lowest = low if lowest is None else lowest

    lost = []
    for rail in RAILS:
        drop = _first_drop(fall["vdd"], (fall[rail] < 0.5 * fall["vdd"]).astype(float))
        lost.append(low if drop is None else drop)
    drop = _first_drop(fall["vdd"], (fall["vbnc"] < fall["vbnc"][0] - VBNC_DROP).astype(float))
    lost.append(low if drop is None else drop)
    rails = max(lost)

    return {"rising_v": rising, "falling_v": falling, "hysteresis_mv": (rising - falling) * 1e3,
            "lowest_good_v": lowest, "rails_lost_v": rails,
            "bits_margin_mv": (falling - lowest) * 1e3, "rails_margin_mv": (falling - rails) * 1e3}

