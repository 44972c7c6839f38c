from pathlib import Path

import numpy as np
import pytest

from soalume import bench
from soalume.measure import (MeasureError, bit_errors, crossings, decision_delays, read_wrdata,
                             stable_intervals, trip_ratio, worst)

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def ramp_edge(time, at, width=10e-9, low=0.0, high=VDD):
    return low + (high - low) * np.clip((time - at) / width, 0.0, 1.0)


def test_crossings_of_a_ramp():
    time = np.linspace(0, 1, 11)
    signal = 2.0 * time
    assert crossings(time, signal, 1.0, 1) == pytest.approx([0.5])
    assert crossings(time, signal, 1.0, -1).size == 0


def test_trip_ratio_reads_each_edge_at_its_own_ratio():
    up = np.linspace(0.9, 1.1, 201)
    ratio = np.concatenate([up, up[::-1]])
    output = np.concatenate([np.where(up > 1.004, VDD, 0.0), np.where(up[::-1] > 0.998, VDD, 0.0)])
    trips = trip_ratio(np.arange(ratio.size), ratio, output, VDD / 2)
    assert trips.rising == pytest.approx(1.004, abs=1.5e-3)
    assert trips.falling == pytest.approx(0.998, abs=1.5e-3)
    assert trips.rising > trips.falling
    assert trips.centre == pytest.approx(1.001, abs=1.5e-3)


def test_trip_ratio_fails_without_both_edges():
    ratio = np.linspace(0.9, 1.1, 50)
    with pytest.raises(MeasureError):
        trip_ratio(np.arange(50), ratio, np.where(ratio > 1.0, VDD, 0.0), VDD / 2)


@pytest.mark.parametrize("values", [[0.3, -0.7], [-0.7, 0.3]])
def test_worst_takes_the_largest_magnitude_in_either_order(values):
    assert worst(values) == -0.7


def test_worst_refuses_nan_and_empty():
    with pytest.raises(MeasureError):
        worst([0.1, float("nan")])
    with pytest.raises(MeasureError):
        worst([])


def test_decision_delays_keep_edges_apart():
    time = np.linspace(0, 10e-6, 10001)
    stimulus = ramp_edge(time, 1e-6, low=0.8e-6, high=1.2e-6) - ramp_edge(time, 5e-6, high=0.4e-6)
    output = ramp_edge(time, 1.45e-6) - ramp_edge(time, 5.3e-6)
    rising, falling = decision_delays(time, stimulus, 1.0e-6, output, VDD / 2)
    assert rising == pytest.approx([0.45e-6], abs=2e-8)
    assert falling == pytest.approx([0.3e-6], abs=2e-8)


def test_decision_delays_fail_when_the_output_never_answers():
    time = np.linspace(0, 10e-6, 1001)
    stimulus = ramp_edge(time, 1e-6)
    with pytest.raises(MeasureError):
        decision_delays(time, stimulus, VDD / 2, np.zeros_like(time), VDD / 2)


def test_read_wrdata_good_file():
    data = read_wrdata(CASES / "wrdata_good.dat", ["time", "a", "b"])
    assert data["a"] == pytest.approx([1e-6, 1e-6, 1.5e-6])
    assert data["b"] == pytest.approx([0.0, 1.8, 1.8])


@pytest.mark.parametrize("name", ["wrdata_garbled.dat", "wrdata_short_row.dat", "missing.dat"])
def test_read_wrdata_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, ["time", "a", "b"])


def test_read_wrdata_refuses_a_wrong_column_count():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_good.dat", ["time", "a", "b", "c"])


def pattern_run(wrong_bit=None, glitch=False, early_edge=False):
    time = np.linspace(0, 20e-6, 20001)
    codes = [(0.0, [1.0] * 8), (6e-6, [1.2, 0.8] * 4), (12e-6, [0.8] * 7 + [2.4])]
    currents = np.zeros((8, time.size))
    outputs = np.zeros((8, time.size))
    for start, levels in codes:
        for channel, level in enumerate(levels):
            currents[channel] = np.where(time >= start, level * 1e-6, currents[channel])
    bgood = ramp_edge(time, 4e-6)
    for start, levels in codes[1:]:
        expected = np.array(levels) > np.mean(levels)
        for channel in range(8):
            target = VDD if expected[channel] else 0.0
            outputs[channel] = np.where(time >= start + 0.5e-6, target, outputs[channel])
    if wrong_bit is not None:
        outputs[wrong_bit] = np.where(time > 14e-6, VDD - outputs[wrong_bit], outputs[wrong_bit])
    if glitch:
        outputs[1] = np.where((time > 9e-6) & (time < 9.2e-6), VDD, outputs[1])
    if early_edge:
        outputs[5] = np.where((time > 2e-6) & (time < 2.5e-6), VDD, outputs[5])
    return time, currents, outputs, bgood


def test_bit_errors_clean_run():
    errors, checks = bit_errors(*pattern_run(), VDD, settle=1e-6)
    assert errors == 0
    assert checks == 24


def test_bit_errors_counts_a_wrong_bit():
    errors, _ = bit_errors(*pattern_run(wrong_bit=7), VDD, settle=1e-6)
    assert errors >= 1


def test_bit_errors_counts_a_glitch_as_two_edges():
    errors, _ = bit_errors(*pattern_run(glitch=True), VDD, settle=1e-6)
    assert errors == 2


def test_bit_errors_counts_edges_before_bgood():
    errors, _ = bit_errors(*pattern_run(early_edge=True), VDD, settle=1e-6)
    assert errors == 2


def test_bit_errors_without_bgood_fails_every_bit():
    time, currents, outputs, _ = pattern_run()
    errors, _ = bit_errors(time, currents, outputs, np.zeros_like(time), VDD, settle=1e-6)
    assert errors == 8


def test_stable_intervals_split_at_steps():
    time = np.linspace(0, 10, 101)
    currents = np.vstack([np.where(time < 5, 1.0, 2.0)])
    intervals = stable_intervals(time, currents)
    assert len(intervals) == 2
    assert intervals[0][1] == pytest.approx(4.9)


def test_bench_delay_picks_the_slower_edge(tmp_path, monkeypatch):
    time = np.linspace(0, 10e-6, 2001)
    stimulus = ramp_edge(time, 1e-6, low=0.8e-6, high=1.2e-6) - ramp_edge(time, 5e-6, high=0.4e-6)
    output = ramp_edge(time, 1.3e-6) - ramp_edge(time, 5.7e-6)
    table = np.column_stack([time, stimulus, time, output])
    np.savetxt(tmp_path / "delay.dat", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    figures = bench.delay()
    assert figures["decision_rise_us"] == pytest.approx(0.3, abs=0.01)
    assert figures["decision_fall_us"] == pytest.approx(0.7, abs=0.01)
    assert figures["decision_us"] == pytest.approx(0.7, abs=0.01)


def test_bench_fails_on_a_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "delay.dat").write_text("0 1e-6 0 0\n1e-6 x 1e-6 1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main(["delay"]) == 1


def test_bench_trip_reports_centre_and_width(tmp_path, monkeypatch):
    time = np.linspace(0, 220e-6, 2201)
    ratio = np.interp(time, [0, 20e-6, 120e-6, 220e-6], [0.95, 0.95, 1.05, 0.95])
    rising = time < 120e-6
    output = np.where(rising, ratio > 1.006, ratio > 1.0) * VDD
    output[time < 5e-6] = VDD
    np.savetxt(tmp_path / "trip.dat", np.column_stack([time, ratio, time, output]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    figures = bench.trip()
    assert figures["trip_up"] == pytest.approx(1.006, abs=2e-4)
    assert figures["trip_down"] == pytest.approx(1.0, abs=2e-4)
    assert figures["trip_pct"] == pytest.approx(0.3, abs=0.02)
    assert figures["hysteresis_pct"] == pytest.approx(0.6, abs=0.04)


def clock_run(tmp_path, monkeypatch, ready_edge):
    time = np.linspace(0, 6e-6, 60001)
    phase = (time - 1e-6) % 80e-9
    clk = np.where((time >= 1e-6) & (phase < 40e-9), VDD, 0.0)
    ready_at = 1e-6 + (ready_edge - 1) * 80e-9 + 5e-9
    bgood = ramp_edge(time, ready_at, width=0.5e-9) if ready_edge else np.zeros_like(time)
    bias_ok = ramp_edge(time, 0.7e-6, width=2e-9)
    np.savetxt(tmp_path / "clock.dat", np.column_stack([time, clk, time, bgood, time, bias_ok]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def test_bench_clock_counts_edges_to_bgood(tmp_path, monkeypatch):
    clock_run(tmp_path, monkeypatch, 34)
    figures = bench.clock()
    assert figures["clock_edges"] == 34
    assert figures["ready_us"] == pytest.approx(0.3 + 33 * 0.08 + 0.005, abs=2e-3)
    assert figures["late_edges"] == 0


def test_bench_clock_sees_a_short_count(tmp_path, monkeypatch):
    clock_run(tmp_path, monkeypatch, 21)
    assert bench.clock()["clock_edges"] == 21


def test_bench_clock_fails_without_bgood(tmp_path, monkeypatch):
    clock_run(tmp_path, monkeypatch, 0)
    assert bench.main(["clock"]) == 1
