"""The model bench's runs as it leaves them, one model.json a corner and mismatch sample."""

import dataclasses
import json
import math
import re
from pathlib import Path

from phomlesar import codes, model
from phomlesar.codes import ReadError

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z_]+)_sample_(?P<sample>\d+)$")
RUN_FILE = "model.json"


@dataclasses.dataclass(frozen=True)
class Run:
    corner: str
    sample: int
    blocks: model.Blocks
    seed: list
    points: int
    figures: dict


def saved_blocks(blocks):
    """The fields of Blocks as model.json keeps them."""
    saved = {}
    for field in dataclasses.fields(model.Blocks):
        value = getattr(blocks, field.name)
        saved[field.name] = value.tolist() if hasattr(value, "tolist") else value
    return saved


def read_blocks(saved):
    """Blocks from a saved record. A field with a default may be absent from an older record."""
    values = {}
    for field in dataclasses.fields(model.Blocks):
        if field.name in saved:
            values[field.name] = saved[field.name]
        elif field.default is dataclasses.MISSING:
            raise ReadError(f"no {field.name}")
    return model.Blocks(**values)


def read_run(folder):
    """One run folder such as ss_cold_sample_5; a missing or garbled record is a ReadError."""
    folder = Path(folder)
    match = RUN_FOLDER.match(folder.name)
    if not match:
        raise ReadError(f"{folder} is not named CORNER_sample_N")
    corner, sample = match.group("corner"), int(match.group("sample"))
    path = folder / RUN_FILE
    try:
        saved = json.loads(codes.read_text(path))
        blocks = read_blocks(saved)
        figures = {name: float(value) for name, value in saved["figures"].items()}
        if not all(math.isfinite(value) for value in figures.values()):
            raise ReadError(f"a figure is not finite in {figures}")
        run = Run(corner, sample, blocks, saved["seed"], int(saved["points"]), figures)
        if (saved["corner"], saved["sample"]) != (corner, sample):
            raise ReadError(f"it holds {saved['corner']} sample {saved['sample']}")
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise ReadError(f"{path}: {error}") from None
    return run


def read_runs(bench_folder, corners=CORNERS):
    """{corner: [Run]} in sample order, from every run folder of the model bench."""
    folder = Path(bench_folder)
    if not folder.is_dir():
        raise ReadError(f"{bench_folder} is not a folder")
    runs = {}
    for run_folder in sorted(folder.iterdir()):
        if run_folder.is_dir() and RUN_FOLDER.match(run_folder.name):
            run = read_run(run_folder)
            runs.setdefault(run.corner, []).append(run)
    missing = [corner for corner in corners if corner not in runs]
    if missing:
        raise ReadError(f"no model runs at {', '.join(missing)} in {bench_folder}")
    return {corner: sorted(runs[corner], key=lambda run: run.sample) for corner in corners}
