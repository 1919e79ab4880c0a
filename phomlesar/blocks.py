"""Block simulations that feed the model, run from the benches' own decks."""

import math
import os
import subprocess
from pathlib import Path

from phomlesar import codes, estimator
from phomlesar.cdac_mm_post import read_steps
from phomlesar.codes import ReadError
from phomlesar.model import Blocks

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CELLS_INCLUDE = ".include cells.spice"

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def deck_body(bench, folder=BENCHES):
    """A bench deck without its title line, with its own includes made absolute, since the model
    runs it from another folder."""
    text = codes.read_text(folder / f"{bench}.sp")
    title, _, body = text.partition("\n")
    if not title.strip() or ".end" not in body:
        raise ReadError(f"benches/{bench}.sp has no title line or no .end")
    lines = []
    for line in body.split("\n"):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            included = (folder / words[1]).resolve()
            if not included.is_file():
                raise ReadError(f"benches/{bench}.sp includes {words[1]}, which is missing")
            line = f".include {included}"
        lines.append(line)
    return "\n".join(lines)


def run_header(run_deck):
    """The model, corner and parameter lines of a signoff run deck, up to where it includes its cells."""
    lines = codes.read_text(run_deck).splitlines()
    if lines.count(CELLS_INCLUDE) != 1:
        raise ReadError(f"{run_deck} does not include its cells exactly once")
    return "\n".join(lines[1:lines.index(CELLS_INCLUDE)])


def with_parameters(body, parameters):
    """The deck body with .param lines before its .end, where they override the deck's defaults."""
    if not parameters:
        return body
    head, end, tail = body.rpartition("\n.end")
    if not end or tail.strip():
        raise ReadError("a deck body must close with .end")
    lines = [f".param {name}={value:.9g}" for name, value in parameters.items()]
    return "\n".join([head, *lines, ".end", ""])


def simulate(bench, header, netlist, directory, parameters=None):
    """Run one bench deck on the given header and cells; return what ngspice printed."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(SPICE_INIT)
    deck = directory / f"{bench}.sp"
    log = directory / f"{bench}.log"
    deck.write_text("\n".join([f"{bench} for the model", header, f".include {Path(netlist).resolve()}",
                               with_parameters(deck_body(bench), parameters)]))

    # ngspice can end with status 0 after an error, so a figure that is missing fails the read too
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=directory,
                            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = codes.read_text(log)
    if result.returncode != 0:
        raise ReadError(f"ngspice ended with status {result.returncode} on {deck}")
    return text


def cdac_figures(text):
    p_steps, n_steps = read_steps(text)
    caps = codes.read_figures(text, ["top_cap_p", "top_cap_n"])
    if not all(1e-12 < cap < 1e-10 for cap in caps.values()):
        raise ReadError(f"top-plate capacitances {caps} lie outside 1 to 100 pF")
    return p_steps, n_steps, (caps["top_cap_p"] + caps["top_cap_n"]) / 2


def noise_figures(text):
    figures = codes.read_figures(text, ["sigma_mv", "slow_sigma_mv"])
    if not all(value > 0 for value in figures.values()):
        raise ReadError(f"comparator noise {figures} is not positive")
    return figures["sigma_mv"] * 1e-3, figures["slow_sigma_mv"] * 1e-3


# the decision time is printed last, so reading it shows that the deck ran to its end
MEMORY_FIGURES = ["threshold_zero_mv", "threshold_one_mv", "offset_mv", "hysteresis_mv", "drift_lsb",
                  "t_decide_small_ns"]


def memory_figures(text):
    """Offset, hysteresis and held-residue drift, in volts at the comparator input."""
    figures = codes.read_figures(text, MEMORY_FIGURES)

    # the deck derives the offset and the hysteresis from the two thresholds, so a mismatch
    # means the log was cut or mixed with another run's
    zero, one = figures["threshold_zero_mv"], figures["threshold_one_mv"]
    if not (math.isclose(figures["offset_mv"], (zero + one) / 2, rel_tol=0, abs_tol=1e-6)
            and math.isclose(figures["hysteresis_mv"], one - zero, rel_tol=0, abs_tol=1e-6)):
        raise ReadError(f"offset {figures['offset_mv']} mV and hysteresis {figures['hysteresis_mv']} mV "
                        f"do not follow from the thresholds {zero} mV and {one} mV")
    return figures["offset_mv"] * 1e-3, figures["hysteresis_mv"] * 1e-3, figures["drift_lsb"] * estimator.LSB


def simulate_blocks(header, netlist, directory, temp_c, vref, noise=True, search=None):
    """Block figures at one corner and sample: CDAC steps and top-plate capacitance, comparator
    offset, memory and noise. The threshold search takes the deck's own bracket unless `search`
    sets it. Noise left out is zero, which only a noiseless model may use."""
    directory = Path(directory)
    p_steps, n_steps, top_cap = cdac_figures(simulate("cdac_mm", header, netlist, directory))
    sigma = slow_sigma = 0.0
    offset_v, hysteresis_v, drift_v = memory_figures(simulate("comp_memory", header, netlist, directory,
                                                              search))

    # noise where the held residue puts the comparator: at its own offset
    if noise:
        sigma, slow_sigma = noise_figures(simulate("comp_noise", header, netlist, directory,
                                                   {"offset_in": offset_v}))
    return Blocks(p_steps, n_steps, offset_v, hysteresis_v, drift_v, sigma, slow_sigma, top_cap, temp_c, vref)


def environment_header():
    """Header and cells that signoff gives a command bench."""
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name, "").strip()
        if not value:
            raise ReadError(f"{name} is not set")
        paths.append(Path(value))
    header, netlist, directory = paths
    return codes.read_text(header), netlist, directory
