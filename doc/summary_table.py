#!/usr/bin/env python3
"""Writes doc/summary_table.rst from the report of a whole signoff run (RUN_FOLDER RUN_NAME)."""
import argparse
import csv
import fnmatch
import glob
import json
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DRAWN = ("lep_core", "lep_sf", "lep_omir")
OUTPUT = os.path.join(ROOT, "doc", "summary_table.rst")

UNITS = {"us": "µs", "uVrms": "µVrms", "nV/rtHz": "nV/√Hz", "deg": "°", "uA": "µA"}

ITEM = re.compile(
    r"^(?P<value>\S+)(?: (?P<unit>[^ (]+))? \((?P<limit>[^)]*)\)"
    r"(?: at (?P<where>[^;]+))?"
    r"(?:; (?P<count>\d+) values from (?P<low>\S+) to (?P<high>[^,]+)(?:, (?P<outside>\d+) outside)?)?$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\w+), (?P<verdict>[^:]+): (?P<text>.*)$")


class ReportError(Exception):
    pass


def config_files(config):
    """(file, parsed TOML) of a configuration and every file it includes, included files first."""
    with open(os.path.join(ROOT, config), "rb") as handle:
        data = tomllib.load(handle)
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    files = []
    for include in includes:
        files += config_files(include)
    return files + [(config, data)]


def spec_rows(config):
    """Every [[spec]] of a configuration, its included files first, with the file it came from."""
    return [dict(row, source_file=path) for path, data in config_files(config) for row in data.get("spec", [])]


def benches_without_corners(config):
    """Names of the benches that a configuration runs at no analog corner."""
    return {bench["name"] for _, data in config_files(config) for bench in data.get("bench", [])
            if bench.get("no_corners")}


def pending_reasons(path):
    reasons = []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            key, _, reason = line.partition(" ")
            reasons.append((key, reason.strip()))
    return reasons


def pending_reason(reasons, name, row, bench):
    """The row's own pending reason, else that of the project's key named after its bench."""
    for key, reason in reasons:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatch(name, parts[0]) \
                and fnmatch.fnmatch(row, parts[2]):
            return reason
    for key, reason in reasons:
        if key == bench:
            return reason
    return None


def parse_item(text, row):
    match = ITEM.match(text)
    if not match:
        raise ReportError(f"row {row}: cannot read the figure in {text!r}")
    try:
        float(match["value"])
    except ValueError:
        raise ReportError(f"row {row}: {match['value']!r} is not a number") from None
    return match


def read_values(run_folder):
    """Rows of spec/values.csv by row name, or None where the run left none."""
    path = os.path.join(run_folder, "spec", "values.csv")
    if not os.path.exists(path):
        return None
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ReportError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise ReportError(f"{path}: {record['value']!r} of row {record['row']} "
                                  "is not a number") from None
            values.setdefault(record["row"], []).append((value, record["where"]))
    return values


def number(value):
    return f"{float(value):.5g}"


def unit_text(unit):
    return UNITS.get(unit, unit or "")


def with_unit(text, unit):
    if not unit:
        return text
    return f"{text}{unit}" if unit == "°" else f"{text} {unit}"


def where_text(where, separator=", "):
    """'ss_hot cm_shift=-0.25 sample 4' becomes 'ss_hot, cm -0.25 V, sample 4'."""
    if not where:
        return ""
    words = where.split()
    parts = [words[0]]
    index = 1
    while index < len(words):
        word = words[index]
        if word == "sample" and index + 1 < len(words):
            parts.append(f"sample {words[index + 1]}")
            index += 2
            continue
        name, equals, value = word.partition("=")
        if name == "cm_shift" and equals:
            parts.append(f"cm {float(value):+g} V")
        else:
            parts.append(word)
        index += 1
    return separator.join(parts)


def limit_text(row):
    unit = unit_text(row.get("unit"))
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"≥ {number(low)}"
    elif high is not None:
        text = f"≤ {number(high)}"
    else:
        return "none, reported only"
    return with_unit(text, unit)


def source_text(run_folder, figure):
    bench = figure.split(".")[0]
    if bench == "model":
        return "model"
    if bench == "logic":
        return "RTL and gate level"
    if bench == "flow":
        return "OpenROAD"

    # the run's own cell netlists say which drawn blocks the bench held extracted
    cells = sorted(glob.glob(os.path.join(run_folder, "spec", bench, "*", "cells.spice")))
    if not cells:
        raise ReportError(f"no cells.spice of bench {bench} under {run_folder}/spec")
    with open(cells[0]) as handle:
        text = handle.read()
    extracted = [cell for cell in DRAWN if re.search(rf"^\* {cell}, extracted", text, re.M)]
    if extracted:
        return f"{', '.join(extracted)} extracted, other blocks schematic"
    if re.search(r"^\.subckt lep_core\s", text, re.M | re.I):
        return "schematic"
    return "schematic blocks, no core"


def measured(row, item, values):
    """(worst, where) for a row with a figure; both ends for a two-sided row or one with no limit."""
    unit = unit_text(row.get("unit"))
    two_sided = row.get("min") is not None and row.get("max") is not None
    no_limit = row.get("min") is None and row.get("max") is None
    if not (two_sided or no_limit):
        return with_unit(number(item['value']), unit), where_text(item["where"])

    samples = (values or {}).get(row["name"])
    if not samples:
        if item["count"]:
            return (with_unit(f"{number(item['low'])} to {number(item['high'])}", unit),
                    where_text(item["where"]))
        return with_unit(number(item['value']), unit), where_text(item["where"])
    least = min(samples)
    greatest = max(samples)
    if no_limit:
        return (with_unit(number(greatest[0]), unit) + " largest",
                where_text(greatest[1]))
    if least == greatest:
        return with_unit(number(least[0]), unit), where_text(least[1])
    return (with_unit(f"{number(least[0])} to {number(greatest[0])}", unit),
            f"{where_text(least[1], ' ')} (least), {where_text(greatest[1], ' ')} (greatest)")


def escape(text):
    return re.sub(r"([*`|\\])", r"\\\1", text)


def build_rows(report, run_folder, run_name, config, reasons):
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or "items" not in spec:
        raise ReportError("the report has no spec check with items")
    items = {item["name"]: item for item in spec["items"]}
    stretch_notes = {}
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            stretch_notes[match["name"]] = match
    values = read_values(run_folder)
    name = report.get("name")
    if not name:
        raise ReportError("the report has no configuration name")

    # signoff files a bench that simulates no corner under tt; the table says so instead
    cornerless = benches_without_corners(config)
    table = []
    for row in spec_rows(config):
        label = f"``{row['name']}``" + (f", {escape(row['about'])}" if row.get("about") else "")
        stretch = bool(row.get("stretch"))
        if stretch:
            label += " (stretch)"
        limit = limit_text(row)
        reason = pending_reason(reasons, name, row["name"], row["figure"].split(".")[0])

        # stretch rows are reported in the notes, every other row as an item
        if stretch:
            note = stretch_notes.get(row["name"])
            if note is None:
                raise ReportError(f"stretch row {row['name']} is not in the report's notes")
            verdict, text = note["verdict"], note["text"]
            if verdict.startswith("not measured"):
                figure = None
            else:
                figure = parse_item(text, row["name"])
                if verdict.startswith("met"):
                    status = "met"
                elif verdict.startswith("measured"):
                    status = "reported"
                elif verdict.startswith(("missed", "not met", "failed", "unmet")):
                    status = "unmet"
                else:
                    raise ReportError(f"stretch row {row['name']}: unknown verdict {verdict!r}")
        else:
            item = items.get(row["name"])
            if item is None:
                raise ReportError(f"row {row['name']} of {row['source_file']} is not in the report")
            text = item.get("text", "")
            if item["status"] == "pass":
                figure = parse_item(text, row["name"])
                status = "met"
            elif item["status"] == "fail":
                figure = parse_item(text, row["name"]) if ITEM.match(text) else None
                status = "unmet"
                reason = reason or item.get("pending")
            else:
                raise ReportError(f"row {row['name']}: unknown status {item['status']!r}")

        if figure is None:
            worst, where = "", ""
            if not (reason or text):
                raise ReportError(f"row {row['name']} has neither a figure nor a reason")
            if reason or stretch:
                status = f"pending: {escape(reason or text)}"
            else:
                status = f"unmet, not measured: {escape(text)}"
        else:
            worst, where = measured(row, figure, values)
            if row["figure"].split(".")[0] in cornerless:
                where = "no analog corner"
            if status == "unmet" and reason:
                status = f"unmet, pending: {escape(reason)}"
        source = source_text(run_folder, row["figure"]) if figure is not None else ""
        table.append([label, limit, worst, where, run_name, source, status])
    return table


def write_table(table, run_name, path):
    header = ["Row", "Limit", "Worst figure", "Where", "Run", "Source", "Status"]
    lines = [
        f".. Generated by doc/summary_table.py from the report of run {run_name}; "
        "rerun it rather than edit this file.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 30 11 12 17 5 12 13",
        "",
    ]
    for cells in [header] + table:
        for index, cell in enumerate(cells):
            prefix = "   * - " if index == 0 else "     - "
            lines.append((prefix + cell).rstrip())
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder")
    parser.add_argument("run_name")
    parser.add_argument("--config", default="signoff/lepbridge.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args()

    report_path = os.path.join(args.run_folder, "report.json")
    try:
        with open(report_path) as handle:
            report = json.load(handle)
        reasons = pending_reasons(os.path.join(ROOT, args.pending))
        table = build_rows(report, args.run_folder, args.run_name, args.config, reasons)
    except (OSError, ValueError, KeyError, TypeError, ReportError) as error:
        print(f"summary_table: {report_path}: {error}", file=sys.stderr)
        return 1
    write_table(table, args.run_name, args.output)
    print(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
