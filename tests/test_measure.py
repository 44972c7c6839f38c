from pathlib import Path

import numpy as np
import pytest

from soalume import bench
from soalume.measure import (MeasureError, bit_errors, crossings, decision_delays, read_wrdata,
                             stable_intervals, sweep_trips, trip_ratio, wake_time, worst)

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


def up_and_down(rise_at, fall_at, points=201):
    """A ratio from 0.9 to 1.1 and back, with an output that follows a rising and a falling trip."""
    up = np.linspace(0.9, 1.1, points)
    ratio = np.concatenate([up, up[::-1]])
    output = np.concatenate([np.where(up > rise_at, VDD, 0.0), np.where(up[::-1] > fall_at, VDD, 0.0)])
    return np.arange(ratio.size, dtype=float), ratio, output


def test_trip_ratio_fails_on_chatter_after_the_rising_trip():
    sweep, ratio, output = up_and_down(1.004, 0.998)
    first = int(np.argmax(output > 0))
    output[first + 1] = 0.0
    with pytest.raises(MeasureError):
        trip_ratio(sweep, ratio, output, VDD / 2)


def test_trip_ratio_fails_on_an_output_that_starts_high():
    sweep, ratio, output = up_and_down(1.004, 0.998)
    output[:5] = VDD
    with pytest.raises(MeasureError):
        trip_ratio(sweep, ratio, output, VDD / 2)


@pytest.mark.parametrize("rise_at, fall_at", [(1.004, 0.998), (0.998, 1.004)])
def test_trip_ratio_keeps_each_edge_on_its_own_side_of_the_maximum(rise_at, fall_at):
    trips = trip_ratio(*up_and_down(rise_at, fall_at), VDD / 2)
    assert trips.rising == pytest.approx(rise_at, abs=1.5e-3)
    assert trips.falling == pytest.approx(fall_at, abs=1.5e-3)


def test_trip_ratio_fails_when_the_output_rises_after_the_maximum():
    sweep, ratio, output = up_and_down(1.004, 0.998)
    peak = int(np.argmax(ratio))
    output = np.where((sweep > peak + 10) & (sweep < peak + 60), VDD, 0.0)
    with pytest.raises(MeasureError):
        trip_ratio(sweep, ratio, output, VDD / 2)


def test_trip_ratio_fails_when_the_output_falls_before_the_maximum():
    sweep, ratio, output = up_and_down(1.004, 0.998)
    peak = int(np.argmax(ratio))
    output = np.where((sweep > peak - 60) & (sweep < peak - 10), VDD, 0.0)
    with pytest.raises(MeasureError):
        trip_ratio(sweep, ratio, output, VDD / 2)


def test_trip_ratio_fails_on_a_sweep_that_only_rises():
    ratio = np.linspace(0.9, 1.1, 50)
    output = np.where(ratio > 1.0, VDD, 0.0)
    output[-1] = 0.0
    with pytest.raises(MeasureError):
        trip_ratio(np.arange(50), ratio, output, VDD / 2)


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
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main(["delay"]) == 1


def write_sweep(path, ratio, output, awake, sweep=None):
    sweep = np.linspace(0, 2, ratio.size) if sweep is None else sweep
    np.savetxt(path, np.column_stack([sweep, ratio, sweep, output, sweep, awake]))


def dc_sweep(rise_at, fall_at, points=2001):
    """A DC sweep from 0.95 to 1.05 and back, as the mismatch and trim testbenches write it."""
    sweep = np.linspace(0, 2, points)
    ratio = 1.0 + 0.05 * (1 - 2 * np.abs(1 - sweep))
    output = np.where(sweep <= 1, ratio > rise_at, ratio > fall_at) * VDD
    return ratio, output


def trip_run(tmp_path, monkeypatch, rise_at=1.006, fall_at=1.0, log="Doing analysis at TEMP = 27\n"):
    ratio, output = dc_sweep(rise_at, fall_at)
    write_sweep(tmp_path / "trip.dat", ratio, output, np.full(ratio.size, VDD))
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def test_bench_trip_reports_centre_and_width(tmp_path, monkeypatch):
    trip_run(tmp_path, monkeypatch)
    figures = bench.trip()
    assert figures["trip_up"] == pytest.approx(1.006, abs=1e-4)
    assert figures["trip_down"] == pytest.approx(1.0, abs=1e-4)
    assert figures["trip_pct"] == pytest.approx(0.3, abs=0.01)
    assert figures["hysteresis_pct"] == pytest.approx(0.6, abs=0.02)


def test_bench_trip_below_the_mean(tmp_path, monkeypatch):
    trip_run(tmp_path, monkeypatch, rise_at=0.994, fall_at=0.986)
    figures = bench.trip()
    assert figures["trip_pct"] == pytest.approx(-1.0, abs=0.01)
    assert figures["hysteresis_pct"] == pytest.approx(0.8, abs=0.02)


def test_bench_trip_fails_without_hysteresis(tmp_path, monkeypatch):
    trip_run(tmp_path, monkeypatch, rise_at=0.998, fall_at=1.004)
    assert bench.main(["trip"]) == 1


def test_bench_trip_fails_after_a_transient_operating_point(tmp_path, monkeypatch):
    trip_run(tmp_path, monkeypatch, log="Transient op started\nTransient op finished successfully\n")
    assert bench.main(["trip"]) == 1


def test_bench_trip_fails_without_its_log(tmp_path, monkeypatch):
    trip_run(tmp_path, monkeypatch, log=None)
    assert bench.main(["trip"]) == 1


def test_bench_log_passes_a_solved_operating_point(tmp_path, monkeypatch, capsys):
    trip_run(tmp_path, monkeypatch)
    assert bench.main(["log"]) == 0
    assert capsys.readouterr().out == ""


def test_bench_log_fails_after_a_transient_operating_point(tmp_path, monkeypatch):
    trip_run(tmp_path, monkeypatch, log="Transient op started\nTransient op finished successfully\n")
    assert bench.main(["log"]) == 1


def test_bench_trip_fails_while_asleep(tmp_path, monkeypatch):
    ratio, output = dc_sweep(1.006, 1.0)
    awake = np.full(ratio.size, VDD)
    awake[700] = 0.1
    trip_run(tmp_path, monkeypatch)
    write_sweep(tmp_path / "trip.dat", ratio, output, awake)
    assert bench.main(["trip"]) == 1


def test_sweep_trips_refuses_a_garbled_file(tmp_path):
    (tmp_path / "trip.dat").write_text("0 0.95 0 0 0 1.8\n1e-3 0.95 1e-3 nan? 1e-3 1.8\n")
    with pytest.raises(MeasureError):
        sweep_trips(tmp_path / "trip.dat", VDD)


def clock_run(tmp_path, monkeypatch, ready_edge):
    time = np.linspace(0, 6e-6, 60001)
    phase = (time - 1e-6) % 80e-9
    clk = np.where((time >= 1e-6) & (phase < 40e-9), VDD, 0.0)
    ready_at = 1e-6 + (ready_edge - 1) * 80e-9 + 5e-9
    bgood = ramp_edge(time, ready_at, width=0.5e-9) if ready_edge else np.zeros_like(time)
    bias_ok = ramp_edge(time, 0.7e-6, width=2e-9)
    np.savetxt(tmp_path / "clock.dat", np.column_stack([time, clk, time, bgood, time, bias_ok]))
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\n")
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


def wake_run(late=None, ready=3e-6, early=None, chatter=None):
    """PD falls at 1 us and BGOOD rises at 3 us with the light constant; OUT2 sits 5 % above the mean."""
    time = np.linspace(0, 10e-6, 10001)
    levels = np.array([1.2, 0.8, 1.05, 0.95, 1.2, 0.8, 1.05, 0.95])
    currents = np.outer(levels * 1e-6, np.ones_like(time))
    pd = VDD - ramp_edge(time, 1e-6, width=2e-9)
    bgood = ramp_edge(time, ready, width=2e-9)
    outputs = np.array([ramp_edge(time, ready + 1e-9, width=2e-9) if level > 1 else np.zeros_like(time)
                        for level in levels])
    if late is not None:
        outputs[2] = ramp_edge(time, late, width=2e-9)
    if early is not None:
        outputs[0] = np.maximum(outputs[0], ramp_edge(time, early, width=2e-9))
    if chatter is not None:
        outputs[4] = np.where((time > chatter) & (time < chatter + 0.1e-6), 0.0, outputs[4])
    return time, currents, outputs, bgood, pd


def test_wakeup_with_every_output_at_bgood():
    time, currents, outputs, bgood, pd = wake_run()
    assert bit_errors(time, currents, outputs, bgood, VDD, settle=0.0) == (0, 8)
    assert wake_time(time, outputs, bgood, pd, VDD) == pytest.approx(2.0e-6, abs=2e-9)


def test_wakeup_late_edge_after_bgood_is_false_and_ends_the_wakeup():
    time, currents, outputs, bgood, pd = wake_run(late=7.5e-6)
    errors, _ = bit_errors(time, currents, outputs, bgood, VDD, settle=0.0)
    assert errors == 1
    assert wake_time(time, outputs, bgood, pd, VDD) == pytest.approx(6.5e-6, abs=2e-9)


def test_wakeup_edge_before_bgood_is_false():
    time, currents, outputs, bgood, pd = wake_run(late=2.5e-6)
    errors, _ = bit_errors(time, currents, outputs, bgood, VDD, settle=0.0)
    assert errors == 1
    assert wake_time(time, outputs, bgood, pd, VDD) == pytest.approx(2.0e-6, abs=2e-9)


def test_wakeup_output_high_before_bgood_counts_its_edge():
    time, currents, outputs, bgood, pd = wake_run(early=1.5e-6)
    errors, _ = bit_errors(time, currents, outputs, bgood, VDD, settle=0.0)
    assert errors == 1


def test_wakeup_chatter_after_bgood_counts_both_edges():
    time, currents, outputs, bgood, pd = wake_run(chatter=6e-6)
    errors, _ = bit_errors(time, currents, outputs, bgood, VDD, settle=0.0)
    assert errors == 2
    assert wake_time(time, outputs, bgood, pd, VDD) == pytest.approx(5.1e-6, abs=2e-9)


def test_wakeup_without_bgood():
    time, currents, outputs, _, pd = wake_run()
    assert wake_time(time, outputs, np.zeros_like(time), pd, VDD) is None


def test_wakeup_needs_one_pd_fall():
    time, currents, outputs, bgood, _ = wake_run()
    with pytest.raises(MeasureError):
        wake_time(time, outputs, bgood, np.full_like(time, VDD), VDD)


def test_wakeup_refuses_garbled_traces():
    time, currents, outputs, bgood, pd = wake_run()
    pd[50] = float("nan")
    with pytest.raises(MeasureError):
        wake_time(time, outputs, bgood, pd, VDD)
    with pytest.raises(MeasureError):
        bit_errors(time, currents[:7], outputs, bgood, VDD, settle=0.0)


def test_function_late_edge_in_the_first_code_after_bgood():
    time, currents, outputs, bgood = pattern_run()
    outputs[3] = np.where(time > 5e-6, VDD, outputs[3])
    outputs[3] = np.where(time > 6.5e-6, 0.0, outputs[3])
    errors, _ = bit_errors(time, currents, outputs, bgood, VDD, settle=1e-6)
    # both edges are false, and the bit reads high at the end of the wake-up code
    assert errors == 3


def write_wakeup(tmp_path, time, currents, outputs, bgood, pd):
    columns = [*currents, *outputs, bgood, pd]
    np.savetxt(tmp_path / "wakeup.dat", np.column_stack([array for column in columns for array in (time, column)]))
    phase = (time - 2e-6) % 80e-9
    clk = np.where((time >= 2e-6) & (time < 3e-6) & (phase < 40e-9), VDD, 0.0)
    bias_ok = ramp_edge(time, 1.5e-6, width=2e-9)
    np.savetxt(tmp_path / "clock.dat", np.column_stack([time, clk, time, bgood, time, bias_ok]))
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\n")


def test_bench_wakeup_reports_the_late_edge(tmp_path, monkeypatch):
    write_wakeup(tmp_path, *wake_run(late=7.5e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    figures = bench.wakeup(settle=0.0)
    assert figures["false_edges"] == 1
    assert figures["wake_us"] == pytest.approx(6.5, abs=2e-3)


def test_bench_wakeup_clean(tmp_path, monkeypatch):
    write_wakeup(tmp_path, *wake_run())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    figures = bench.wakeup(settle=0.0)
    assert figures["false_edges"] == 0
    assert figures["wake_us"] == pytest.approx(2.0, abs=2e-3)


def test_trip_ratio_fails_on_chatter_after_the_falling_trip():
    sweep, ratio, output = up_and_down(1.004, 0.998)
    last = int(np.nonzero(output > 0)[0][-1])
    output[last + 2] = VDD
    with pytest.raises(MeasureError):
        trip_ratio(sweep, ratio, output, VDD / 2)


def loop_run(tmp_path, monkeypatch, gain_db, phase_deg):
    frequency = np.logspace(0, 10, gain_db.size)
    np.savetxt(tmp_path / "loop.dat", np.column_stack([frequency, gain_db, frequency, phase_deg]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_stability_margin_at_the_crossing(tmp_path, monkeypatch):
    gain = np.linspace(20, -40, 601)
    phase = np.linspace(0, -150, 601)
    loop_run(tmp_path, monkeypatch, gain, phase)
    figures = bench.stability()
    assert figures["phase_margin_deg"] == pytest.approx(180 - 50, abs=0.5)
    assert figures["unity_crossings"] == 1


def test_stability_past_minus_180_is_negative(tmp_path, monkeypatch):
    gain = np.linspace(20, -40, 601)
    phase = np.linspace(0, -600, 601)
    loop_run(tmp_path, monkeypatch, gain, phase)
    assert bench.stability()["phase_margin_deg"] == pytest.approx(-20, abs=1)


def test_stability_sees_a_peak_above_unity_after_a_low_start(tmp_path, monkeypatch):
    gain = np.concatenate([np.linspace(-3, 6, 300), np.linspace(6, -40, 301)])
    phase = np.concatenate([np.linspace(0, -20, 300), np.linspace(-20, -170, 301)])
    loop_run(tmp_path, monkeypatch, gain, phase)
    figures = bench.stability()
    assert figures["unity_crossings"] == 2
    assert figures["phase_margin_deg"] < 180
    assert figures["phase_margin_deg"] == pytest.approx(180 - 20 - 150 * 6 / 46, abs=0.5)


def test_stability_below_unity_everywhere(tmp_path, monkeypatch):
    gain = np.linspace(-2.5, -40, 601)
    phase = np.linspace(0, -170, 601)
    loop_run(tmp_path, monkeypatch, gain, phase)
    figures = bench.stability()
    assert figures["phase_margin_deg"] == 180
    assert figures["peak_gain_db"] == pytest.approx(-2.5)


def test_stability_refuses_a_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "loop.dat").write_text("1 20 1 0\n10 x 10 -1\n")
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["stability"]) == 1
