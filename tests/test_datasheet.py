import pytest

from soalume import datasheet
from soalume.measure import MeasureError

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Wrong bits | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Decision delay | at most 1 | 0.87 | us | ff_hot | 0.67 | 0.87 | met on the schematic |
| Setup slack | at least 0 |  | ns |  |  |  | not measured |
"""

VALUES = """row,where,value,unit,netlist
function,tt,0.0,bits,schematic
function,ss_cold imean=100n,2.0,bits,schematic
decision_delay,tt,0.74,us,schematic
decision_delay,ss_cold,0.67,us,schematic
decision_delay,ff_hot,0.87,us,schematic
"""

LIMITS = """[[spec]]
name = "function"
about = "Wrong bits"
[[spec]]
name = "decision_delay"
about = "Decision delay"
[[spec]]
name = "setup"
about = "Setup slack"
"""


def run_folder(tmp_path, table=TABLE, values=VALUES):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text(table)
    (tmp_path / "spec" / "values.csv").write_text(values)
    (tmp_path / "limits.toml").write_text(LIMITS)
    return tmp_path


def test_table_puts_each_value_under_its_corner(tmp_path):
    text = datasheet.table(run_folder(tmp_path), "run A", [tmp_path / "limits.toml"])
    assert "| Decision delay | at most 1 | us | 0.74 | 0.67 | 0.87 | met on the schematic |" in text
    assert "| Wrong bits | at most 0 | bits | 0 | 2 (imean=100n) |  |" in text
    assert "| Setup slack | at least 0 | ns |  |  |  | not measured |" in text


def test_a_row_with_a_status_but_no_value_fails(tmp_path):
    values = "\n".join(line for line in VALUES.splitlines() if not line.startswith("decision_delay")) + "\n"
    with pytest.raises(MeasureError):
        datasheet.table(run_folder(tmp_path, values=values), "run A", [tmp_path / "limits.toml"])


def test_a_garbled_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.table(run_folder(tmp_path, table=TABLE.replace("| us |", "")), "run A", [tmp_path / "limits.toml"])


def test_a_garbled_value_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.table(run_folder(tmp_path, values=VALUES.replace("0.74", "fast")), "run A",
                        [tmp_path / "limits.toml"])


def test_replace_keeps_the_rest_of_the_document(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"before\n{datasheet.BEGIN}\nold\n{datasheet.END}\nafter\n")
    datasheet.replace(document, f"{datasheet.BEGIN}\nnew\n{datasheet.END}")
    assert document.read_text() == f"before\n{datasheet.BEGIN}\nnew\n{datasheet.END}\nafter\n"
    document.write_text("no markers\n")
    with pytest.raises(MeasureError):
        datasheet.replace(document, "x")
