import json

import numpy as np
import pytest

from soalume import model, sweeps
from soalume.measure import MeasureError

VDD = 1.8


def write_columns(path, sweep, *vectors):
    np.savetxt(path, np.column_stack([array for vector in vectors for array in (sweep, vector)]))


# model decision delay

def write_model_delay(path, rise, fall):
    # 100 ns stimulus edges, so the delay counts from their middle
    time = np.linspace(0, 13e-6, 13001)
    stimulus = np.interp(time, [0, 7e-6, 7.1e-6, 10e-6, 10.1e-6], [0.8e-6, 0.8e-6, 1.2e-6, 1.2e-6, 0.8e-6])
    output = np.where((time > 7.05e-6 + rise) & (time < 10.05e-6 + fall), VDD, 0.0)
    write_columns(path, time, stimulus, output)


@pytest.mark.parametrize("rise, fall", [(0.3e-6, 0.12e-6), (0.12e-6, 0.3e-6)])
def test_model_decision_keeps_each_edge(tmp_path, rise, fall):
    write_model_delay(tmp_path / "model_delay.dat", rise, fall)
    found_rise, found_fall = model.decision(tmp_path / "model_delay.dat", VDD)
    assert found_rise == pytest.approx(rise, abs=5e-9)
    assert found_fall == pytest.approx(fall, abs=5e-9)


def test_model_decision_fails_without_a_falling_output(tmp_path):
    time = np.linspace(0, 13e-6, 6501)
    stimulus = np.where((time > 7e-6) & (time < 10e-6), 1.2e-6, 0.8e-6)
    write_columns(tmp_path / "model_delay.dat", time, stimulus, np.where(time > 7.2e-6, VDD, 0.0))
    with pytest.raises(MeasureError):
        model.decision(tmp_path / "model_delay.dat", VDD)


def test_model_decision_refuses_a_garbled_file(tmp_path):
    (tmp_path / "model_delay.dat").write_text("0 8e-7 0 0\n1e-8 8e-7 1e-8\n")
    with pytest.raises(MeasureError):
        model.decision(tmp_path / "model_delay.dat", VDD)


# model card

PRINTED = {"gain1": 0.9982, "gain2": 1.0004, "average": 0.9978, "step_pct": 1.06, "hysteresis_pct": 0.595,
           "offset_pct": -0.05, "tau_us": 0.17}


def card_values(text):
    fields = text.replace("\n+", " ").split()[3:]
    return {key: value for key, value in (field.split("=") for field in fields)}


def test_card_turns_printed_units_into_model_units():
    values = card_values(model.card(PRINTED, 12, 1.62))
    assert float(values["step"]) == pytest.approx(0.0106)
    assert float(values["hysteresis"]) == pytest.approx(0.00595)
    assert float(values["offset"]) == pytest.approx(-0.0005)
    assert float(values["tau"]) == pytest.approx(0.17e-6)
    assert float(values["gain1"]) == pytest.approx(0.9982)
    assert float(values["gain2"]) == pytest.approx(1.0004)
    assert values["code"] == "12"
    assert float(values["vdd"]) == pytest.approx(1.62)


def test_card_needs_every_parameter():
    short = dict(PRINTED)
    del short["tau_us"]
    with pytest.raises(MeasureError):
        model.card(short, 7, VDD)


# figures from the logs

LOG = """vdd_v = 1.62
temp_c = -40
gain1 = 0.999824
tau_us = 0.169681
agreement_pp = 0.0568
"""


def test_figures_reads_named_values(tmp_path):
    (tmp_path / "command.log").write_text(LOG)
    found = sweeps.figures(tmp_path / "command.log", ("vdd_v", "temp_c", "tau_us", "agreement_pp"))
    assert found == {"vdd_v": 1.62, "temp_c": -40.0, "tau_us": 0.169681, "agreement_pp": 0.0568}


@pytest.mark.parametrize("text", [LOG.replace("tau_us = 0.169681", "tau_us = 0.17 us"),
                                  LOG + "tau_us = 0.2\n", LOG.replace("tau_us", "tau"),
                                  LOG.replace("0.169681", "nan")])
def test_figures_refuses_a_garbled_missing_or_repeated_value(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(MeasureError):
        sweeps.figures(tmp_path / "command.log", ("tau_us",))


def test_figures_fails_on_a_missing_log(tmp_path):
    with pytest.raises(OSError):
        sweeps.figures(tmp_path / "command.log", ("tau_us",))


# contrast levels and wrong bits

@pytest.mark.parametrize("lit, contrast, high, low", [((0,), 0.2, 1.2, 1 - 0.2 / 7), ((0, 2, 5, 7), 0.05, 1.05, 0.95),
                                                       ((0, 1, 2, 3, 4, 5, 7), 0.1, 1.1, 0.3)])
def test_levels_keep_the_mean(lit, contrast, high, low):
    channels = sweeps.levels(lit, contrast)
    assert np.mean(channels) == pytest.approx(1.0, abs=1e-12)
    assert [channels[k] for k in lit] == pytest.approx([high] * len(lit))
    assert [channels[k] for k in range(8) if k not in lit] == pytest.approx([low] * (8 - len(lit)))


def test_levels_refuse_a_negative_dark_channel():
    assert sweeps.levels((0, 1, 2, 3, 4, 5, 7), 0.2) is None
    with pytest.raises(MeasureError):
        sweeps.levels((), 0.1)


def write_outputs(path, finals, end=sweeps.SETTLE):
    time = np.linspace(0, end, 501)
    write_columns(path, time, *[np.full(time.size, final) for final in finals])


def test_wrong_bits_against_the_lit_channels(tmp_path):
    finals = [VDD, 0, VDD, 0, 0, VDD, 0, VDD]
    write_outputs(tmp_path / "outputs.dat", finals)
    assert sweeps.wrong_bits(tmp_path / "outputs.dat", (0, 2, 5, 7), VDD) == 0
    assert sweeps.wrong_bits(tmp_path / "outputs.dat", (0, 2, 5, 6), VDD) == 2
    assert sweeps.wrong_bits(tmp_path / "outputs.dat", (0,), VDD) == 3


def test_wrong_bits_count_an_undecided_output(tmp_path):
    write_outputs(tmp_path / "outputs.dat", [1.55, 0, 0, 0, 0, 0, 0, 0.2])
    assert sweeps.wrong_bits(tmp_path / "outputs.dat", (0,), VDD) == 2


def test_wrong_bits_need_the_whole_run(tmp_path):
    write_outputs(tmp_path / "outputs.dat", [VDD] + [0] * 7, end=2e-6)
    with pytest.raises(MeasureError):
        sweeps.wrong_bits(tmp_path / "outputs.dat", (0,), VDD)


def test_wrong_bits_refuse_a_garbled_file(tmp_path):
    (tmp_path / "outputs.dat").write_text("0 0 0 0\n")
    with pytest.raises(MeasureError):
        sweeps.wrong_bits(tmp_path / "outputs.dat", (0,), VDD)


# tables

def test_trim_table_centre_and_step():
    rows = [{"code": 6, "rising": 1.0157, "falling": 1.0101}, {"code": 7, "rising": 1.0049, "falling": 0.9993},
            {"code": 8, "failed": "the output rises 2 and falls 1 times, not once each"},
            {"code": 9, "rising": 0.9840, "falling": 0.9786}]
    lines = sweeps.trim_table(rows)
    assert lines[2] == "| 6 | 1.0157 | 1.0101 | +1.29 |  |"
    assert lines[3] == "| 7 | 1.0049 | 0.9993 | +0.21 | 1.080 |"
    assert lines[4].startswith("| 8 | failed: the output rises 2")
    assert lines[5] == "| 9 | 0.9840 | 0.9786 | -1.87 |  |"
    assert len(lines) == 6


def test_contrast_table_writes_every_case():
    rows = [{"pattern": "1 of 8", "contrast": 0.01, "lit": 1.01, "dark": 0.99857, "low": 0, "high": 7},
            {"pattern": "7 of 8", "contrast": 0.05, "lit": 1.05, "dark": 0.65, "low": "failed: ngspice failed",
             "high": 0},
            {"pattern": "7 of 8", "contrast": 0.2, "impossible": True}]
    lines = sweeps.contrast_table(rows)
    assert lines[2] == "| 1 of 8 | 1 % | 1.0100 | 0.9986 | 0 | 7 |"
    assert lines[3] == "| 7 of 8 | 5 % | 1.0500 | 0.6500 | failed: ngspice failed | 0 |"
    assert lines[4].startswith("| 7 of 8 | 20 % | not possible")
    assert all(line.count("|") == 7 for line in lines)


def test_delay_table_keeps_each_edge_in_its_column():
    records = [{"corner": "tt", "delay": {"decision_us": 0.744, "decision_rise_us": 0.399, "decision_fall_us": 0.744},
                "model": {"model_decision_us": 0.123, "model_decision_rise_us": 0.123,
                          "model_decision_fall_us": 0.101}},
               {"corner": "ss_cold", "model": {"model_decision_us": 0.2, "model_decision_rise_us": 0.1,
                                               "model_decision_fall_us": 0.2}}]
    lines = sweeps.delay_table(records)
    assert lines[2] == "| tt | 0.744 us | 0.399 us | 0.744 us | 0.123 us | 0.123 us | 0.101 us |"
    assert lines[3] == "| ss_cold | failed | failed | failed | 0.200 us | 0.100 us | 0.200 us |"


def record(corner, **extra):
    base = {"corner": corner, "revision": "f0d5144", "model": {name: 1.0 for name in sweeps.MODEL_FIGURES},
            "delay": {name: 0.5 for name in sweeps.DELAY_FIGURES}, "codes": [], "contrasts": []}
    base.update(extra)
    return base


def test_collect_needs_every_corner(tmp_path):
    for corner in ("tt", "ff_hot"):
        (tmp_path / f"{corner}.json").write_text(json.dumps(record(corner)))
    with pytest.raises(MeasureError):
        sweeps.collect(tmp_path / "out.md", [tmp_path / "tt.json", tmp_path / "ff_hot.json"])


def test_collect_writes_failed_corners_and_counts_them(tmp_path):
    sections = []
    for corner in ("ff_hot", "tt", "ss_cold"):
        extra = {"failed": "model.log gives tau_us 0 times, not once"} if corner == "ss_cold" else {}
        if corner == "tt":
            extra = {"codes": [{"code": 0, "failed": "ngspice failed on code0"}]}
        sections.append(tmp_path / f"{corner}.json")
        sections[-1].write_text(json.dumps(record(corner, **extra)))
    assert sweeps.collect(tmp_path / "out.md", sections) == 2
    text = (tmp_path / "out.md").read_text()
    assert text.startswith("<!-- Generated by")
    assert text.index("## tt") < text.index("## ss_cold") < text.index("## ff_hot")
    assert "The sweeps did not run at this corner: model.log gives tau_us 0 times" in text
    assert "| 0 | failed: ngspice failed on code0 |" in text


def test_reason_leaves_out_the_folders(tmp_path):
    error = MeasureError(f"{tmp_path}/code3.dat: the rising trip does not lie above the falling one")
    assert sweeps.reason(error, tmp_path) == "code3.dat: the rising trip does not lie above the falling one"
    with pytest.raises(OSError) as missing:
        sweeps.figures(tmp_path / "command.log", ("tau_us",))
    assert sweeps.reason(missing.value) == "cannot read command.log: No such file or directory"
