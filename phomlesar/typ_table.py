"""Prints the codes of a convert run folder against their ideal values."""

import os
import re
import sys

from phomlesar import codes
from phomlesar.convert_post import FRAMES, GAP_NAMES, RESULT_NAMES
from phomlesar.codes import ReadError

RUN_FOLDER = re.compile(r"^(?P<corner>[a-z_]+)_vdiff_(?P<vdiff>[-+0-9.eE]+)$")


def read_runs(bench_folder):
    try:
        entries = sorted(os.listdir(bench_folder))
    except OSError as error:
        raise ReadError(f"cannot list {bench_folder}: {error.strerror}") from None

    rows = []
    for entry in entries:
        match = RUN_FOLDER.match(entry)
        if not match:
            continue
        text = codes.read_text(os.path.join(bench_folder, entry, "post.log"))
        figures = codes.read_figures(text, RESULT_NAMES + GAP_NAMES)
        vdiff = codes.parse_number(match.group("vdiff"), entry)
        rows.append((match.group("corner"), vdiff, figures))

    if not rows:
        raise ReadError(f"no convert runs in {bench_folder}")
    return sorted(rows, key=lambda row: (row[0], row[1]))


def format_table(rows):
    lines = ["corner   vdiff (V)  frame      D   k          X      ideal  error (LSB)      model  gap (LSB)"]
    for corner, vdiff, figures in rows:
        for frame in FRAMES:
            lines.append(f"{corner:8s} {vdiff:9.4f}  {frame:6s} {figures['code_d_' + frame]:6.0f} "
                         f"{figures['ones_k_' + frame]:3.0f} {figures['code_x_' + frame]:10.4f} "
                         f"{figures['code_ideal']:10.4f} {figures['code_err_' + frame]:12.4f} "
                         f"{figures['code_model']:10.4f} {abs(figures['code_x_' + frame] - figures['code_model']):10.4f}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m phomlesar.typ_table SPEC_FOLDER/convert", file=sys.stderr)
        return 2
    try:
        print(format_table(read_runs(argv[1])))
    except ReadError as error:
        print(f"typ_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv))
