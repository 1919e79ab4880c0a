import pytest

from phomlesar import datasheet
from phomlesar.codes import ReadError

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power at 1 MS/s | at most 150 | 86.995 | uW | tt | 86.995 | 86.995 | met on the schematic |
| Comparator noise | at least 0.7, at most 1.5 | 0.82554 | mV | ff_cold | 0.82554 | 0.99633 | met |
"""


def test_table_rows_are_read_by_their_header(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = datasheet.read_table(path)
    assert [row["Worst"] for row in rows] == ["86.995", "0.82554"]
    assert rows[1]["Limit"] == "at least 0.7, at most 1.5"
    assert datasheet.figure_text(rows[1]) == "0.82554 mV (0.82554 to 0.99633)"
    assert datasheet.figure_text(rows[0]) == "86.995 uW"


@pytest.mark.parametrize("text", ["", TABLE.replace("| Worst |", "| Best |"),
                                  TABLE.replace("| mV | ff_cold |", "| mV ff_cold |")])
def test_a_garbled_or_empty_table_fails(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(ReadError):
        datasheet.read_table(path)


def test_rows_are_named_from_the_configuration_and_its_include(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "x.limits.toml").write_text('[[spec]]\nname = "power"\nabout = "Power at 1 MS/s"\n')
    (tmp_path / "signoff" / "x.toml").write_text(
        'include = "signoff/x.limits.toml"\n[[spec]]\nname = "held"\nabout = "Held common mode"\n')
    names = datasheet.row_names([tmp_path / "signoff" / "x.toml"])
    assert names == {"Power at 1 MS/s": "power", "Held common mode": "held"}


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(ReadError):
        datasheet.characteristics(tmp_path, tmp_path)


def test_open_rows_come_from_the_pending_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\n\nx:spec:power  unmet\nx:spec:held  unmet\ny:drc  open\ndatasheet  not built\n")
    assert datasheet.open_rows(path) == {"x": {"power", "held"}}
