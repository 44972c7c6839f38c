import numpy as np
import pytest

from soalume import bench

VDD = 1.8
TIME = np.linspace(0.0, 10e-6, 10001)


def level(times, values):
    """A piecewise-constant signal with 2 ns edges, starting at values[0] and stepping at each time."""
    signal = np.full(TIME.size, values[0], dtype=float)
    for at, value in zip(times, values[1:]):
        signal = np.where(TIME >= at + 2e-9, value, np.where(TIME > at, signal + (value - signal) * (TIME - at) / 2e-9, signal))
    return signal


def clock(start, stop, period=0.5e-6, fall_after_stop=20e-9):
    """A clock rising at start + k * period; the high phase that holds stop ends fall_after_stop after it."""
    high = (TIME >= start) & ((TIME - start) % period < period / 2)
    held = (stop - start) % period < period / 2
    return np.where(high & ((TIME < stop) | (held & (TIME < stop + fall_after_stop))), VDD, 0.0)


def write_run(path, pd_rise=2.9e-6, fall_after_stop=20e-9, bgood_high=False, spike_at=None):
    pd = level([1e-6, pd_rise], [VDD, 0.0, VDD])
    bias_ok = level([1.6e-6, pd_rise + 10e-9], [0.0, VDD, 0.0])
    clk = clock(1.8e-6, pd_rise, fall_after_stop=fall_after_stop)
    bgood = np.full(TIME.size, VDD if bgood_high else 0.0)
    supply = np.where(TIME < pd_rise + 0.2e-6, -20e-6, -0.05e-6)
    if spike_at is not None:
        supply = np.where(np.abs(TIME - spike_at) < 20e-9, -400e-6, supply)
    iref = np.where(TIME < pd_rise, 1e-6, 0.0)
    columns = []
    for vector in (pd, clk, bias_ok, bgood, supply, iref):
        columns += [TIME, vector]
    np.savetxt(path / "abort.dat", np.array(columns).T)
    (path / "run.log").write_text("Doing analysis at TEMP = 27\n")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def test_abort_reads_park_time_and_supply(run_folder):
    write_run(run_folder)
    figures = bench.abort()
    assert figures["clocks_before_pd"] == 3
    assert figures["park_ns"] == pytest.approx(20.0, abs=2.0)
    assert figures["idd_after_ua"] == pytest.approx(0.05, abs=1e-3)
    assert figures["late_clock_edges"] == 0


def test_abort_sees_a_late_spike(run_folder):
    write_run(run_folder, spike_at=5e-6)
    assert bench.abort()["idd_after_ua"] == pytest.approx(400.0, rel=1e-3)


def test_abort_fails_when_pd_rises_in_a_low_phase(run_folder):
    write_run(run_folder, pd_rise=3.1e-6)
    assert bench.main(["abort"]) == 1


def test_abort_fails_when_bgood_rises(run_folder):
    write_run(run_folder, bgood_high=True)
    assert bench.main(["abort"]) == 1
