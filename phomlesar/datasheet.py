"""Writes doc/datasheet.rst from the sign-off runs, the model and yield runs, and the layout."""

import argparse
import csv
import datetime
import json
import re
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from phomlesar import codes, estimator
from phomlesar.codes import ReadError

CONFIGS = ("phomlesar", "comparator", "dac")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"
LAYOUT_FIGURES = ("area_um2", "width_um", "height_um")
# drawn cells by the configuration that signs them off, each with its area and wiring
DRAWN = {"comparator": ("comparator", "vcm_bias"), "dac": ("cdac", "drivers", "bootswitch")}
LAYOUT_PICTURES = ("comparator", "cdac", "drivers", "bootswitch")
CHARACTERISTICS_HEADER = ["characteristic", "min", "typ", "max", "unit", "limit", "corners", "netlist",
                          "status"]
PINS_HEADER = ["pin", "direction", "type", "description", "min", "typ", "max", "unit"]
MODEL_RUN = re.compile(r"Made by ``(?P<command>make model[^`]*)`` on (?P<date>\d{4}-\d\d-\d\d)")

CLOCK_MHZ = 32
CYCLES = 32
RESOLUTION_BITS = 10

# a command bench prints what it computes, so what it stands on is named here
COMMAND_SOURCES = {
    "model": "model",
    "logic": "RTL in Icarus",
    "flow": "routed controller",
}

# a row without words here is named by its about text
WORDS = {
    "conversion": "Code error of eight DC inputs, worse of two frames",
    "conversion_typ": "Code error of eight DC inputs at typical",
    "model_agreement": "Model against transistors on the eight DC codes",
    "comparator_noise": "Comparator input-referred noise, sigma, .noise density over the integration window",
    "comparator_decision": "Comparator decision time at 1.4 mV overdrive",
    "supply_rejection": "Mid-scale code shift under 30 mVpp, 2 MHz supply ripple",
    "power": "Power from VDDA and VREF at 1 MS/s, negative full scale",
    "comparator_offset": "Comparator offset before trim, sigma",
    "cdac_offset": "CDAC mid-scale offset before trim, sigma",
    "sndr": "SNDR at -1 dBFS",
    "estimator_gain": "Estimator gain, SNR with over without",
    "sndr_typ": "SNDR at -1 dBFS at typical",
    "logic_bench": "Controller checks failed against its reference",
    "logic_reset": "Controller outputs unknown after reset",
    "flow_route": "Controller routing violations",
    "flow_setup": "Controller setup slack, slow corner, 5 % derate",
    "flow_hold": "Controller hold slack, fast corner, 5 % derate",
    "held_common_mode": "Held common mode against VCM at rest",
    "thin_oxide_stress": "Thin-oxide stress at the sampling nets",
    "tracking_error": "Tracking error at the sampling instant",
    "topplate_switch": "Top-plate switch resistance",
    "top_plate_gain": "Differential top-plate gain G",
    "boosted_gate_drive": "Boosted gate drive while tracking, fraction of VDDA",
    "msb_settling": "MSB trial settling error 13 ns after the edge",
    "comparator_node_stress": "Comparator latch and output node stress",
    "reset_length": "Reset length after power-up",
    "comparator_offset_40": "Comparator offset before trim, sigma of 40 samples",
    "comparator_offset_nominal": "Comparator offset without mismatch",
    "comparator_hysteresis": "Comparator hysteresis, threshold after a 1 less after a 0",
    "held_residue_drift": "Drift of the held residue over 18 repeats",
    "decision_small_overdrive": "Comparator decision time at 0.1 mV overdrive",
}

INTRODUCTION = """\
phomlesar is a 10-bit, 1 MS/s differential SAR ADC for the rail and current telemetry channel
of a power-management chip, in SKY130. It samples with bootstrapped switches on the bottom
plates of a binary MIM capacitor array and searches with a StrongARM comparator. After the ten
SAR decisions the comparator fires 18 more times on the held residue, and the count of ones k
selects T[k] = sigma_nom * inverse-normal((k + 0.5)/19) from a 19-entry table. The output X is
the SAR code D plus T[k] as a 10.6 fixed-point code. The only logic is the controller
``sar_ctrl``, which also holds the table, so the estimate costs no analog circuit.
"""

DIAGRAM = """\
 VINP -- 50 ohm -- bootswitch (P) -- BPP[10:0] --+-- cdac P array --- TOPP --+--> comparator INN
 VINN -- 50 ohm -- bootswitch (N) -- BPN[10:0] --+-- cdac N array --- TOPN --+--> comparator INP
                        ^ SAMPLE                 |        ^ TPS   ^ VCM <------ vcm_bias (from VREF)
 VREF ------------------------------------- drivers (22 tri-state, from VREF, twin shorts)
                                                 ^ DRV_EN, BPS, DP[10:0], DN[10:0]
 CLK 32 MHz ---------------------------------> sar_ctrl <--------------------- comparator OUT
                                                 |
                                                 +--> DOUT[15:0], DVALID
"""

FRAME = [
    ("reset", "SAMPLE low, TPS high, drivers on at mid-scale, comparator off"),
    ("leaving reset", "one cycle with the drivers off and the bottom-plate twins shorted, as cycle 31"),
    ("0 to 2", "SAMPLE high, the bottom plates track the input, the top plates sit on VCM"),
    ("2", "TPS falls, the sampling instant, after 62.5 ns of tracking"),
    ("2.5", "SAMPLE falls"),
    ("3 to 12", "ten decisions from bit 9 to bit 0, each compared while CLK is low"),
    ("13", "final code D with the P-side dummy raised, so the residue lies in [-0.5, 0.5) LSB"),
    ("13 to 30", "18 comparisons of the held residue, ones counted"),
    ("31", "drivers off, then BPS shorts each P bottom plate to its N twin, and X is computed"),
    ("next 0", "DOUT and DVALID change on the rising edge"),
]

CHANGES = f"""\
phomlesar starts from the 65 nm converter of A. Jayaraj, S. T. Chandrasekaran, A. Ganesh,
I. Banerjee and A. Sanyal, "Maximum Likelihood Estimation Based SAR ADC" (Sections II and III),
which samples at 1.28 MS/s from 1 V with 4.8 fF metal-on-metal units, 2.4 pF a DAC and a
comparator of 250 uV noise. Four things change.

MIM units in place of MOM
    SKY130's cap_mim_m3_1 gives about 2 fF/um2 with a mismatch of 4.7e-3/sqrt(area), so a
    15 fF unit (2.6 um drawn) keeps the 10-bit array linear without calibration. Each side
    holds 15.4 pF, which makes kT/C noise negligible (27 uV at 125 C) and sets the sampling
    switch and driver sizes.

1.8 V headroom
    VREF is 1.4 V below a 1.62 to 1.98 V supply. The sampling switches are bootstrapped
    thick-oxide devices, the top-plate switches are thick oxide with a doubled gate, and every
    device that can see more than 1.98 V is thick oxide.

Comparator noise retargeted to the new LSB
    The LSB is 2.73 mV differential, so the comparator is sized for a sigma of about 1 mV (0.37
    LSB, close to the published 0.4 LSB), not 250 uV. VCM comes from a replica of the input
    device biased from VREF, which keeps the input pair at a near-constant overdrive over the
    corners. The table is computed for the nominal sigma of {estimator.SIGMA_NOM_MV:g} mV.

A wider corner range
    The design is held at slow and fast process from -40 to 125 C and 1.62 to 1.98 V, against
    -40 to 80 C and a 10 % supply range in the published work. The estimator's gain is judged
    by the model at every corner with that corner's own noise.

The controller adds the ones count, the table and the adder on chip, which the published test
chip left off chip.
"""


@dataclass(frozen=True)
class Value:
    corner: str
    conditions: str
    statistic: str
    sample: int | None
    number: float
    netlist: str


@dataclass(frozen=True)
class Characteristic:
    name: str
    text: str
    corners: str
    least: str
    typical: str
    greatest: str
    unit: str
    limit: str
    source: str
    status: str
    worst: Value


@dataclass(frozen=True)
class Conditions:
    vdd: tuple
    temperature: tuple
    vref: float


# configurations

def load_config(path):
    """One configuration with the file it includes: lists add up, tables merge."""
    try:
        config = tomllib.loads(codes.read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise ReadError(f"{path}: {error}") from None
    included = config.pop("include", None)
    if not included:
        return config
    merged = load_config(Path(path).parent.parent / included)
    for key, value in config.items():
        if isinstance(value, list):
            merged[key] = merged.get(key, []) + value
        elif isinstance(value, dict):
            merged[key] = merged.get(key, {}) | value
        else:
            merged[key] = value
    return merged


def spec_rows(config_paths):
    """{name: row} of every [[spec]] row in the configurations and the files they include."""
    rows = {}
    for path in config_paths:
        for row in load_config(path).get("spec", []):
            rows[row["name"]] = row
    return rows


def row_names(config_paths):
    """{about: name} of every [[spec]] row in the configurations and the files they include."""
    return {row.get("about", name): name for name, row in spec_rows(config_paths).items()}


def conditions(config):
    """Supply and temperature ranges with their typical values, and the reference, from the corners."""
    corners = config.get("corner", [])
    typical = [corner for corner in corners if corner.get("name") == TYPICAL]
    if len(typical) != 1:
        raise ReadError(f"the configuration has {len(typical)} corners named {TYPICAL}")
    try:
        vdd = [float(corner["vdd"]) for corner in corners]
        temperature = [float(corner["temp"]) for corner in corners]
        vref = {float(corner["params"]["vref"]) for corner in corners}
    except (KeyError, TypeError, ValueError) as error:
        raise ReadError(f"a corner has no vdd, temp or vref ({error})") from None
    if len(vref) != 1:
        raise ReadError(f"the corners set vref to {sorted(vref)}, not one value")
    return Conditions((min(vdd), float(typical[0]["vdd"]), max(vdd)),
                      (min(temperature), float(typical[0]["temp"]), max(temperature)), vref.pop())


def extracted_cells(config):
    library = config.get("library", {})
    if "layout" in library:
        return set(library.get("cells", []))
    return {cell["name"] for cell in config.get("cell", []) if "layout" in cell}


def expected_corners(config, row):
    """The corners that signoff runs a row at: its own, the typical one for samples, else all."""
    if row.get("corners"):
        return list(row["corners"])
    if row.get("samples"):
        typical = [corner["name"] for corner in config.get("corner", []) if corner.get("process") == TYPICAL]
        if not typical:
            raise ReadError(f"row {row['name']} has samples but the configuration has no typical corner")
        return typical[:1]
    return [corner["name"] for corner in config.get("corner", [])]


# decks

def spice_lines(text):
    """Lines with continuations joined, comments and control blocks left out."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    lines, control = [], False
    for line in joined:
        lowered = line.lower()
        if lowered.startswith(".control"):
            control = True
        elif lowered.startswith(".endc"):
            control = False
        elif not control:
            lines.append(line)
    return lines


def read_subcircuits(path, top, subcircuits, deck=True):
    """Fills {subcircuit: instanced names} and the names instanced at the top of a deck and its includes."""
    current = top
    lines = spice_lines(codes.read_text(path))

    # a deck's first line is its title, whatever it holds
    for line in lines[1:] if deck else lines:
        parts = line.split()
        keyword = parts[0].lower()
        if keyword in (".include", ".inc") and len(parts) > 1:
            read_subcircuits(Path(path).parent / parts[1].strip("'\""), top, subcircuits, deck=False)
        elif keyword == ".subckt" and len(parts) > 1:
            current = subcircuits.setdefault(parts[1].lower(), set())
        elif keyword == ".ends":
            current = top
        elif keyword.startswith("x"):
            names = [word for word in re.sub(r"\{[^}]*\}", " ", line).split()[1:]
                     if "=" not in word and not word.endswith(":")]
            if not names:
                raise ReadError(f"{path}: instance without a subcircuit: {line!r}")
            current.add(names[-1].lower())


def deck_cells(deck, cells):
    """The cells of the library that a deck reaches through its instances and includes."""
    top, subcircuits = set(), {}
    read_subcircuits(deck, top, subcircuits)
    reached, waiting = set(), list(top)
    while waiting:
        name = waiting.pop()
        if name not in reached:
            reached.add(name)
            waiting += subcircuits.get(name, ())
    return [cell for cell in cells if cell.lower() in reached]


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def netlist_text(cells, extracted):
    drawn = [cell for cell in cells if cell in extracted]
    if len(drawn) == len(cells):
        return "extracted layout"
    if not drawn:
        return "schematic"
    return f"schematic, {words(drawn)} extracted"


def source_text(config, root, row, values):
    """What a row's figure stands on: the model, the schematic or the extracted layout."""
    bench_name = row["figure"].split(".")[0]
    cells = config.get("library", {}).get("cells", [])
    if bench_name in cells and row["figure"].split(".")[-1] in LAYOUT_FIGURES:
        return "layout"
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    if bench_name not in benches:
        raise ReadError(f"row {row['name']}: no bench {bench_name} in the configuration")
    bench = benches[bench_name]
    extracted = extracted_cells(config)
    if values and all(value.netlist == "schematic" for value in values):
        extracted = set()
    if "command" in bench:
        if bench_name not in COMMAND_SOURCES:
            raise ReadError(f"command bench {bench_name} has no entry in COMMAND_SOURCES")
        used = bench.get("cell", [])
        used = [used] if isinstance(used, str) else used
        if not used:
            return COMMAND_SOURCES[bench_name]
        return f"{COMMAND_SOURCES[bench_name]} ({netlist_text(used, extracted)})"
    used = deck_cells(root / bench["deck"], cells)
    if not used:
        raise ReadError(f"bench {bench_name}: {bench['deck']} instantiates no cell of the library")
    return netlist_text(used, extracted)


# run folders

def read_table(path):
    """Rows of a sign-off table.md as dictionaries keyed by its header."""
    rows = []
    lines = [line for line in codes.read_text(path).splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise ReadError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_HEADER:
        raise ReadError(f"{path}: unexpected header {header}")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ReadError(f"{path}: garbled row {line!r}")
        rows.append(dict(zip(header, cells)))
    return rows


def parse_where(where):
    """Corner, conditions, statistic and sample of a place such as 'tt vdiff=0.1 sample 3'."""
    head, _, statistic = where.partition(", ")
    parts = head.split()
    if not parts:
        raise ReadError(f"place {where!r} names no corner")
    corner, rest, sample = parts[0], parts[1:], None
    if len(rest) >= 2 and rest[-2] == "sample":
        if not rest[-1].isdigit():
            raise ReadError(f"place {where!r} has no sample number")
        sample, rest = int(rest[-1]), rest[:-2]
    if any("=" not in part for part in rest):
        raise ReadError(f"place {where!r} is garbled")
    return corner, " ".join(rest), statistic, sample


def read_values(path, rows):
    """{row name: [Value]} from a run's values.csv, every row and unit checked against the configuration."""
    lines = list(csv.reader(codes.read_text(path).splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise ReadError(f"{path}: unexpected header {lines[0] if lines else 'none'}")
    values = {}
    for line in lines[1:]:
        if len(line) != len(VALUES_HEADER):
            raise ReadError(f"{path}: garbled line {line}")
        name, where, text, unit, netlist = line
        if name not in rows:
            raise ReadError(f"{path}: row {name!r} is not in the configuration")
        if unit != rows[name].get("unit", ""):
            raise ReadError(f"{path}: row {name} in {unit!r}, the configuration says {rows[name].get('unit', '')!r}")
        number = codes.parse_number(text, f"{path}: {name} at {where}")
        values.setdefault(name, []).append(Value(*parse_where(where), number, netlist))
    return values


def read_status(path, rows):
    """{row name: status} from a run's table.md."""
    names = {row.get("about", name): name for name, row in rows.items()}
    status = {}
    for line in read_table(path):
        about = line["Row"].replace(r"\|", "|")
        if about not in names:
            raise ReadError(f"{path}: row {line['Row']!r} is not in the configuration")
        status[names[about]] = line["Status"]
    return status


def pending_items(path):
    items = []
    for line in codes.read_text(path).splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            items.append((key, reason.strip()))
    return items


def open_rows(path):
    """{configuration: row names} of the spec rows in the pending list."""
    rows = {}
    for key, _ in pending_items(path):
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            rows.setdefault(parts[0], set()).add(parts[2])
    return rows


def read_report(path):
    try:
        report = json.loads(codes.read_text(path))
    except json.JSONDecodeError as error:
        raise ReadError(f"{path}: {error}") from None
    if not isinstance(report, dict):
        raise ReadError(f"{path} holds no report")
    return report


def stamp(path):
    try:
        seconds = Path(path).stat().st_mtime
    except OSError as error:
        raise ReadError(f"cannot read {path}: {error.strerror}") from None
    moment = datetime.datetime.fromtimestamp(seconds, datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")


def model_run(table_text, path):
    match = MODEL_RUN.search(" ".join(table_text.split()))
    if not match:
        raise ReadError(f"{path} does not name the make model run it comes from")
    return f"``{match['command']}`` of {match['date']}"


# figures

def margin(row, number):
    """Room to the row's limits, the least room first; with no limit the largest figure counts as worst."""
    bars = [sign * (number - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row]
    return min(bars) if bars else -number


def worst(row, values):
    return min(values, key=lambda value: (margin(row, value.number), value.number))


def typical_value(row, values):
    """The tt figure: the mean over mismatch samples, and the worst over conditions where there are several."""
    groups = {}
    for value in values:
        if value.corner == TYPICAL:
            groups.setdefault((value.conditions, value.statistic), []).append(value)
    figures = []
    for group in groups.values():
        if all(value.sample is not None for value in group):
            figures.append(Value(TYPICAL, group[0].conditions, group[0].statistic, None,
                                 statistics.fmean(value.number for value in group), group[0].netlist))
        else:
            figures.append(worst(row, group))
    return worst(row, figures).number if figures else None


def number_text(number):
    return f"{number:.5g}"


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    elif "max" in row:
        text = f"at most {row['max']:g}"
    else:
        text = "none"
    return text + " (stretch)" * bool(row.get("stretch"))


def corners_text(config, row, values, expected):
    bench_name = row["figure"].split(".")[0]
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    every = [corner["name"] for corner in config.get("corner", [])]
    if benches.get(bench_name, {}).get("no_corners"):
        text = "no corner"
    elif expected == every and len(every) > 1:
        text = "every corner"
    else:
        text = ", ".join(expected)
    summaries = sorted({value.statistic for value in values if value.statistic})
    samples = {value.sample for value in values if value.sample is not None}
    if summaries:
        text += ", " + ", ".join(summaries)
    elif samples:
        text += f", {len(samples)} samples"
    return text


def characteristic(config, root, row, values, status, pending, run):
    """One row's figures; a row that the run left without a figure, or short of a corner, fails."""
    name = row["name"]
    if not values:
        raise ReadError(f"{run}: row {name} has no figure (status {status!r})")
    expected = expected_corners(config, row)
    beyond = beyond_corners(values, expected)
    if beyond:
        raise ReadError(f"{run}: row {name} was judged at {', '.join(beyond)}, beyond its own corners")
    missing = [corner for corner in expected if corner not in {value.corner for value in values}]
    if missing:
        raise ReadError(f"{run}: row {name} has no figure at {', '.join(missing)}")

    typical = typical_value(row, values)
    if row["name"] in pending:
        status += ", open"
    return Characteristic(name, WORDS.get(name, row.get("about", name)), corners_text(config, row, values, expected),
                          number_text(min(value.number for value in values)),
                          "" if typical is None else number_text(typical),
                          number_text(max(value.number for value in values)), row.get("unit", ""),
                          limit_text(row), source_text(config, root, row, values), status, worst(row, values))


def beyond_corners(values, expected):
    return sorted({value.corner for value in values} - set(expected))


def run_characteristics(config, root, folder, pending, only_listed=False, left_out=None):
    """A Characteristic for each row of a configuration from one run folder's values and table.

    only_listed keeps the rows in the run's table, for a run of a few benches. signoff sim judges a
    row at every corner that it is given, so a row that such a run took beyond its own corners is
    named in left_out instead."""
    rows = {row["name"]: row for row in config.get("spec", [])}
    values = read_values(Path(folder) / "spec" / "values.csv", rows)
    status = read_status(Path(folder) / "spec" / "table.md", rows)
    missing = [name for name in values if name not in status]
    if missing:
        raise ReadError(f"{folder}: rows {', '.join(missing)} have values but no line in table.md")
    if not only_listed:
        absent = [name for name in rows if name not in status]
        if absent:
            raise ReadError(f"{folder}: the run has no line for rows {', '.join(absent)}, so it is older than "
                            "the configuration")
    result = []
    for name, row in rows.items():
        if name not in status:
            continue
        if left_out is not None and beyond_corners(values.get(name, []), expected_corners(config, row)):
            left_out.append(name)
            continue
        result.append(characteristic(config, root, row, values.get(name, []), status[name], pending, folder))
    return result


def characteristics(signoff_folder, config_folder, pending_path=None):
    """{configuration: (run date, [Characteristic])} from the last signoff run of each configuration."""
    pending = open_rows(pending_path) if pending_path else {}
    root = Path(config_folder).parent
    result = {}
    for name in CONFIGS:
        folder = Path(signoff_folder) / name
        report = read_report(folder / "report.json")
        if report.get("release") or report.get("verdict") not in ("PASS", "OPEN"):
            raise ReadError(f"{folder}: verdict {report.get('verdict')} is not that of a whole run")
        config = load_config(Path(config_folder) / f"{name}.toml")
        result[name] = (stamp(folder / "report.json"),
                        run_characteristics(config, root, folder, pending.get(name, set())))
    return result


def find(rows, name):
    for row in rows:
        if row.name == name:
            return row
    raise ReadError(f"the configuration has no row {name}")


# text

def paragraph(text):
    return textwrap.fill(text, width=96)


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return "\n".join(lines)


def characteristics_table(rows):
    return rst_table(CHARACTERISTICS_HEADER, [
        [row.text, row.least, row.typical, row.greatest, row.unit, row.limit, row.corners, row.source, row.status]
        for row in rows])


def heading(text, underline):
    return [text, underline * len(text), ""]


def volts(number):
    return f"{number:g}"


def pins(limits, reset):
    vdd_low, vdd_typical, vdd_high = limits.vdd
    vref = limits.vref
    return [
        ["VDDA", "input", "power", "analog supply", volts(vdd_low), volts(vdd_typical), volts(vdd_high), "V"],
        ["VSSA", "input", "ground", "analog ground", "", "0", "", "V"],
        ["VREF", "input", "power", "reference for the bottom-plate drivers and the VCM replica", "",
         volts(vref), "", "V"],
        ["VINP, VINN", "input", "analog", "each input, driven through 50 ohm with 1 ns edges", "0",
         volts(vref / 2), volts(vref), "V"],
        ["VINP - VINN", "input", "analog", f"differential input, {volts(2 * vref)} Vpp full scale",
         volts(-vref), "0", volts(vref), "V"],
        ["CLK", "input", "digital", f"clock, {CYCLES} cycles a conversion", "", str(CLOCK_MHZ), "", "MHz"],
        ["RST_N", "input", "digital", "asynchronous reset, active low, and its low time after power-up",
         f"{reset.worst.number:.0f}", "", "", "cycles"],
        ["DOUT[15:0]", "output", "digital", "X as unsigned 10.6 fixed point", "0", "",
         f"{estimator.CODE_MAX:g}", "LSB"],
        ["DVALID", "output", "digital", "high for one cycle when DOUT changes", "", "", "", ""],
    ]


def operating(limits):
    low, typical, high = limits.temperature
    return [
        ["Resolution", "", str(RESOLUTION_BITS), "", "bit"],
        ["Fraction bits of the estimate", "", str(estimator.FRACTION_BITS), "", "bit"],
        ["Conversion rate", "", f"{CLOCK_MHZ / CYCLES:g}", "", "MS/s"],
        ["Temperature", f"{low:g}", f"{typical:g}", f"{high:g}", "C"],
        ["Supply VDDA", *(volts(number) for number in limits.vdd), "V"],
        ["Reference VREF", "", volts(limits.vref), "", "V"],
        ["LSB, differential", "", f"{codes.lsb(limits.vref) * 1e3:.6g}", "", "mV"],
    ]


def reset_text(row):
    return (f"RST_N must be held low for at least {row.worst.number:.0f} clock cycles after VDDA and VREF reach "
            f"their final values ({row.worst.corner}, the worst corner of the power-up bench). The first "
            "conversion after reset is valid.")


def left_out_text(names):
    if not names:
        return ""
    plural = len(names) > 1
    return (f" The row{'s' if plural else ''} {words(f'``{name}``' for name in names)} of fewer corners "
            f"{'are' if plural else 'is'} left out, because ``signoff sim`` judges a row at every corner of its "
            "run and ``make yield`` runs the model at all of them. Yield over mismatch gives the samples of "
            "each corner.")


def layout_figures(signoff_folder):
    """{cell: (area in um2, wiring in fF)} from the reports of the configurations that draw them."""
    result = {}
    for config, cells in DRAWN.items():
        figures = read_report(Path(signoff_folder) / config / "report.json").get("figures", {})
        for cell in cells:
            numbers = [figures.get(f"{cell}.{name}") for name in ("area_um2", "wiring_fF")]
            if not all(isinstance(number, (int, float)) and not isinstance(number, bool) for number in numbers):
                raise ReadError(f"the {config} report has no area or wiring figure of {cell}")
            result[cell] = tuple(numbers)
    return result


def check_files(folder, names):
    for name in names:
        if not (Path(folder) / name).is_file():
            raise ReadError(f"{Path(folder) / name} is missing")


def write(args):
    runs = characteristics(args.signoff, args.config, args.pending)
    converter = runs["phomlesar"][1]
    config = load_config(Path(args.config) / "phomlesar.toml")
    root = Path(args.config).parent
    limits = conditions(config)

    layout = layout_figures(args.signoff)

    power_log = args.power_log or Path(args.signoff) / "phomlesar" / "spec" / "power" / TYPICAL / "run.log"
    power = codes.read_figures(codes.read_text(args.sine_power), ["p_uw", "p_vdda_uw", "p_vref_uw"])
    full_scale = codes.read_figures(codes.read_text(power_log), ["p_vref_uw", "vdiff_v"])
    charge_pc = full_scale["p_vref_uw"] / limits.vref  # uW over V at 1 MS/s is pC a conversion
    sine_charge_pc = power["p_vref_uw"] / limits.vref
    reset = find(converter, "reset_length")

    model_table_path = Path(args.doc) / "model_table.rst"
    model_table = codes.read_text(model_table_path)
    model_named = model_run(model_table, model_table_path)
    corners = [corner["name"] for corner in config.get("corner", [])]
    check_files(args.doc, [f"model_spectrum_{corner}.png" for corner in corners]
                + [f"{cell}_layout.png" for cell in LAYOUT_PICTURES]
                + ["model_corners.png", "yield.rst", "yield_sndr_sigma.png"])

    mismatch, left_out = [], []
    for folder in args.yield_runs:
        rows = run_characteristics(config, root, folder, set(), only_listed=True, left_out=left_out)
        if not rows:
            raise ReadError(f"{folder} holds no rows")
        mismatch += rows

    runs_named = ", ".join(f"``signoff run signoff/{name}.toml`` of {date}" for name, (date, _) in runs.items())
    if args.run_name:
        runs_named = f"{args.run_name} ({runs_named})"
    yield_date = stamp(Path(args.yield_runs[0]) / "spec" / "values.csv")
    items = pending_items(args.pending)

    sections = [
        "phomlesar datasheet",
        "===================",
        "",
        ".. generated by python3 -m phomlesar.datasheet (make datasheet) from the runs named under",
        "   Characteristics. Edit the generator, not this file.",
        "",
        INTRODUCTION,
        *heading("Block diagram", "-"),
        "::",
        "",
        "\n".join("   " + line for line in DIAGRAM.splitlines()),
        "",
        *heading("Operating conditions", "-"),
        rst_table(["parameter", "min", "typ", "max", "unit"], operating(limits)),
        "",
        *heading("Pins", "-"),
        rst_table(PINS_HEADER, pins(limits, reset)),
        "",
        paragraph("CLK and RST_N swing between VSSA and VDDA and are read at VDDA/2. The characteristics hold "
                  "for inputs driven through 50 ohm with 1 ns edges, and offsets are untrimmed."),
        "",
        *heading("Conversion frame", "-"),
        paragraph(f"A conversion takes {CYCLES} cycles of {1e3 / CLOCK_MHZ:g} ns. The DAC changes on rising edges "
                  "and settles while CLK is high, and the comparator evaluates while CLK is low."),
        "",
        rst_table(["cycle", "events"], [list(event) for event in FRAME]),
        "",
        paragraph(reset_text(reset)),
        "",
        *heading("Characteristics", "-"),
        paragraph(f"This datasheet is generated by ``make datasheet``. Its figures come from {runs_named}, "
                  f"{model_named}, ``make yield`` of {yield_date} and ``make sine_power`` of "
                  f"{stamp(args.sine_power)}."),
        "",
        paragraph("Min and max are taken over the corners, the conditions and the mismatch samples that a "
                  "row is run at. Typ is the figure at tt, the mean over its samples and the worst of its "
                  "conditions where it has several, and is left blank for a row that is not run at tt. The "
                  "transistor runs are noiseless, because ngspice devices are silent in transient, so noise is "
                  "judged by the model, and the comparator noise is an estimate from .noise: the "
                  "input-referred density at the latch's balance point, weighted by sinc^2(pi f T) over the "
                  "integration window T of a transient at the same corner, from 1 MHz up. Noise below 1 MHz "
                  "is common to one conversion's repeats and is given apart. The netlist column says whether "
                  "a figure comes from the model, the schematic or the extracted layout."),
        "",
        *heading("Converter", "^"),
        characteristics_table(converter),
        "",
        *heading("Drawn comparator", "^"),
        characteristics_table(runs["comparator"][1]),
        "",
        *heading("Drawn CDAC, drivers and bootstrapped switch", "^"),
        characteristics_table(runs["dac"][1]),
        "",
        *heading("Power and reference", "^"),
        paragraph(f"Averaged over a -1 dBFS sine, the converter draws {power['p_uw']:.1f} uW "
                  f"({power['p_vdda_uw']:.1f} uW from VDDA and {power['p_vref_uw']:.1f} uW from VREF, typical "
                  f"corner). The reference delivers {sine_charge_pc:.1f} pC a conversion over the same sine "
                  f"and {charge_pc:.1f} pC at negative full scale, the most costly level "
                  f"({full_scale['vdiff_v']:g} V, {full_scale['p_vref_uw']:.1f} uW at 1 MS/s)."),
        "",
        *heading("Model over the corners", "^"),
        paragraph("The model converts a -1 dBFS coherent sine with each corner's CDAC steps and comparator "
                  "offset, memory and noise, simulated at each mismatch sample. The table gives the mean over "
                  "the samples, and the spectra are those of the first sample."),
        "",
        model_table,
        "",
    ]
    for corner in corners:
        sections += [f".. image:: model_spectrum_{corner}.png", ""]
    sections += [
        "Comparator noise above and below 1 MHz, and the estimator's gain, over the corners:",
        "",
        ".. image:: model_corners.png",
        "",
        *heading("Yield over mismatch", "^"),
        paragraph("These rows are taken over the mismatch samples of ``make yield`` at the corners of "
                  "sign-off, and every sample must meet its limit. Each sample's record, with the worst of "
                  "every corner and the samples under a limit, is kept in Yield over mismatch."
                  + left_out_text(left_out)),
        "",
        characteristics_table(mismatch),
        "",
        ".. image:: yield_sndr_sigma.png",
        "",
        *heading("Layout", "^"),
        paragraph("Every leaf is drawn and extracted with its wiring capacitance for every bench. The routes "
                  "between the leaves are estimates until the macro that places them is drawn."),
        "",
        rst_table(["cell", "area (um2)", "wiring (fF)"],
                  [[f"``{cell}``", f"{area:.0f}", f"{wiring:.1f}"] for cell, (area, wiring) in layout.items()]),
        "",
        *[line for cell in LAYOUT_PICTURES for line in (f".. image:: {cell}_layout.png", "")],
        *heading("Changes from the published design", "-"),
        CHANGES,
        *heading("Open items", "-"),
    ]
    if items:
        sections += [
            paragraph("An item under a spec key is a row that is not met, which sign-off still runs and prints "
                      "as open. An item under a key without a colon is a part of the design not built yet."),
            "",
            rst_table(["item", "reason"], [[f"``{key}``", reason] for key, reason in items]),
            "",
        ]
    else:
        sections += ["No item is open.", ""]
    Path(args.out).write_text("\n".join(sections))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phomlesar.datasheet")
    parser.add_argument("--signoff", default="build/signoff")
    parser.add_argument("--config", default="signoff")
    parser.add_argument("--sine-power", default="build/sine_power/average.txt")
    parser.add_argument("--power-log", help="run.log of the power bench, by default that of the signoff run")
    parser.add_argument("--yield-runs", nargs="+", default=["build/yield", "build/yield_offset"])
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="doc/datasheet.rst")
    parser.add_argument("--run-name", help="what the sign-off runs are called, such as run C")
    args = parser.parse_args(argv)
    try:
        write(args)
    except ReadError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
