import numpy as np
import pytest

from soalume.brownout import figures
from soalume.measure import MeasureError

TOP, BOTTOM = 1.62, 0.8


def ramp(rising=1.45, falling=1.40, wrong_below=None, chatter=False, points=2001):
    """A supply from TOP down to BOTTOM and back, with the flag and traces that the testbench writes."""
    time = np.linspace(0.0, 60e-6, points)
    vdd = BOTTOM + (TOP - BOTTOM) * np.abs(1 - time / 30e-6)
    falling_half = time <= 30e-6
    flagged = np.where(falling_half, vdd < falling, vdd < rising)
    if chatter:
        flagged[np.argmin(np.abs(vdd - 1.0))] = False
    wrong = np.zeros(points) if wrong_below is None else (falling_half & (vdd < wrong_below)).astype(float)
    return {"time": time, "vdd": vdd, "wrong": wrong, "brownout": np.where(flagged, vdd, 0.0),
            "okp": vdd.copy(), "okpc": vdd.copy(), "vbnc": np.where(vdd > 1.2, 1.3, 1.3 - (1.2 - vdd))}


def test_trips_and_margins():
    values = figures(ramp())
    assert values["rising_v"] == pytest.approx(1.45, abs=2e-3)
    assert values["falling_v"] == pytest.approx(1.40, abs=2e-3)
    assert values["hysteresis_mv"] == pytest.approx(50, abs=3)
    assert values["lowest_good_v"] == pytest.approx(BOTTOM)
    assert values["rails_lost_v"] == pytest.approx(1.15, abs=2e-3)


def test_lowest_good_supply_is_where_a_bit_first_goes_wrong():
    values = figures(ramp(wrong_below=1.1))
    assert values["lowest_good_v"] == pytest.approx(1.1, abs=2e-3)
    assert values["bits_margin_mv"] == pytest.approx(300, abs=3)


def test_a_flag_that_chatters_fails():
    with pytest.raises(MeasureError):
        figures(ramp(chatter=True))


def test_a_flag_set_at_the_top_fails():
    with pytest.raises(MeasureError):
        figures(ramp(rising=1.7, falling=1.65))


def test_a_bit_wrong_at_the_top_fails():
    with pytest.raises(MeasureError):
        figures(ramp(wrong_below=1.7))
