"""Writes doc/datasheet.rst from the sign-off runs, the model runs and the layout."""

import argparse
import datetime
import json
import sys
import textwrap
import tomllib
from pathlib import Path

from phomlesar import codes, sine_power
from phomlesar.codes import ReadError

CONFIGS = ("phomlesar", "comparator")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

TRANSISTORS = "transistors, comparator and vcm_bias extracted"
SOURCES = {
    "conversion": TRANSISTORS, "conversion_typ": TRANSISTORS, "supply_rejection": TRANSISTORS,
    "power": TRANSISTORS, "held_common_mode": TRANSISTORS, "reset_length": TRANSISTORS,
    "comparator_noise": "extracted comparator, .noise estimate",
    "comparator_decision": "extracted comparator",
    "comparator_node_stress": "extracted comparator",
    "comparator_offset": "extracted comparator, mismatch samples",
    "cdac_offset": "CDAC schematic, mismatch samples",
    "thin_oxide_stress": "schematic bootstrap and drivers",
    "tracking_error": "schematic bootstrap",
    "topplate_switch": "CDAC schematic", "top_plate_gain": "CDAC schematic, extracted comparator",
    "model_agreement": "model against transistors",
    "sndr": "model, blocks simulated at each corner and sample",
    "estimator_gain": "model, blocks simulated at each corner and sample",
    "sndr_typ": "model, blocks simulated at each sample",
    "logic_bench": "RTL in Icarus", "logic_reset": "RTL in Icarus",
    "flow_route": "routed controller", "flow_setup": "routed controller, slow corner",
    "flow_hold": "routed controller, fast corner",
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

PINS = [
    ("VINP, VINN", "analog in", "differential input, 0 to VREF each about 0.7 V; vdiff = VINP - VINN"),
    ("VREF", "supply", "reference, 1.4 V; feeds the bottom-plate drivers and the VCM replica"),
    ("VDDA, VSSA", "supply", "analog supply 1.62 to 1.98 V, and ground"),
    ("CLK", "in", "32 MHz clock, 32 cycles a conversion"),
    ("RST_N", "in", "asynchronous reset, active low"),
    ("DOUT[15:0]", "out", "X as 10 integer and 6 fraction bits, clamped to 0 to 1023 + 63/64"),
    ("DVALID", "out", "high for one cycle when DOUT changes"),
]

FRAME = [
    ("reset", "SAMPLE low, TPS high, drivers on at mid-scale, comparator off"),
    ("leaving reset", "one cycle with the drivers off and the bottom-plate twins shorted, as cycle 31"),
    ("0 to 2", "SAMPLE high, the bottom plates track the input, the top plates sit on VCM"),
    ("2", "TPS falls, the sampling instant, after 62.5 ns of tracking"),
    ("2.5", "SAMPLE falls"),
    ("3 to 12", "ten decisions from bit 9 to bit 0, each compared while CLK is low"),
    ("13", "final code D with the P-side dummy raised, so the residue lies in [-0.5, 0.5) LSB"),
    ("13 to 30", "18 comparisons of the held residue, ones counted"),
    ("31", "drivers off, then BPS shorts each P bottom plate to its N twin; X computed"),
    ("next 0", "DOUT and DVALID change on the rising edge"),
]

CHANGES = """\
phomlesar starts from the 65 nm converter of Jayaraj et al., "Maximum Likelihood Estimation
Based SAR ADC" (Sections II and III), which samples at 1.28 MS/s from 1 V with 4.8 fF
metal-on-metal units, 2.4 pF a DAC and a comparator of 250 uV noise. Four things change.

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
    The LSB is 2.73 mV differential, so the comparator is sized for sigma of about 1 mV (0.37
    LSB, close to the published 0.4 LSB), not 250 uV. VCM comes from a replica of the input
    device biased from VREF, which holds sigma within 0.7 to 1.5 mV over the corners. The table
    is computed for the nominal sigma of 1.0 mV.

A wider corner range
    The design is held at slow and fast process from -40 to 125 C and 1.62 to 1.98 V, against
    -40 to 80 C and a 10 % supply range in the published work. The estimator's gain is judged
    by the model at every corner with that corner's own noise.

The controller adds the ones count, the table and the adder on chip, which the published test
chip left off chip.
"""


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


def spec_rows(config_paths):
    """{name: row} of every [[spec]] row in the configurations and the files they include."""
    rows = {}
    for path in config_paths:
        try:
            config = tomllib.loads(codes.read_text(path))
        except tomllib.TOMLDecodeError as error:
            raise ReadError(f"{path}: {error}") from None
        included = config.get("include")
        if included:
            rows.update(spec_rows([Path(path).parent.parent / included]))
        for row in config.get("spec", []):
            rows[row["name"]] = row
    return rows


def row_names(config_paths):
    """{about: name} of every [[spec]] row in the configurations and the files they include."""
    return {row["about"]: name for name, row in spec_rows(config_paths).items()}


def open_rows(path):
    """{configuration: row names} of the spec rows in the pending list."""
    rows = {}
    for line in codes.read_text(path).splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() and not line.startswith("#") else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            rows.setdefault(parts[0], set()).add(parts[2])
    return rows


def run_date(report):
    stamp = datetime.datetime.fromtimestamp(Path(report).stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def characteristics(signoff_folder, config_folder, run_name=None):
    result = []
    for config in CONFIGS:
        folder = Path(signoff_folder) / config
        report = json.loads(codes.read_text(folder / "report.json"))
        if report.get("release") or report.get("verdict") not in ("PASS", "OPEN"):
            raise ReadError(f"{folder}: verdict {report.get('verdict')} is not that of a whole run")
        names = row_names([Path(config_folder) / f"{config}.toml"])
        run = f"{run_name}, {config}" if run_name else f"signoff run of {config}, {run_date(folder / 'report.json')}"
        for row in read_table(folder / "spec" / "table.md"):
            name = names.get(row["Row"])
            if name is None:
                raise ReadError(f"{folder}: row {row['Row']!r} is not in the configuration")
            result.append({"config": config, "name": name, "run": run, **row})
    return result


def paragraph(text):
    return textwrap.fill(text, width=96)


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def figure_text(row):
    if not row["Worst"]:
        return "not measured"
    text = f"{row['Worst']} {row['Unit']}".strip()
    if row["Least"] and row["Greatest"] and row["Least"] != row["Greatest"]:
        text += f" ({row['Least']} to {row['Greatest']})"
    return text


def write(args):
    rows = characteristics(args.signoff, args.config, args.run_name)
    comparator = json.loads(codes.read_text(Path(args.signoff) / "comparator" / "report.json"))
    layout = comparator.get("figures", {})
    for key in ("comparator.area_um2", "comparator.wiring_fF", "vcm_bias.area_um2"):
        if key not in layout:
            raise ReadError(f"the comparator's report has no {key}")
    power = codes.read_figures(codes.read_text(args.sine_power), ["p_uw", "p_vdda_uw", "p_vref_uw"])
    model_table = codes.read_text(Path(args.doc) / "model_table.rst")

    by_name = {row["name"]: row for row in rows if row["config"] == "phomlesar"}
    power_row = by_name.get("power")
    reset_row = by_name.get("reset_length")
    if power_row is None or reset_row is None or not power_row["Worst"] or not reset_row["Worst"]:
        raise ReadError("the phomlesar run has no power or reset length")
    full_scale = codes.read_figures(codes.read_text(args.power_log), ["p_vref_uw", "vdiff_v"])
    charge_pc = full_scale["p_vref_uw"] / codes.VREF  # uW over V at 1 MS/s is pC a conversion
    sine_charge_pc = power["p_vref_uw"] / codes.VREF

    pending = open_rows(args.pending)
    table_rows = []
    for row in rows:
        status = row["Status"].replace(" on the schematic", "")
        if row["name"] in pending.get(row["config"], set()):
            status += ", open"
        limit = f"{row['Limit']} {row['Unit']}".strip() if row["Limit"] != "no limit" else row["Limit"]
        table_rows.append([row["name"], limit, figure_text(row), row["Where"] or "",
                           SOURCES.get(row["name"], "see the row"), status, row["run"]])

    sections = [
        "phomlesar datasheet",
        "===================",
        "",
        f".. generated by: python3 -m phomlesar.datasheet (make datasheet), {datetime.date.today()}",
        "",
        INTRODUCTION,
        "Block diagram",
        "-------------",
        "",
        "::",
        "",
        "\n".join("   " + line for line in DIAGRAM.splitlines()),
        "",
        "Pins",
        "----",
        "",
        rst_table(["pin", "kind", "function"], [list(pin) for pin in PINS]),
        "",
        "Frame",
        "-----",
        "",
        "A conversion takes 32 cycles of 31.25 ns. The DAC changes on rising edges and settles while",
        "CLK is high, and the comparator evaluates while CLK is low.",
        "",
        rst_table(["cycle", "events"], [list(event) for event in FRAME]),
        "",
        "Reset and reference",
        "-------------------",
        "",
        paragraph(f"Reset must be held for at least {float(reset_row['Worst']):.0f} clock cycles after VDDA and "
                  f"VREF reach their final values ({reset_row['Where']}, the worst corner of the power-up bench) "
                  "before the first conversion, which is then valid."),
        "",
        paragraph(f"The reference delivers {charge_pc:.1f} pC a conversion at negative full scale, the most "
                  f"costly level ({full_scale['vdiff_v']:g} V, {full_scale['p_vref_uw']:.1f} uW at 1 MS/s), and "
                  f"{sine_charge_pc:.1f} pC averaged over a -1 dBFS sine. Averaged over the same sine, the "
                  f"converter draws {power['p_uw']:.1f} uW ({power['p_vdda_uw']:.1f} uW from VDDA and "
                  f"{power['p_vref_uw']:.1f} uW from VREF, typical corner, ``make sine_power``)."),
        "",
        "Characteristics",
        "---------------",
        "",
        "Each row is held at every corner unless its place says otherwise. The transistor runs are",
        "noiseless because ngspice devices are silent in transient. Noise is judged by the model,",
        "whose comparator noise is an estimate from .noise. The run column names the ``signoff run``",
        "of each configuration that the figures come from.",
        "",
        rst_table(["row", "limit", "worst figure (range)", "where", "source", "status", "run"], table_rows),
        "",
        "Model",
        "-----",
        "",
        "The model converts a -1 dBFS coherent sine of 4096 samples with each corner's CDAC steps,",
        "comparator offset and noise, simulated at four mismatch samples (``make model``). The table",
        "gives the mean over the samples, and the spectra are those of the first sample.",
        "",
        model_table,
        "",
    ]
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"):
        sections += [f".. image:: model_spectrum_{corner}.png", ""]
    sections += [
        "Comparator noise above and below 1 MHz, and the estimator's gain, over the corners:",
        "",
        ".. image:: model_corners.png",
        "",
        "Layout",
        "------",
        "",
        paragraph(f"The comparator core and its clock buffers are drawn in {layout['comparator.area_um2']:.1f} um2 "
                  f"with {layout['comparator.wiring_fF']:.1f} fF of wiring, and ``vcm_bias`` in "
                  f"{layout['vcm_bias.area_um2']:.0f} um2. Both are extracted for every converter bench."),
        "",
        ".. image:: comparator_layout.png",
        "",
        "Changes from the published design",
        "---------------------------------",
        "",
        CHANGES,
    ]
    Path(args.out).write_text("\n".join(sections))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m phomlesar.datasheet")
    parser.add_argument("--signoff", default="build/signoff")
    parser.add_argument("--config", default="signoff")
    parser.add_argument("--sine-power", default="build/sine_power/average.txt")
    parser.add_argument("--power-log", default="build/signoff/phomlesar/spec/power/tt/run.log")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="doc/datasheet.rst")
    parser.add_argument("--run-name", help="what the sign-off runs are called in the table, such as run C")
    args = parser.parse_args(argv)
    try:
        write(args)
    except ReadError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
