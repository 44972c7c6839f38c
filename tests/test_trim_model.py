import numpy as np
import pytest

from soalume import bench, model, trim
from soalume.measure import MeasureError, Trips

VDD = 1.8


def write_columns(path, sweep, *vectors):
    np.savetxt(path, np.column_stack([array for vector in vectors for array in (sweep, vector)]))


def write_window(folder, name, index, centre, span, rise_at, fall_at, awake=VDD):
    sweep = np.linspace(0, 2, 2001)
    ratio = centre + span * (1 - 2 * np.abs(1 - sweep))
    output = np.where(sweep <= 1, ratio > rise_at, ratio > fall_at) * VDD
    write_columns(folder / f"{name}_{index}.dat", sweep, ratio, output, np.full(sweep.size, awake))


# window trips

def test_window_trips_reads_each_window(tmp_path):
    windows = [trim.Window(6, 1.0105, 0.035), trim.Window(8, 0.9895, 0.035)]
    write_window(tmp_path, "search", 0, 1.0105, 0.035, 1.014, 1.008)
    write_window(tmp_path, "search", 1, 0.9895, 0.035, 0.993, 0.986)
    found = trim.window_trips(tmp_path, "search", windows, VDD)
    assert [trips.rising for trips in found] == pytest.approx([1.014, 0.993], abs=1e-4)
    assert [trips.falling for trips in found] == pytest.approx([1.008, 0.986], abs=1e-4)


def test_window_trips_fails_on_a_missing_window(tmp_path):
    write_window(tmp_path, "search", 0, 1.0, 0.035, 1.004, 0.998)
    with pytest.raises(MeasureError):
        trim.window_trips(tmp_path, "search", [trim.Window(7, 1.0, 0.035)] * 2, VDD)


def test_window_trips_fails_on_a_garbled_window(tmp_path):
    (tmp_path / "search_0.dat").write_text("0 0.965 0 0 0 1.8\n0.001 0.9651 0.001\n")
    with pytest.raises(MeasureError):
        trim.window_trips(tmp_path, "search", [trim.Window(7, 1.0, 0.035)], VDD)


def test_window_trips_fails_while_bias_ok_is_low(tmp_path):
    write_window(tmp_path, "search", 0, 1.0, 0.035, 1.004, 0.998, awake=0.0)
    with pytest.raises(MeasureError):
        trim.window_trips(tmp_path, "search", [trim.Window(7, 1.0, 0.035)], VDD)


# code choice and figures

def centres_for(trip_at_seven, step=0.0105):
    return [trip_at_seven + step * (7 - code) for code in trim.CODES]


@pytest.mark.parametrize("trip_at_seven, chosen", [(1.004, 7), (1.007, 8), (0.996, 7), (0.993, 6)])
def test_choose_code_takes_the_centre_closest_to_one(trip_at_seven, chosen):
    assert trim.choose_code(centres_for(trip_at_seven)) == chosen


def test_choose_code_in_either_order_of_the_neighbours():
    above = [1.0 + 0.01 * (7 - code) for code in trim.CODES]
    above[7], above[8] = 1.003, 0.996
    assert trim.choose_code(above) == 7
    above[7], above[8] = 1.005, 0.998
    assert trim.choose_code(above) == 8


def test_choose_code_refuses_short_or_garbled_lists():
    with pytest.raises(MeasureError):
        trim.choose_code([1.0] * 15)
    centres = centres_for(1.0)
    centres[3] = float("nan")
    with pytest.raises(MeasureError):
        trim.choose_code(centres)


def trim_figures(check):
    found = [Trips(centre + 0.003, centre - 0.003) for centre in centres_for(1.002)]
    found[10] = Trips(found[10].rising + 0.002, found[10].falling + 0.002)
    rows = trim.figures(found, 7, check)
    return {name: value for name, value in rows if name != "error_pct"}, rows


def test_trim_figures_report_both_edges_and_the_steps():
    named, rows = trim_figures(Trips(1.006, 0.9985))
    errors = [value for name, value in rows if name == "error_pct"]
    assert errors == pytest.approx([0.6, -0.15], abs=1e-9)
    assert named["hysteresis_pct"] == pytest.approx(0.75, abs=1e-9)
    assert named["step_min_pct"] == pytest.approx(0.85, abs=1e-9)
    assert named["step_max_pct"] == pytest.approx(1.25, abs=1e-9)
    assert named["range_low_pct"] == pytest.approx(0.2 - 8 * 1.05, abs=1e-9)
    assert named["range_high_pct"] == pytest.approx(0.2 + 7 * 1.05, abs=1e-9)


def test_trim_figures_keep_the_sign_of_each_edge():
    _, rows = trim_figures(Trips(0.9985, 0.992))
    assert [value for name, value in rows if name == "error_pct"] == pytest.approx([-0.15, -0.8], abs=1e-9)


# core: average and step

def write_core(folder, average, step, hysteresis=0.0055, columns=16):
    codes = np.arange(columns)
    threshold = -average * 1e-6 / (1 + step * (codes - 7))
    sink = hysteresis * threshold
    write_columns(folder / "core.dat", np.full(columns, 8e-6), threshold, sink)


@pytest.mark.parametrize("average, step", [(1.25, 0.012), (0.8, 0.0095)])
def test_core_recovers_average_step_and_hysteresis(tmp_path, average, step):
    write_core(tmp_path, average, step)
    found_average, found_step, found_hysteresis = model.core(tmp_path)
    assert found_average == pytest.approx(average, rel=1e-6)
    assert found_step == pytest.approx(step, rel=1e-4)
    assert found_hysteresis == pytest.approx(0.0055, rel=1e-6)


def test_core_needs_all_codes(tmp_path):
    write_core(tmp_path, 1.0, 0.01, columns=15)
    with pytest.raises(MeasureError):
        model.core(tmp_path)


def test_core_refuses_a_garbled_file(tmp_path):
    (tmp_path / "core.dat").write_text("8e-6 -1e-6 8e-6 x\n" * 16)
    with pytest.raises(MeasureError):
        model.core(tmp_path)


# front end: gains and time constant

def write_front_end(folder, gain1=0.98, gain2=1.03, tau=0.3e-6):
    time = np.linspace(0, 30e-6, 6001)
    light = np.where(time < 20e-6, 1e-6, 1e-6 + 0.2e-6 * (1 - np.exp(-(time - 20e-6) / tau)))
    write_columns(folder / "front_end.dat", time, -gain1 * light, gain2 * light)


@pytest.mark.parametrize("gain1, gain2, tau", [(0.98, 1.03, 0.3e-6), (1.04, 0.97, 0.6e-6)])
def test_front_end_gains_and_time_constant(tmp_path, gain1, gain2, tau):
    write_front_end(tmp_path, gain1, gain2, tau)
    found1, found2, found_tau = model.front_end(tmp_path)
    assert found1 == pytest.approx(gain1, rel=1e-3)
    assert found2 == pytest.approx(gain2, rel=1e-3)
    assert found_tau == pytest.approx(tau, rel=0.03)


def test_front_end_fails_without_the_step(tmp_path):
    time = np.linspace(0, 30e-6, 601)
    write_columns(tmp_path / "front_end.dat", time, np.full(time.size, -1e-6), np.full(time.size, 1e-6))
    with pytest.raises(MeasureError):
        model.front_end(tmp_path)


def test_front_end_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        model.front_end(tmp_path)


# comparator offset

def write_compare(folder, rise_at, fall_at, threshold=0.998e-6):
    up = np.arange(0.98e-6, 1.02e-6 + 1e-14, 0.1e-9)
    down = up[::-1]
    sink = np.full(up.size, -threshold)
    write_columns(folder / "compare_up.dat", up, np.where(up > rise_at * threshold, VDD, 0.0), sink)
    write_columns(folder / "compare_down.dat", down, np.where(down > fall_at * threshold, VDD, 0.0), sink)


@pytest.mark.parametrize("rise_at, fall_at, offset", [(1.0085, 1.003, 0.003), (1.0035, 0.998, -0.002)])
def test_compare_offset_from_the_falling_trip(tmp_path, rise_at, fall_at, offset):
    write_compare(tmp_path, rise_at, fall_at)
    assert model.compare(tmp_path, VDD) == pytest.approx(offset, abs=2e-4)


def test_compare_offset_is_a_share_of_the_sensed_threshold(tmp_path):
    write_compare(tmp_path, 1.0085, 1.003, threshold=1.006e-6)
    assert model.compare(tmp_path, VDD) == pytest.approx(0.003, abs=2e-4)


def test_compare_reads_the_threshold_before_the_edge(tmp_path):
    write_compare(tmp_path, 1.0085, 1.003)
    for name, low in (("compare_up.dat", False), ("compare_down.dat", True)):
        table = np.loadtxt(tmp_path / name)
        snapped = table[:, 1] < VDD / 2 if low else table[:, 1] > VDD / 2
        table[snapped, 3] *= 1.006
        np.savetxt(tmp_path / name, table)
    assert model.compare(tmp_path, VDD) == pytest.approx(0.003, abs=2e-4)


def test_compare_fails_without_hysteresis(tmp_path):
    write_compare(tmp_path, 1.002, 1.004)
    with pytest.raises(MeasureError):
        model.compare(tmp_path, VDD)


def test_compare_fails_without_threshold_current(tmp_path):
    write_compare(tmp_path, 1.0085, 1.003, threshold=0.0)
    with pytest.raises(MeasureError):
        model.compare(tmp_path, VDD)


def test_compare_refuses_a_garbled_file(tmp_path):
    write_compare(tmp_path, 1.0085, 1.003)
    (tmp_path / "compare_down.dat").write_text("1.02e-6 1.8 1.02e-6\n")
    with pytest.raises(MeasureError):
        model.compare(tmp_path, VDD)


# model against transistors

@pytest.mark.parametrize("model_trips, expected", [
    (Trips(1.007, 0.998), 0.3), (Trips(1.003, 1.003), 0.4), (Trips(1.0, 0.999), 0.4)])
def test_agreement_takes_the_worse_edge(model_trips, expected):
    assert model.agreement(model_trips, Trips(1.004, 0.999)) == pytest.approx(expected, abs=1e-9)


# decision delay, rising edge the slower

def write_delay(folder, rise, fall):
    time = np.linspace(0, 10e-6, 2001)
    stimulus = 0.8e-6 + 0.4e-6 * (((time > 1e-6) & (time < 5e-6)))
    output = np.where((time > 1e-6 + rise) & (time < 5e-6 + fall), VDD, 0.0)
    write_columns(folder / "delay.dat", time, stimulus, output)


@pytest.mark.parametrize("rise, fall", [(0.8e-6, 0.35e-6), (0.35e-6, 0.8e-6)])
def test_bench_delay_takes_the_slower_edge_in_either_order(tmp_path, monkeypatch, rise, fall):
    write_delay(tmp_path, rise, fall)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    figures = bench.delay()
    assert figures["decision_rise_us"] == pytest.approx(rise * 1e6, abs=0.01)
    assert figures["decision_fall_us"] == pytest.approx(fall * 1e6, abs=0.01)
    assert figures["decision_us"] == pytest.approx(0.8, abs=0.01)


def test_bench_delay_fails_when_an_edge_is_missing(tmp_path, monkeypatch):
    time = np.linspace(0, 10e-6, 2001)
    stimulus = 0.8e-6 + 0.4e-6 * (((time > 1e-6) & (time < 5e-6)))
    write_columns(tmp_path / "delay.dat", time, stimulus, np.where(time > 1.5e-6, VDD, 0.0))
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main(["delay"]) == 1


@pytest.mark.parametrize("text, value", [("100n", 1e-7), ("5u", 5e-6), ("1e-6", 1e-6), ("7", 7.0),
                                         ("2.5meg", 2.5e6), ("-3m", -3e-3)])
def test_spice_number_reads_suffixes(text, value):
    assert trim.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "100x", "1..0", "5 u"])
def test_spice_number_refuses_garbled_text(text):
    with pytest.raises(MeasureError):
        trim.spice_number(text)
