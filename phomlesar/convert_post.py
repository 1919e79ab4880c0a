from pathlib import Path

from phomlesar import blocks, codes, model
from phomlesar.codes import ReadError

FRAMES = ("first", "second")
FRAME_RESULTS = ["code_d", "ones_k", "code_x", "code_err"]
RESULT_NAMES = ([f"{name}_{frame}" for frame in FRAMES for name in FRAME_RESULTS]
                + ["code_ideal", "code_err_lsb"])
GAP_NAMES = ["code_model", "model_gap_lsb"]


def figure_names():
    names = ["vdd_v"]
    for frame in FRAMES:
        bits = (codes.bit_names("dout", codes.DOUT_BITS) + ["dvalid"]
                + codes.bit_names("dsar", codes.SAR_BITS) + codes.bit_names("ones", codes.ONES_BITS))
        names += [f"{frame}_{name}" for name in bits]
    return names


def frame_result(figures, frame, vdd, ideal):
    prefix = f"{frame}_"
    plain = {name[len(prefix):]: value for name, value in figures.items() if name.startswith(prefix)}
    if codes.logic_level(f"{frame}_dvalid", plain["dvalid"], vdd) != 1:
        raise ReadError(f"{frame}_dvalid is low at the read time")
    x = codes.decode_x(plain, vdd)
    return {f"code_d_{frame}": codes.decode_d(plain, vdd), f"ones_k_{frame}": codes.decode_k(plain, vdd),
            f"code_x_{frame}": x, f"code_err_{frame}": abs(x - ideal)}


def convert(log_text, vdiff, vref):
    """Both frames' codes and errors, and the worse error of the two."""
    if not vref > 0:
        raise ReadError(f"vref = {vref} is not positive")
    figures = codes.read_figures(log_text, figure_names())
    vdd = figures["vdd_v"]
    ideal = codes.ideal_code(vdiff, vref)

    result = {}
    for frame in FRAMES:
        result.update(frame_result(figures, frame, vdd, ideal))
    result["code_ideal"] = ideal
    result["code_err_lsb"] = max(result[f"code_err_{frame}"] for frame in FRAMES)
    return {name: result[name] for name in RESULT_NAMES}


def model_gap(result, code_model):
    """The model's noiseless code against the transistors', the worse of the two frames."""
    gap = max(abs(result[f"code_x_{frame}"] - code_model) for frame in FRAMES)
    return {"code_model": code_model, "model_gap_lsb": gap}


# Without mismatch the comparator thresholds lie a fraction of a millivolt from zero, so their
# search starts from a narrow bracket. It must be fine, because a level 0.09 LSB from a threshold
# turns every repeat over when the threshold moves 0.25 mV.
OFFSET_SEARCH = {"offset_span": 1e-3, "offset_step": 10e-6}


def run_model(directory, vdiff, vref):
    """The noiseless model at this run's corner, its blocks simulated from the run's own header and cells."""
    header = blocks.run_header(directory / "run.sp")
    parts = blocks.simulate_blocks(header, directory / "cells.spice", directory / "model",
                                   codes.environment_number("SIGNOFF_TEMP"), vref,
                                   noise=False, search=OFFSET_SEARCH)
    return model.noiseless_code(vdiff, parts)


def from_environment(log_text):
    vdiff = codes.environment_number("SIGNOFF_VDIFF")
    vref = codes.environment_number("SIGNOFF_VREF")
    result = convert(log_text, vdiff, vref)
    directory = Path(codes.environment_text("SIGNOFF_DIR"))
    result.update(model_gap(result, run_model(directory, vdiff, vref)))
    return result


if __name__ == "__main__":
    raise SystemExit(codes.post_main("convert_post", from_environment))
