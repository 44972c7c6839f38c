from pathlib import Path

import numpy as np
import pytest

from soalume import plots
from soalume.measure import MeasureError

VDD = 1.8


def write_wrdata(path, time, *columns):
    with open(path, "w") as handle:
        for index, when in enumerate(time):
            handle.write("".join(f" {when:.10e} {column[index]:.10e}" for column in columns) + "\n")


def edge(time, at, low=0.0, high=VDD, width=10e-9):
    return low + (high - low) * np.clip((time - at) / width, 0.0, 1.0)


# printed figures

def test_printed_figure_reads_the_one_value():
    text = "ready_us = 4.66528\nidd_ua = 34.3206\nNote: Simulation executed from .control section\n"
    assert plots.printed_figure(text, "idd_ua") == pytest.approx(34.3206)
    assert plots.printed_figure(text, "ready_us") == pytest.approx(4.66528)


@pytest.mark.parametrize("text", ["", "idd_ua = \n", "idd_ua = nan\n", "idd_ua = 3.1x\n",
                                  "idd_ua = 1\nidd_ua = 2\n", "idd_ua_max = 5\n"])
def test_printed_figure_fails_when_missing_garbled_or_repeated(text):
    with pytest.raises(MeasureError):
        plots.printed_figure(text, "idd_ua")


# trim log

def trim_log(codes=range(16)):
    lines = ["code = 7"]
    for code in codes:
        rising = 1.08 - 0.0105 * code
        lines.append(f"# code {code:2d}: rising {rising:.5f}, falling {rising - 0.006:.5f}")
    return "\n".join(lines) + "\n"


def test_trim_codes_reads_every_code_in_order():
    code, rising, falling = plots.trim_codes(trim_log())
    assert list(code) == list(range(16))
    assert rising[0] == pytest.approx(1.08)
    assert rising[15] == pytest.approx(1.08 - 0.0105 * 15)
    assert falling[3] == pytest.approx(rising[3] - 0.006)


@pytest.mark.parametrize("codes", [range(15), [*range(8), 9, 8, *range(10, 16)], [*range(16), 15]])
def test_trim_codes_fails_without_each_code_once(codes):
    with pytest.raises(MeasureError):
        plots.trim_codes(trim_log(codes))


def test_trim_codes_fails_on_swapped_edges_and_garbled_numbers():
    swapped = trim_log().replace("# code  4: rising 1.03800, falling 1.03200",
                                 "# code  4: rising 1.03200, falling 1.03800")
    with pytest.raises(MeasureError):
        plots.trim_codes(swapped)
    with pytest.raises(MeasureError):
        plots.trim_codes(trim_log().replace("rising 1.03800", "rising 1.0x800"))


# deck and netlist

def test_deck_conditions_and_extracted_cells():
    deck = "* run at tt_105, 1.8 V, 105 C\n.option seed=1\n.temp 105\n.param vdd=1.8\n.include cells.spice\n"
    assert plots.deck_conditions(deck) == (105.0, 1.8)
    assert plots.deck_conditions(deck + ".end\n.param vdd=1.8\n") == (105.0, 1.8)
    cells = ("* The cells of bench supply\n* soalume_core, extracted by Magic\n.subckt soalume_core VDD\n"
             "* soalume_bias\n")
    assert plots.extracted_cells(cells) == ["soalume_core"]
    assert plots.extracted_cells("* The cells of bench supply\n* soalume_bias\n") == []


@pytest.mark.parametrize("deck", ["", ".temp 27\n", ".temp 27\n.temp 105\n.param vdd=1.8\n",
                                  ".temp 27\n.param vdd=1.8\n.param vdd=1.62\n", ".temp hot\n.param vdd=1.8\n"])
def test_deck_conditions_fails_without_one_of_each(deck):
    with pytest.raises(MeasureError):
        plots.deck_conditions(deck)


def test_extracted_cells_fails_on_another_file():
    with pytest.raises(MeasureError):
        plots.extracted_cells("* soalume_core, extracted by Magic\n")


def test_amperes_spells_the_unit():
    assert plots.amperes("100n") == "100 nA"
    assert plots.amperes("5u") == "5 uA"
    assert plots.amperes("2e-6") == "2e-6 A"


def test_run_folders_follow_the_corner_and_parameter():
    run = plots.RUNS["delay"]
    assert run.folder("build/plots", "ss_cold", "500n") == Path("build/plots/delay/spec/delay/ss_cold_imean_500n")
    assert len(run.folders("build/plots")) == 18
    assert plots.RUNS["supply"].folder("x", "tt_105") == Path("x/supply/spec/supply/tt_105")
    with pytest.raises(MeasureError):
        run.folder("build/plots", "ss_cold", "3u")
    with pytest.raises(MeasureError):
        plots.RUNS["supply"].folder("x", "ss_cold")
    command = run.command(Path("build/plots"))
    assert command[:4] == ["signoff", "sim", "signoff/soalume.toml", "delay"]
    assert "imean=100n,200n,500n,1u,2u,5u" in command and "-j" in command


# decision delay

def delay_file(path, rise_delay, fall_delay):
    time = np.arange(0.0, 13e-6, 5e-9)
    current = np.where((time >= 7e-6) & (time < 10e-6), 1.2e-6, 0.8e-6)
    output = edge(time, 7e-6 + rise_delay) - edge(time, 10e-6 + fall_delay)
    write_wrdata(path, time, current, output)


def test_delays_read_each_edge_on_its_own(tmp_path):
    delay_file(tmp_path / "delay.dat", 0.3e-6, 0.75e-6)
    rise, fall, hold = plots.delays(tmp_path / "delay.dat", VDD)
    assert rise == pytest.approx(0.3e-6, abs=10e-9)
    assert fall == pytest.approx(0.75e-6, abs=10e-9)
    assert hold == pytest.approx(3e-6, abs=10e-9)
    delay_file(tmp_path / "delay.dat", 0.75e-6, 0.3e-6)
    rise, fall, _ = plots.delays(tmp_path / "delay.dat", VDD)
    assert rise == pytest.approx(0.75e-6, abs=10e-9)
    assert fall == pytest.approx(0.3e-6, abs=10e-9)


def test_delays_fail_without_an_answer_or_on_a_garbled_file(tmp_path):
    path = tmp_path / "delay.dat"
    delay_file(path, 0.3e-6, 3.5e-6)
    with pytest.raises(MeasureError):
        plots.delays(path, VDD)
    delay_file(path, 0.3e-6, 0.4e-6)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        plots.delays(path, VDD)
    with pytest.raises(MeasureError):
        plots.delays(tmp_path / "missing.dat", VDD)


# wake-up

def wakeup_traces(pd_fall=1e-6, bias_ok=1.6e-6, bgood=4.6e-6, period=100e-9, last_edge=None):
    time = np.arange(0.0, 8e-6, 2e-9)
    wakeup = {"time": time, "pd": VDD - edge(time, pd_fall), "bgood": edge(time, bgood)}
    for k in range(8):
        wakeup[f"i{k}"] = np.full(time.size, 1e-6)
        wakeup[f"out{k}"] = edge(time, bgood) if k % 2 == 0 else np.zeros(time.size)
    if last_edge is not None:
        wakeup["out1"] = edge(time, last_edge)
    phase = (time - bias_ok - 1e-9) % period
    running = (time > bias_ok) & (time < bgood + 20e-9)
    clock = {"time": time, "clk": np.where(running & (phase < period / 2), VDD, 0.0),
             "bgood": wakeup["bgood"], "bias_ok": edge(time, bias_ok)}
    return wakeup, clock


def test_wakeup_figures_count_from_the_fall_of_pd():
    figures = plots.wakeup_figures(*wakeup_traces(), VDD)
    assert figures["pd_fall"] == pytest.approx(1e-6, abs=5e-9)
    assert figures["bias_ok"] == pytest.approx(0.6e-6, abs=10e-9)
    assert figures["bgood"] == pytest.approx(3.6e-6, abs=10e-9)
    assert figures["valid"] == pytest.approx(3.6e-6, abs=10e-9)
    assert figures["clock_edges"] == 30


def test_wakeup_figures_take_a_late_output_edge():
    figures = plots.wakeup_figures(*wakeup_traces(last_edge=5.1e-6), VDD)
    assert figures["bgood"] == pytest.approx(3.6e-6, abs=10e-9)
    assert figures["valid"] == pytest.approx(4.1e-6, abs=10e-9)


def test_wakeup_figures_fail_out_of_order_or_on_other_time_axes():
    with pytest.raises(MeasureError):
        plots.wakeup_figures(*wakeup_traces(bias_ok=5e-6, bgood=4e-6), VDD)
    wakeup, clock = wakeup_traces()
    clock = {name: values[:-1] for name, values in clock.items()}
    with pytest.raises(MeasureError):
        plots.wakeup_figures(wakeup, clock, VDD)
    wakeup, clock = wakeup_traces()
    wakeup["bgood"] = np.zeros(wakeup["time"].size)
    with pytest.raises(MeasureError):
        plots.wakeup_figures(wakeup, clock, VDD)


# drawing

def test_draw_fails_on_a_missing_run(tmp_path):
    with pytest.raises(MeasureError):
        plots.draw(tmp_path / "runs", tmp_path)
    assert plots.main(["draw", str(tmp_path / "runs"), str(tmp_path)]) == 1
    assert not (tmp_path / "plots.md").exists()


def test_table_rows_line_up_with_the_header():
    lines = plots.table([("Corner", "Current (uA)"), ("tt", "34.31"), ("tt_105", "34.46")])
    assert lines == ["| Corner | Current (uA) |", "|---|---|", "| tt | 34.31 |", "| tt_105 | 34.46 |"]


def test_draw_leaves_doc_alone_when_a_later_run_is_missing(tmp_path):
    folder = plots.RUNS["trim"].folder(tmp_path / "runs", "tt")
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(trim_log())
    doc = tmp_path / "doc"
    doc.mkdir()
    assert plots.main(["draw", str(tmp_path / "runs"), str(doc)]) == 1
    assert list(doc.iterdir()) == []
