from phomlesar import codes

# worst_frame numbers the deck's ripple frames from 1 in this order, and of equal shifts it
# gives the first.
RIPPLE_FRAMES = ("cycle3_rising", "cycle3_falling", "cycle4_rising", "cycle4_falling",
                 "sampling_rising", "sampling_falling")


def shift(log_text, vdd):
    clean = codes.read_frame(log_text, "clean_", vdd)
    result = {"code_clean": clean}
    worst_frame, worst_shift = 0, -1.0
    for number, frame in enumerate(RIPPLE_FRAMES, start=1):
        code = codes.read_frame(log_text, f"{frame}_", vdd)
        result[f"code_{frame}"] = code
        if abs(code - clean) > worst_shift:
            worst_frame, worst_shift = number, abs(code - clean)

    result["code_shift_lsb"] = worst_shift
    result["worst_frame"] = worst_frame
    return result


if __name__ == "__main__":
    raise SystemExit(codes.post_main(
        "psrr_post", lambda text: shift(text, codes.environment_number("SIGNOFF_VDD"))))
