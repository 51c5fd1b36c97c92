#!/usr/bin/env python3
"""Writes the README's results table and the datasheet's from a sign-off run's reports."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ss_hot_rc_low"]
CONFIGS = ["track_hold", "th_core"]
README_MARKS = ("<!-- results: written by scripts/results_table.py -->", "<!-- end of results -->")
DATASHEET_MARKS = ("<!-- corner results: written by scripts/results_table.py -->", "<!-- end of corner results -->")

# ROW LABELS
# Every row of the configurations needs a label, so a new row can't go unprinted.
LABELS = {
    "sfdr": ("SFDR near Nyquist, whole circuit", "dBc", "extracted core"),
    "core_sfdr": ("SFDR near Nyquist, core alone", "dBc", "extracted core"),
    "track_settling": ("Track settling of a 1 V step", "mV", "extracted core"),
    "offset": ("Held offset, 3 sigma of 30 mismatch samples", "mV", "extracted core"),
    "function_typical": ("Function, normal and test mode, typical", "mV", "extracted core"),
    "function": ("Function, every corner", "mV", "extracted core"),
    "power": ("Power in normal mode", "mW", "extracted core"),
    "stress_vgs": ("Largest gate-source voltage, all devices", "V", "kit cells"),
    "stress_vgd": ("Largest gate-drain voltage, all devices", "V", "kit cells"),
    "stress_vds": ("Largest drain-source voltage, all devices", "V", "kit cells"),
    "junctions": ("Largest junction forward bias, all devices", "mV", "kit cells"),
    "own_stress_vgs": ("Own devices, gate-source", "V", "extracted core"),
    "own_stress_vgd": ("Own devices, gate-drain", "V", "extracted core"),
    "own_stress_vds": ("Own devices, drain-source", "V", "extracted core"),
    "own_junctions": ("Own devices, junction forward bias", "mV", "extracted core"),
    "gate_to_a": ("Gate-to-`a` voltage at track start", "V", "extracted core"),
    "startup": ("Cycles to a settled held value after power-up", "cycles", "extracted core"),
    "startup_cm_error": ("Start-up `x` common mode against `vcm` after two cycles", "mV", "extracted core"),
    "vpark_offset": ("`vpark` against `vcm` in steady state", "mV", "schematic"),
    "vpark_power": ("Park divider power", "uW", "schematic"),
    "boost_top_drop": ("Boost top plate under vdd at the end of hold", "mV", "extracted core"),
    "boost_charger_lift": ("Charger gate above vdd", "mV", "extracted core"),
    "clock_lead_min": ("`trk_e` lead over `trk` at the core's inputs, shortest", "ps", "extracted core"),
    "clock_lead_max": ("`trk_e` lead over `trk` at the core's inputs, longest", "ps", "extracted core"),
    "clock_gap_hold_rise": ("Non-overlap from `trk` falling to `hold` rising", "ps", "extracted core"),
    "clock_gap_track_rise": ("Non-overlap from `hold` falling to `trk` rising", "ps", "extracted core"),
    "pad_settling": ("Pad settling 500 ns after the test sample", "mV", "extracted core"),
    "pad_band_low": ("Lowest pad while `tvalid` is high", "V", "extracted core"),
    "pad_band_high": ("Highest pad while `tvalid` is high", "V", "extracted core"),
    "test_droop": ("Test capacitor droop over 640 ns", "mV", "extracted core"),
    "test_plate_sfdr": ("Test-mode SFDR of the test plates, tone block, 128 decimated points", "dBc", "extracted core"),
    "test_phase_gap": ("Reference opening to sample T-switch opening", "ps", "extracted core"),
    "test_phase_gap_close": ("Readout opening to sample T-switch closing", "ps", "extracted core"),
    "test_phase_gap_readout": ("Sample T-switch opening to readout closing", "ps", "extracted core"),
    "pad_entry_level": ("Higher pad at test entry in the pads bench", "V", "extracted core"),
    "buffer_phase_margin": ("Pad buffer phase margin", "deg", "schematic"),
    "buffer_gain_margin": ("Pad buffer gain margin", "dB", "schematic"),
    "buffer_ugb_low": ("Pad buffer unity-gain bandwidth, lowest", "MHz", "schematic"),
    "buffer_ugb_high": ("Pad buffer unity-gain bandwidth, highest", "MHz", "schematic"),
    "buffer_offset_step": ("Buffer offset step across the pad band, 30 samples", "mV", "schematic"),
    "sampled_noise": ("Sampled noise, input-referred, an estimate", "uV", "extracted core"),
    "model_test_sfdr": ("Model: test-mode SFDR at the pads, 8192 samples decimated by 64", "dBc", "model"),
    "model_agreement": ("Model: agreement with the transistors' 128-point record", "dB", "model against extracted core"),
    "model_stretch_sfdr": ("Model: SFDR of a 4096-point record", "dBc", "model"),
    "logic_bench": ("Controller: logic bench failures", "", "RTL and gate netlist in Icarus"),
    "logic_checks": ("Controller: logic bench checks", "", "RTL and gate netlist in Icarus"),
    "logic_reset": ("Controller: unknown outputs after reset", "", "gate netlist in Icarus"),
    "flow_setup": ("Controller: setup slack", "ns", "stock OpenROAD flow"),
    "flow_hold": ("Controller: hold slack", "ns", "stock OpenROAD flow"),
    "flow_routing": ("Controller: routing violations", "", "stock OpenROAD flow"),
}


class InputError(Exception):
    pass


# READING

def load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"missing configuration {path}")
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    rows = []
    if "include" in data:
        rows += load_toml(data["include"])
    return rows + data.get("spec", [])


def load_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise InputError(f"missing report {path}")
    report = json.loads(path.read_text())
    spec = report.get("checks", {}).get("spec")
    if spec is None:
        raise InputError(f"{path} has no spec check")
    return report, {item["name"]: item for item in spec.get("items", [])}


def load_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise InputError(f"missing values {path}")
    values = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                raise InputError(f"{path}: unreadable line {record}") from None
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def load_pending(path):
    pending = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        pending[key] = reason.strip()
    return pending


# FORMATTING

def number(value):
    size = abs(value)
    if size == 0 or value == int(value) and size < 1e6:
        return f"{value:.0f}"
    if size >= 100:
        return f"{value:.1f}"
    if size >= 10:
        return f"{value:.2f}"
    if size >= 1:
        return f"{value:.3f}"
    return f"{value:.3g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts)
    return f"{text} (stretch)" if row.get("stretch") else text


def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def corner_of(where):
    head = where.split(",")[0].strip()
    return head if head in CORNERS else None


# ROWS

def collect(configs, build, pending):
    table = []
    for config in configs:
        folder = Path(build) / config
        rows = load_toml(f"signoff/{config}.toml")
        report, items = load_report(folder)
        values = load_values(folder)
        figures = report.get("figures", {})
        for row in rows:
            name = row["name"]
            if name not in LABELS:
                raise InputError(f"row {name} of {config} has no label")
            label, unit, source = LABELS[name]
            measured = values.get(name, [])
            figure = figures.get(f"spec.{name}")
            worst = figure["value"] if isinstance(figure, dict) else figure
            if worst is None and measured:
                # An item that could not be judged has no figure, but its bench's values stand.
                pick = max if "max" in row else min
                worst = pick(value for _, value in measured)
            item = items.get(name, {})
            where = ""
            match = re.search(r"\) at ([^;]+)", item.get("text", ""))
            if match and item.get("status") in ("pass", "fail"):
                where = match.group(1)
            elif measured:
                where = max(measured, key=lambda pair: pair[1] if "max" in row else -pair[1])[0]
            table.append({
                "config": config, "name": name, "row": row, "label": label, "unit": unit,
                "source": source, "worst": worst, "where": where, "values": measured,
                "status": status(config, row, item, worst, pending),
            })
    return table


def status(config, row, item, worst, pending):
    if worst is None:
        return "not measured"
    if row.get("stretch"):
        return "stretch, met" if within(row, worst) else "stretch, unmet"
    state = item.get("status")
    if state == "pass":
        return "met"
    key = f"{config}:spec:{row['name']}"
    listed = key in pending
    if item.get("may_stand"):
        return f"unmet, out of reach, {number(worst)}"
    if state == "error":
        return "not judged, pending" if listed else "not judged"
    return f"unmet, pending, {number(worst)}" if listed else f"unmet, {number(worst)}"


def typical(entry):
    found = [value for where, value in entry["values"] if corner_of(where) == "tt"]
    return number(found[-1]) if found else ""


def readme_table(table):
    lines = ["| Row | Limit | Worst (where) | Typical | Source | Status |", "|---|---|---|---|---|---|"]
    for entry in table:
        unit = f" ({entry['unit']})" if entry["unit"] else ""
        worst = "" if entry["worst"] is None else f"{number(entry['worst'])} ({entry['where']})"
        lines.append(f"| {entry['label']}{unit} | {limit_text(entry['row'])} | {worst} | "
                     f"{typical(entry)} | {entry['source']} | {entry['status']} |")
    return lines


def datasheet_table(table):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Source | Status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for entry in table:
        cells = {corner: "" for corner in CORNERS}
        others = []
        for where, value in entry["values"]:
            corner = corner_of(where)
            if corner and where == corner:
                cells[corner] = number(value)
            elif corner:
                cells[corner] = f"{number(value)} ({where.split(',', 1)[1].strip()})"
            else:
                others.append(f"{number(value)} ({where})")
        if others:
            cells["tt"] = ", ".join(others)
        unit = f" ({entry['unit']})" if entry["unit"] else ""
        lines.append(f"| {entry['label']}{unit} | {limit_text(entry['row'])} | "
                     + " | ".join(cells[corner] for corner in CORNERS)
                     + f" | {entry['source']} | {entry['status']} |")
    return lines


# WRITING

def replace_between(path, marks, lines, run):
    path = Path(path)
    text = path.read_text()
    start, end = marks
    if text.count(start) != 1 or text.count(end) != 1:
        raise InputError(f"{path} needs one {start} and one {end}")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    body = "\n".join([start, f"Figures from {run}.", "", *lines, end])
    path.write_text(head + body + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the run that made the figures, as the tables name it")
    parser.add_argument("--build", default="build/signoff")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)
    if not args.run.strip():
        print("results_table: name the run with --run", file=sys.stderr)
        return 1
    try:
        table = collect(CONFIGS, args.build, load_pending(args.pending))
        replace_between(args.readme, README_MARKS, readme_table(table), args.run)
        replace_between(args.datasheet, DATASHEET_MARKS, datasheet_table(table), args.run)
    except InputError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    missing = [entry["name"] for entry in table if entry["worst"] is None]
    if missing:
        print(f"results_table: no figure for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
