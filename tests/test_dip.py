import numpy as np
import pytest

from soalume import bench, dip
from soalume.dip import dip_errors, find_dip
from soalume.measure import MeasureError

VDD = 1.8
TIME = np.arange(0.0, 16e-6, 2e-9)
LIGHT = 8e-6
HI7 = 7.8 / 7

# The dip crosses 10 % of its depth (1.72 V) at 7.05 us going down and at 8.95 us coming back.
DIP_START = 7.05e-6
DIP_END = 8.95e-6


def supply_dip(low=1.0):
    return np.interp(TIME, [0, 7e-6, 7.5e-6, 8.5e-6, 9e-6, 16e-6], [VDD, VDD, low, low, VDD, VDD])


def step(at, width=10e-9):
    return np.clip((TIME - at) / width, 0.0, 1.0)


def light():
    before = np.full(8, 0.8e-6)
    before[3] = 2.4e-6
    after = np.full(8, HI7 * 1e-6)
    after[6] = 0.2e-6
    change = step(LIGHT)
    return before[:, None] * (1 - change) + after[:, None] * change


def waveforms(supply=None, up=5e-6, down=7.3e-6, back=12e-6, outputs=None, bgood=None):
    """A clean run: PD falls at 1 us, BGOOD up at 5 us, down at 7.3 us inside the dip, up again at 12 us."""
    supply = supply_dip() if supply is None else supply
    if bgood is None:
        level = step(up)
        if down is not None:
            level = level - step(down)
        if back is not None:
            level = level + step(back)
        bgood = supply * level
    if outputs is None:
        outputs = np.zeros((8, TIME.size))
        outputs[3] = bgood
        for channel in range(8):
            if channel != 6 and back is not None:
                outputs[channel] = outputs[channel] + supply * step(back)
    pd = VDD * (1 - step(1e-6, 2e-9))
    return supply, outputs, bgood, pd


def run(**changes):
    supply, outputs, bgood, pd = waveforms(**changes)
    return dip_errors(TIME, supply, VDD, light(), outputs, bgood, pd)


def test_clean_dip_gives_no_error_and_the_known_times():
    figures = run()
    assert figures["errors"] == 0
    assert figures["drop_us"] == pytest.approx(7.3 - 7.05, abs=0.01)
    assert figures["recover_us"] == pytest.approx(12.0 - 8.95, abs=0.01)
    assert figures["dip_low_v"] == pytest.approx(1.0, abs=1e-6)


def test_find_dip_edges():
    found = find_dip(TIME, supply_dip(), VDD)
    assert found.start == pytest.approx(DIP_START, abs=3e-9)
    assert found.end == pytest.approx(DIP_END, abs=3e-9)


def test_bgood_that_only_follows_the_rail_has_not_fallen():
    supply = supply_dip()
    bgood = supply * step(5e-6)
    figures = run(supply=supply, bgood=bgood, outputs=np.zeros((8, TIME.size)))
    assert figures["errors"] >= 2
    assert "drop_us" not in figures


def test_bgood_that_never_returns_is_caught():
    figures = run(back=None)
    assert figures["errors"] >= 2
    assert "recover_us" not in figures


def test_one_wrong_bit_after_the_dip_counts_its_edge_and_its_level():
    supply = supply_dip()
    outputs = np.zeros((8, TIME.size))
    bgood = supply * (step(5e-6) - step(7.3e-6) + step(12e-6))
    outputs[3] = supply * (step(5e-6) - step(7.3e-6))
    for channel in range(8):
        outputs[channel] = outputs[channel] + supply * step(12e-6)
    assert run(outputs=outputs, bgood=bgood)["errors"] == 2


def test_stale_bits_after_the_dip_are_caught():
    supply = supply_dip()
    bgood = supply * (step(5e-6) - step(7.3e-6) + step(12e-6))
    outputs = np.zeros((8, TIME.size))
    outputs[3] = bgood
    assert run(outputs=outputs, bgood=bgood)["errors"] == 6


def test_output_held_high_through_the_dip_is_caught():
    supply = supply_dip()
    bgood = supply * (step(5e-6) - step(7.3e-6) + step(12e-6))
    outputs = np.zeros((8, TIME.size))
    outputs[3] = supply * step(5e-6)
    for channel in (0, 1, 2, 4, 5, 7):
        outputs[channel] = supply * step(12e-6)
    assert run(outputs=outputs, bgood=bgood)["errors"] == 1


def test_swapped_bgood_edges_are_caught():
    supply = supply_dip()
    bgood = supply * (1 - step(5e-6) + step(7.3e-6) - step(12e-6))
    assert run(bgood=bgood, outputs=np.zeros((8, TIME.size)))["errors"] > 0


def test_a_shallow_supply_is_not_a_dip():
    with pytest.raises(MeasureError):
        run(supply=supply_dip(low=1.7))


def test_a_value_that_is_not_a_number_fails():
    outputs = np.zeros((8, TIME.size))
    outputs[2, 100] = np.nan
    with pytest.raises(MeasureError):
        run(outputs=outputs)


def write_run(path):
    supply, outputs, bgood, pd = waveforms()
    vectors = list(light()) + list(outputs) + [bgood, pd, supply]
    columns = []
    for vector in vectors:
        columns += [TIME, vector]
    np.savetxt(path, np.array(columns).T)


SOLVED = "Doing analysis at TEMP = 27\n"


def dip_folder(tmp_path, monkeypatch, log=SOLVED, supply=True):
    """A run folder with a good dip.dat and, unless log is None, its run log."""
    write_run(tmp_path / "dip.dat")
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if supply:
        monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    else:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    return tmp_path


def test_main_reads_a_good_file(tmp_path, monkeypatch, capsys):
    dip_folder(tmp_path, monkeypatch)
    assert bench.main(["dip"]) == 0
    assert "errors = 0" in capsys.readouterr().out


def test_main_fails_without_a_file(tmp_path, monkeypatch):
    (dip_folder(tmp_path, monkeypatch) / "dip.dat").unlink()
    assert bench.main(["dip"]) == 1


def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch):
    folder = dip_folder(tmp_path, monkeypatch)
    lines = (folder / "dip.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (folder / "dip.dat").write_text("\n".join(lines) + "\n")
    assert bench.main(["dip"]) == 1


def test_main_fails_on_a_missing_column(tmp_path, monkeypatch):
    folder = dip_folder(tmp_path, monkeypatch)
    table = np.loadtxt(folder / "dip.dat")
    np.savetxt(folder / "dip.dat", table[:, :-2])
    assert bench.main(["dip"]) == 1


def test_main_fails_without_the_supply_setting(tmp_path, monkeypatch):
    dip_folder(tmp_path, monkeypatch, supply=False)
    assert bench.main(["dip"]) == 1


def test_main_fails_after_a_transient_operating_point(tmp_path, monkeypatch):
    dip_folder(tmp_path, monkeypatch, log="Transient op started\nTransient op finished successfully\n")
    assert bench.main(["dip"]) == 1


def test_main_fails_without_its_log(tmp_path, monkeypatch):
    dip_folder(tmp_path, monkeypatch, log=None)
    assert bench.main(["dip"]) == 1
