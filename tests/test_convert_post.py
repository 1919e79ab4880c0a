import os
import subprocess
import sys
from pathlib import Path

import pytest

from phomlesar import convert_post
from phomlesar.codes import ReadError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def edit(line_start, replacement):
    lines = (CASES / "convert_pos.log").read_text().splitlines()
    return "\n".join(replacement if line.startswith(line_start) else line for line in lines) + "\n"


# vdiff = 1.3024 V at tt: D = 988 in both frames, k = 0, X = 988 - 45/64
POSITIVE = {"vdiff": 1.3024, "d": 988, "k": 0, "x": 987.296875,
            "ideal": 511.5 + 1.3024 / 2.734375e-3, "err": 511.5 + 1.3024 / 2.734375e-3 - 987.296875}
# vdiff = -0.9018 V at ss_cold, 1.62 V: D = 182 in both frames, k = 0, X = 182 - 45/64
NEGATIVE = {"vdiff": -0.9018, "d": 182, "k": 0, "x": 181.296875,
            "ideal": 511.5 - 0.9018 / 2.734375e-3, "err": 511.5 - 0.9018 / 2.734375e-3 - 181.296875}


@pytest.mark.parametrize("case, expected", [("convert_pos.log", POSITIVE), ("convert_neg.log", NEGATIVE)])
def test_known_runs(case, expected):
    result = convert_post.convert((CASES / case).read_text(), expected["vdiff"], 1.4)
    for frame in ("first", "second"):
        assert result[f"code_d_{frame}"] == expected["d"]
        assert result[f"ones_k_{frame}"] == expected["k"]
        assert result[f"code_x_{frame}"] == expected["x"]
    assert result["code_ideal"] == pytest.approx(expected["ideal"], abs=1e-9)
    assert result["code_err_lsb"] == pytest.approx(expected["err"], abs=1e-9)


def test_swapped_sign_is_caught():
    result = convert_post.convert((CASES / "convert_pos.log").read_text(), -1.3024, 1.4)
    assert result["code_err_lsb"] > 900


# dout9 is 8 LSB of the 10.6 output
def test_worse_frame_sets_the_error():
    first_low = convert_post.convert(edit("first_dout9 ", "first_dout9 = 0"), POSITIVE["vdiff"], 1.4)
    second_low = convert_post.convert(edit("second_dout9 ", "second_dout9 = 0"), POSITIVE["vdiff"], 1.4)
    assert first_low["code_err_lsb"] == pytest.approx(POSITIVE["err"] + 8, abs=1e-9)
    assert second_low["code_err_lsb"] == pytest.approx(POSITIVE["err"] + 8, abs=1e-9)
    assert first_low["code_err_second"] == pytest.approx(POSITIVE["err"], abs=1e-9)
    assert second_low["code_err_first"] == pytest.approx(POSITIVE["err"], abs=1e-9)


def run_post(tmp_path, log_text, vdiff="1.3024", vref="1.4"):
    (tmp_path / "run.log").write_text(log_text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDIFF=vdiff, SIGNOFF_VREF=vref,
                       PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "phomlesar.convert_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_figures_with_the_model_gap(tmp_path, monkeypatch):
    # the model's code stands in for the block simulations, which need the kit
    (tmp_path / "run.log").write_text((CASES / "convert_pos.log").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDIFF", "1.3024")
    monkeypatch.setenv("SIGNOFF_VREF", "1.4")
    monkeypatch.setattr(convert_post, "run_model", lambda directory, vdiff, vref: 988.703125)
    figures = convert_post.from_environment(convert_post.codes.run_log())
    assert figures["code_d_first"] == 988
    assert figures["code_x_second"] == 987.296875
    assert figures["code_err_lsb"] == pytest.approx(POSITIVE["err"], abs=1e-6)
    assert figures["model_gap_lsb"] == pytest.approx(1.40625)


def test_command_fails_without_the_run_deck(tmp_path):
    result = run_post(tmp_path, (CASES / "convert_pos.log").read_text())
    assert result.returncode != 0
    assert result.stdout == ""
    assert "run.sp" in result.stderr


@pytest.mark.parametrize("log_text", [
    edit("first_dout7 ", ""),
    edit("second_dout7 ", ""),
    edit("vdd_v ", ""),
    edit("second_ones0 ", " .meas tran second_ones0 find v(xdut.ones0) at=2.2u failed!"),
    edit("first_dsar3 ", "first_dsar3         =  1.8.0e+00"),
    edit("second_dout0 ", "second_dout0        =  9.000000e-01"),
    edit("first_dvalid ", "first_dvalid        =  0.000000e+00"),
    edit("second_dvalid ", "second_dvalid       =  0.000000e+00"),
    "",
])
def test_command_fails_on_bad_input(tmp_path, log_text):
    result = run_post(tmp_path, log_text)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "convert_post:" in result.stderr


@pytest.mark.parametrize("vdiff, vref", [("", "1.4"), ("1.30x", "1.4"), ("1.3024", "0")])
def test_command_fails_on_bad_environment(tmp_path, vdiff, vref):
    result = run_post(tmp_path, (CASES / "convert_pos.log").read_text(), vdiff=vdiff, vref=vref)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_log(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "absent"), SIGNOFF_VDIFF="0", SIGNOFF_VREF="1.4",
                       PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "phomlesar.convert_post"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("frame", ["first", "second"])
def test_dvalid_low_raises(frame):
    with pytest.raises(ReadError, match=f"{frame}_dvalid"):
        convert_post.convert(edit(f"{frame}_dvalid ", f"{frame}_dvalid = 0.0"), 1.3024, 1.4)
