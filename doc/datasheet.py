#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")
# "name = value" as echo prints it, or as meas does with its at=, from= and to= after it
FIGURE_LINE = re.compile(r"^\s*(?:model\.)?([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+(?:at|from|to)=\s*\S+)*\s*$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Longest suffix first, so that _mhz wins over _hz.
UNITS = [
    ("_v_per_us", "V/us"), ("_v_us", "V/us"), ("_per_us", "1/us"),
    ("_ghz", "GHz"), ("_mhz", "MHz"), ("_khz", "kHz"), ("_hz", "Hz"),
    ("_kohm", "kOhm"), ("_mohm", "MOhm"), ("_ohm", "Ohm"),
    ("_pct", "%"), ("_deg", "deg"), ("_db", "dB"),
    ("_ns", "ns"), ("_us", "us"), ("_ms", "ms"), ("_ps", "ps"), ("_s", "s"),
    ("_nv", "nV/rtHz"), ("_uv", "uV"), ("_mv", "mV"), ("_v", "V"),
    ("_ua", "uA"), ("_na", "nA"), ("_ma", "mA"), ("_a", "A"),
    ("_pc", "pC"), ("_fc", "fC"),
    ("_ff", "fF"), ("_pf", "pF"), ("_nf", "nF"),
    ("_count", "count"),
]

COMMAND_SOURCES = {
    "model": "Verilog-A model",
    "rtl": "decoder RTL in Icarus",
    "flow": "routed flow view of the decode, sky130hd",
}


PD_CHARGE = ["q_entry_pc", "entry_dip_mv", "q_exit_pc", "exit_peak_mv", "n1_fall_us", "n1_rise_us"]
WAKEUP = ["wakeup_peak_tm1_first_v", "wakeup_peak_tm0_first_v"]
LOAD_RANGE = ["pm_deg", "gm_db", "ugf_mhz"]
KICK = ["kick_draw_dip_v", "kick_draw_us", "kick_push_peak_v", "kick_push_us"]
# Records that the template may ask for, with the figures each table gives.
RECORDS = {"pd_charge": PD_CHARGE, "load_range": LOAD_RANGE, "kick": KICK}


class DatasheetError(Exception):
    pass


# CONFIGURATION

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(root, path, seen=None):
    """Rows, corners, benches and cells of a configuration and everything it includes.
    Each row carries the file that holds it."""
    seen = seen if seen is not None else set()
    if path in seen:
        raise DatasheetError(f"{path} is included twice")
    seen.add(path)
    data = read_toml(root / path)
    config = {"rows": [], "corners": [], "benches": {}, "cells": {}}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = read_config(root, include, seen)
        config["rows"] += inner["rows"]
        config["corners"] += inner["corners"]
        config["benches"].update(inner["benches"])
        config["cells"].update(inner["cells"])
    for row in data.get("spec", []):
        config["rows"].append(dict(row, file=path))
    config["corners"] += data.get("corner", [])
    for bench in data.get("bench", []):
        config["benches"][bench["name"]] = bench
    for cell in data.get("cell", []):
        config["cells"][cell["name"]] = cell
    return config


def read_pending(path, name):
    """Reasons of the pending rows of this configuration, and the project's own open items."""
    rows, items = {}, {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    for line in lines:
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        reason = reason.strip()
        parts = key.split(":")
        if len(parts) == 1:
            items[key] = reason
        elif len(parts) == 3 and parts[0] in (name, "*") and parts[1] == "spec":
            rows[parts[2]] = reason
    return rows, items


# RUN

def read_values(path):
    """values.csv as {row: [(where, value, unit, netlist)]}, in file order."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except csv.Error as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: value is {text}")
        if not row or not where:
            raise DatasheetError(f"{path} line {number}: no row or no place")
        values.setdefault(row, []).append((where, value, unit, netlist))
    if not values:
        raise DatasheetError(f"{path} holds no figures")
    return values


def read_cells(run):
    """Each cell of the run as 'extracted' or 'schematic', from the netlists that signoff kept."""
    folder = run / "netlists"
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing, so the run does not say what it simulated")
    cells = {}
    for path in sorted(folder.glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            cells[path.name[:-len(".schematic.spice")]] = "schematic"
        else:
            cells[path.name[:-len(".spice")]] = "extracted"
    if not cells:
        raise DatasheetError(f"{folder} holds no netlist")
    return cells


def read_bench_figures(run, bench):
    """'name = number' lines that a deck, its post script or a command bench printed, as {where: {name: value}}."""
    folder = run / "spec" / bench
    figures = {}
    if not folder.is_dir():
        return figures
    for place in sorted(path for path in folder.iterdir() if path.is_dir()):
        found = {}
        for log in ("run.log", "post.log", "command.log"):
            path = place / log
            if not path.is_file():
                continue
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE_LINE.match(line)
                if not match:
                    continue
                try:
                    value = float(match.group(2))
                except ValueError:
                    continue
                if not math.isfinite(value):
                    raise DatasheetError(f"{path}: {match.group(1)} is {match.group(2)}")
                found[match.group(1)] = value
        if found:
            figures[place.name] = found
    return figures


def read_report(run):
    """The run's report.json, which signoff run writes and signoff sim does not."""
    path = run / "report.json"
    if not path.is_file():
        return None
    try:
        report = json.loads(path.read_text())
    except ValueError:
        raise DatasheetError(f"{path} is not JSON") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise DatasheetError(f"{path} gives no verdict")
    return report


# FORMATTING

def format_number(value):
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


# A transconductance in uS or mS would otherwise read as a time.
CONDUCTANCES = [("_us", "uS"), ("_ms", "mS"), ("_s", "S")]


def unit_of(name):
    for suffix, unit in CONDUCTANCES if name.startswith("gm") else UNITS:
        if name.endswith(suffix):
            return unit
    return ""


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{format_number(low)} to {format_number(high)}"
    if low is not None:
        return f"at least {format_number(low)}"
    if high is not None:
        return f"at most {format_number(high)}"
    return "none"


def corner_of(where):
    return where.split()[0].rstrip(",")


def cells_text(cells, config):
    def listing(names):
        return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]

    parts = []
    for name in [name for name, state in cells.items() if state == "extracted"]:
        wires = "wire R and C" if config["cells"].get(name, {}).get("parasitics") == "rc" else "its parasitics"
        parts.append(f"{name} extracted with {wires}")
    schematic = [name for name, state in cells.items() if state == "schematic"]
    if schematic:
        parts.append(listing(schematic) + (" from its schematic" if len(schematic) == 1 else " from their schematics"))
    return ", and ".join(parts)


def core_text(cells):
    if len(cells) > 1 and all(state == "extracted" for state in cells.values()):
        return "every block extracted"
    return "extracted core" if cells.get("mf_core") == "extracted" else "schematic core"


def source_of(row, config, cells):
    bench = row["figure"].split(".")[0]
    entry = config["benches"].get(bench)
    core = core_text(cells)
    if entry is None:
        return COMMAND_SOURCES.get(bench, "no bench yet")
    if "command" in entry:
        described = COMMAND_SOURCES.get(bench, f"command bench {bench}")
        return f"{described}, against the {core}" if bench == "model" else described
    return core


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(cell.replace("|", "/") for cell in line) + " |" for line in lines]
    return "\n".join(text)


# TABLES

def row_line(row, values, pending, config, cells):
    name = row["name"]
    entries = values.get(name)
    if not entries:
        if name not in pending:
            raise DatasheetError(f"row {name} has no figure in values.csv and is not pending")
        return [f"`{name}`", row.get("about", ""), limit_text(row), "pending", "", "", row.get("unit", ""),
                f"pending: {pending[name]}", ""]

    units = {unit for _, _, unit, _ in entries}
    if units != {row.get("unit", "")}:
        raise DatasheetError(f"row {name} is in {', '.join(sorted(units))} in values.csv, "
                             f"not {row.get('unit', '')}")
    typical = [value for where, value, _, _ in entries if corner_of(where) == "tt"]
    if not typical:
        typical_text = "not run"
    elif min(typical) == max(typical):
        typical_text = format_number(typical[0])
    else:
        typical_text = f"{format_number(min(typical))} to {format_number(max(typical))}"
    lowest = min(entries, key=lambda entry: entry[1])
    highest = max(entries, key=lambda entry: entry[1])
    if lowest[1] == highest[1] and len(entries) > 1:
        lowest = highest = (f"all {len(entries)} points", lowest[1])
    netlists = ", ".join(sorted({netlist for _, _, _, netlist in entries}))
    source = source_of(row, config, cells)
    if name in pending:
        source += f" (pending: {pending[name]})"
    return [f"`{name}`", row.get("about", ""), limit_text(row), typical_text,
            f"{format_number(lowest[1])} ({lowest[0]})", f"{format_number(highest[1])} ({highest[0]})",
            row["unit"], source, netlists]


ROW_HEADER = ["Row", "Condition", "Limit", "tt", "Minimum", "Maximum", "Unit", "Source", "values.csv netlist"]


def rows_table(rows, values, pending, config, cells):
    return table(ROW_HEADER, [row_line(row, values, pending, config, cells) for row in rows])


def corners_table(config):
    lines = []
    for corner in config["corners"]:
        passives = corner.get("res", "nominal")
        if corner.get("cap", passives) != passives:
            passives = f"res {corner.get('res', 'nominal')}, cap {corner.get('cap', 'nominal')}"
        lines.append([corner["name"], corner.get("process", ""), format_number(corner["vdd"]),
                      format_number(corner["temp"]), passives])
    return table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors and capacitors"], lines)


def corner_and_rest(place, order):
    """The configuration's corner that a run folder's name starts with, and what follows it."""
    for name in sorted(order, key=len, reverse=True):
        if place == name or place.startswith(name + "_"):
            return name, place[len(name) + 1:]
    return None, place


def ordered_places(figures, config):
    order = [corner["name"] for corner in config["corners"]]

    def key(place):
        corner, rest = corner_and_rest(place, order)
        return (order.index(corner) if corner else len(order), rest)

    return sorted(figures, key=key)


def figures_table(figures, config, wanted=None):
    """Each printed figure against the places it was printed at, corners in the configuration's order."""
    places = ordered_places(figures, config)
    names = []
    for place in places:
        names += [name for name in figures[place] if name not in names]
    if wanted is not None:
        for place in places:
            missing = [name for name in wanted if name not in figures[place]]
            if missing:
                raise DatasheetError(f"no {', '.join(missing)} at {place}")
        names = wanted
    lines = []
    for name in names:
        cells = [format_number(figures[place][name]) if name in figures[place] else "" for place in places]
        lines.append([f"`{name}`", unit_of(name)] + cells)
    return table(["Figure", "Unit"] + places, lines)


def faults_table(report):
    if report is None:
        return "No planted fault was run, since a signoff sim run runs none."
    try:
        items = report["checks"]["faults"]["items"]
        lines = [[f"`{item['name']}`", item["status"], item["text"]] for item in items]
    except (KeyError, TypeError):
        raise DatasheetError("report.json has no readable faults check") from None
    if not lines:
        return "The run planted no fault."
    return table(["Fault", "Status", "signoff's account"], lines)


def model_table(run, config, pending_rows, pending_items):
    figures = read_bench_figures(run, "model")
    if not figures:
        reason = pending_items.get("model") or pending_rows.get("model_agreement")
        if reason is None:
            raise DatasheetError("the run has no model figures and the model is not pending")
        return f"Pending: {reason}."
    return figures_table(figures, config)


def run_table(run, bench, config, wanted):
    figures = read_bench_figures(run, bench)
    if not figures:
        raise DatasheetError(f"{run} holds no {bench} figures")
    return figures_table(figures, config, wanted)


def record_table(records, bench, config, wanted):
    figures = read_bench_figures(records / bench, bench)
    if not figures:
        raise DatasheetError(f"{records / bench} holds no {bench} figures; make records writes them")
    return figures_table(figures, config, wanted), ordered_places(figures, config)


def record_command(config_path, bench, places, config):
    """The signoff sim line that gives these run folders: corners, and one parameter swept by --at."""
    order = [corner["name"] for corner in config["corners"]]
    corners, values, names = [], [], set()
    for place in places:
        corner, rest = corner_and_rest(place, order)
        if corner is None:
            raise DatasheetError(f"run folder {place} starts with no corner of the configuration")
        if corner not in corners:
            corners.append(corner)
        if rest:
            name, separator, value = rest.rpartition("_")
            if not separator or not name or not value:
                raise DatasheetError(f"run folder {place} has no NAME_VALUE after its corner")
            names.add(name)
            if value not in values:
                values.append(value)
    if len(names) > 1:
        raise DatasheetError(f"the runs of {bench} sweep more than one parameter: {', '.join(sorted(names))}")
    command = f"signoff sim {config_path} {bench} --corner {','.join(corners)}"
    if names:
        command += f" --at {names.pop()}={','.join(values)}"
    return command


def record_text(records, bench, places, config_path, root, config):
    folder = records / bench
    command = record_command(config_path, bench, places, config)
    return (f"From `{command}` ({display(folder, root)}), which `make records` runs, "
            f"{core_text(read_cells(folder))}.")


# PAGE

def display(path, root):
    return path.relative_to(root) if path.is_relative_to(root) else path


def describe_run(run, root, command, config_path, verdict):
    folder = display(run, root)
    if command is None:
        if verdict is None:
            raise DatasheetError(f"{run} has no report.json, so it is a signoff sim run: give --command")
        command = f"signoff run {config_path}"
        if folder != Path("build/signoff") / Path(config_path).stem:
            command += f" --out {folder}"
    return command, folder


def render(template, tables):
    used = set()

    def replace(match):
        key = match.group(1)
        if key not in tables:
            raise DatasheetError(f"the template asks for {{{{{key}}}}}, which the script does not make")
        used.add(key)
        return tables[key]

    return PLACEHOLDER.sub(replace, template)


def chopped_tables(root, run, config_path, pending_path, command=None):
    """Rows of the chopped mode's own configuration from its sign-off run, with the run named."""
    config = read_config(root, config_path)
    pending_rows, _ = read_pending(root / pending_path, Path(config_path).stem)
    values = read_values(run / "spec" / "values.csv")
    cells = read_cells(run)
    report = read_report(run)
    verdict = report["verdict"] if report else None
    command, folder = describe_run(run, root, command, config_path, verdict)
    strangers = sorted(set(values) - {row["name"] for row in config["rows"]})
    if strangers:
        raise DatasheetError(f"the chopped run has rows that {config_path} does not define: {', '.join(strangers)}")
    ended = f"The run ended SIGNOFF {verdict}." if verdict else "The run was not judged (a signoff sim run)."
    return {
        "chopped": rows_table(config["rows"], values, pending_rows, config, cells),
        "chopped_run": f"From `{command}` ({folder}), with {cells_text(cells, config)}. {ended}",
        "chopped_corners": corners_table(config),
    }


def build(root, run, config_path, pending_path, template_path, records, command=None, chopped=None):
    config = read_config(root, config_path)
    name = Path(config_path).stem
    pending_rows, pending_items = read_pending(root / pending_path, name)
    values = read_values(run / "spec" / "values.csv")
    cells = read_cells(run)
    report = read_report(run)
    verdict = report["verdict"] if report else None
    command, folder = describe_run(run, root, command, config_path, verdict)

    known = {row["name"] for row in config["rows"]}
    strangers = sorted(set(values) - known)
    if strangers:
        raise DatasheetError(f"values.csv has rows that {config_path} does not define: {', '.join(strangers)}")

    specification = [row for row in config["rows"] if row["file"] != config_path and not row.get("stretch")]
    stretch = [row for row in config["rows"] if row.get("stretch")]
    project = [row for row in config["rows"] if row["file"] == config_path and not row.get("stretch")]

    generated = f"Generated by doc/datasheet.py from {folder}/spec/values.csv, made by `{command}`."
    tables = {
        "run": f"`{command}` ({folder})",
        "generated": generated,
        "cells": cells_text(cells, config),
        "verdict": f"SIGNOFF {verdict}" if verdict else "not judged (a signoff sim run)",
        "corners": corners_table(config),
        "specification": rows_table(specification, values, pending_rows, config, cells),
        "stretch": rows_table(stretch, values, pending_rows, config, cells),
        "project": rows_table(project, values, pending_rows, config, cells),
        "model": model_table(run, config, pending_rows, pending_items),
        "faults": faults_table(report),
        "model_run": f"From `{command}` ({folder}).",
        "wakeup": run_table(run, "wakeup", config, WAKEUP),
        "wakeup_run": f"From `{command}` ({folder}), {core_text(cells)}.",
    }
    try:
        template = (root / template_path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {template_path}: {error.strerror}") from None
    if any("{{" + key + "}}" in template for key in ("chopped", "chopped_run", "chopped_corners")):
        if chopped is None:
            raise DatasheetError("the template asks for the chopped mode's rows, and no chopped run is given")
        tables.update(chopped_tables(root, *chopped))
    for bench, wanted in RECORDS.items():
        if "{{" + bench + "}}" in template or "{{" + bench + "_run}}" in template:
            tables[bench], places = record_table(records, bench, config, wanted)
            tables[f"{bench}_run"] = record_text(records, bench, places, config_path, root, config)
    return render(template, tables)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the datasheet from a sign-off run.")
    parser.add_argument("--run", default="build/signoff/matin_follower", help="the run's folder")
    parser.add_argument("--config", default="signoff/matin_follower.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--template", default="doc/datasheet.md.in")
    parser.add_argument("--output", default="doc/datasheet.md")
    parser.add_argument("--records", default="build/records", help="the folder of make records")
    parser.add_argument("--command", help="the command line of the run, needed for a signoff sim run")
    parser.add_argument("--chopped-run", default="build/signoff/matin_follower_chopped",
                        help="the chopped configuration's run folder")
    parser.add_argument("--chopped-config", default="signoff/matin_follower_chopped.toml")
    parser.add_argument("--chopped-command", help="the command line of the chopped run, for a signoff sim run")
    parser.add_argument("--root", default=".", help="the project's root")
    arguments = parser.parse_args(argv)

    root = Path(arguments.root).resolve()
    run = (root / arguments.run).resolve()
    records = (root / arguments.records).resolve()
    chopped = ((root / arguments.chopped_run).resolve(), arguments.chopped_config, arguments.pending,
               arguments.chopped_command)
    try:
        page = build(root, run, arguments.config, arguments.pending, arguments.template, records,
                     arguments.command, chopped)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    (root / arguments.output).write_text(page)
    return 0


if __name__ == "__main__":
    sys.exit(main())
