import pytest

from phomlesar import typ_table
from phomlesar.codes import ReadError

POST = """code_d_first = {d}
ones_k_first = {k}
code_x_first = {x}
code_err_first = {err}
code_d_second = {d}
ones_k_second = {k}
code_x_second = {x}
code_err_second = {err}
code_ideal = {ideal}
code_err_lsb = {err}
code_model = {x}
model_gap_lsb = 0
"""


def write_run(folder, name, **figures):
    run = folder / name
    run.mkdir()
    (run / "post.log").write_text(POST.format(**figures))


def test_rows_sorted_by_corner_and_input(tmp_path):
    write_run(tmp_path, "tt_vdiff_0.3526", d=640, k=18, x=640.703125, ideal=640.450938, err=0.252187)
    write_run(tmp_path, "tt_vdiff_-1.2884", d=40, k=18, x=40.703125, ideal=40.313750, err=0.389375)
    rows = typ_table.read_runs(str(tmp_path))
    assert [(corner, vdiff) for corner, vdiff, _ in rows] == [("tt", -1.2884), ("tt", 0.3526)]
    assert rows[0][2]["code_d_first"] == 40
    assert rows[1][2]["code_err_lsb"] == pytest.approx(0.252187)
    table = typ_table.format_table(rows)
    assert "-1.2884" in table and "640.7031" in table


def test_missing_post_log_fails(tmp_path):
    (tmp_path / "tt_vdiff_0.003").mkdir()
    with pytest.raises(ReadError, match="cannot read"):
        typ_table.read_runs(str(tmp_path))


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "tt_vdiff_0.003", d=513, k="eighteen", x=512.3, ideal=512.6, err=0.3)
    with pytest.raises(ReadError):
        typ_table.read_runs(str(tmp_path))


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ReadError, match="no convert runs"):
        typ_table.read_runs(str(tmp_path))
