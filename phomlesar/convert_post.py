from phomlesar import codes
from phomlesar.codes import ReadError

FRAMES = ("first", "second")
FRAME_RESULTS = ["code_d", "ones_k", "code_x", "code_err"]
RESULT_NAMES = ([f"{name}_{frame}" for frame in FRAMES for name in FRAME_RESULTS]
                + ["code_ideal", "code_err_lsb"])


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


def from_environment(log_text):
    return convert(log_text, codes.environment_number("SIGNOFF_VDIFF"), codes.environment_number("SIGNOFF_VREF"))


if __name__ == "__main__":
    raise SystemExit(codes.post_main("convert_post", from_environment))
