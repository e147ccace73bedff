#!/usr/bin/env python3
import argparse
import csv
import itertools
import json
import math
import os
import subprocess
import sys
import tomllib

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PROJECT_ROWS = ("headroom", "supply_gain_10m", "supply_gain_100m", "stability_rgc_replica", "stability_feedback_replica")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class TableError(Exception):
    pass


# CONFIGURATION

def read_config(path):
    if not os.path.isfile(path):
        raise TableError("no configuration at %s" % path)
    with open(path, "rb") as stream:
        try:
            config = tomllib.load(stream)
        except tomllib.TOMLDecodeError as error:
            raise TableError("%s: %s" % (path, error))

    # An included file could carry rows or corners that this script never sees.
    if "include" in config:
        raise TableError("%s includes another file; the table needs every row and corner in one file" % path)

    corners = config.get("corner", [])
    if not corners:
        raise TableError("%s has no [[corner]]" % path)
    names = [corner["name"] for corner in corners]
    if len(set(names)) != len(names):
        raise TableError("%s names a corner twice" % path)

    rows = []
    for spec in config.get("spec", []):
        if "samples" in spec:
            raise TableError("row %s has samples; mismatch rows are not tabulated here" % spec["name"])
        if "min" not in spec and "max" not in spec:
            raise TableError("row %s has no limit" % spec["name"])
        unknown = [corner for corner in spec.get("corners", []) if corner not in names]
        if unknown:
            raise TableError("row %s names unknown corners %s" % (spec["name"], ", ".join(unknown)))
        at = spec.get("at", {})
        keys = list(at)
        choices = [value if isinstance(value, list) else [value] for value in at.values()]
        conditions = [tuple((key, str(value)) for key, value in zip(keys, combination))
                      for combination in itertools.product(*choices)]
        rows.append({
            "name": spec["name"],
            "min": spec.get("min"),
            "max": spec.get("max"),
            "unit": spec.get("unit", ""),
            "corners": spec.get("corners", names),
            "conditions": conditions,
        })
    if not rows:
        raise TableError("%s has no [[spec]] row" % path)

    benches = [bench["name"] for bench in config.get("bench", [])]
    drawn = sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))
    return corners, rows, benches, drawn


# SIGNOFF OUTPUT

def parse_where(where, corner_names, line):
    words = where.split()
    if not words or words[0] not in corner_names:
        raise TableError("values.csv line %d: unknown corner in '%s'" % (line, where))
    condition = []
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise TableError("values.csv line %d: cannot read condition '%s'" % (line, word))
        condition.append((key, value))
    return words[0], tuple(sorted(condition))


def read_values(path, corners, rows):
    if not os.path.isfile(path):
        raise TableError("no values at %s" % path)
    corner_names = {corner["name"] for corner in corners}
    row_units = {row["name"]: row["unit"] for row in rows}
    values = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise TableError("%s: header is %s, expected %s" % (path, header, ",".join(VALUES_HEADER)))
        for record in reader:
            line = reader.line_num
            if len(record) != len(VALUES_HEADER):
                raise TableError("values.csv line %d: %d fields, expected %d" % (line, len(record), len(VALUES_HEADER)))
            name, where, text, unit, netlist = record
            if name not in row_units:
                raise TableError("values.csv line %d: row %s is not in the configuration" % (line, name))
            if unit != row_units[name]:
                raise TableError("values.csv line %d: unit '%s', row %s has '%s'" % (line, unit, name, row_units[name]))
            try:
                value = float(text)
            except ValueError:
                raise TableError("values.csv line %d: cannot read value '%s'" % (line, text))
            if not math.isfinite(value):
                raise TableError("values.csv line %d: value %s is not a figure" % (line, text))
            if not netlist:
                raise TableError("values.csv line %d: no netlist kind" % line)
            corner, condition = parse_where(where, corner_names, line)
            key = (name, corner, condition)
            if key in values:
                raise TableError("values.csv line %d: second value for %s at %s" % (line, name, where))
            values[key] = {"text": text, "value": value, "netlist": netlist}
    if not values:
        raise TableError("%s holds no values; the run is empty" % path)

    for row in rows:
        for corner in row["corners"]:
            for condition in row["conditions"]:
                if (row["name"], corner, tuple(sorted(condition))) not in values:
                    raise TableError("no figure for row %s at %s" % (row["name"], describe(corner, condition)))
    return values


def read_report(path, rows):
    if not os.path.isfile(path):
        raise TableError("no report at %s" % path)
    with open(path) as stream:
        try:
            report = json.load(stream)
        except json.JSONDecodeError as error:
            raise TableError("%s: %s" % (path, error))
    verdict = report.get("verdict")
    if verdict not in ("PASS", "OPEN", "PARTIAL", "FAIL"):
        raise TableError("%s: verdict %s" % (path, verdict))
    spec = report.get("checks", {}).get("spec")
    if spec is None:
        raise TableError("%s has no spec check" % path)
    statuses = {item.get("name"): item.get("status") for item in spec.get("items", [])}
    for row in rows:
        if row["name"] not in statuses:
            raise TableError("%s has no item for row %s" % (path, row["name"]))
    failed = [name for name, check in report["checks"].items() if name != "spec" and check.get("status") == "fail"]
    return {"verdict": verdict, "not_run": report.get("not_run", []), "failed": failed}, statuses


# MARGINS

def describe(corner, condition):
    return " ".join([corner] + ["%s=%s" % pair for pair in condition])


def margin(row, value):
    margins = []
    if row["min"] is not None:
        margins.append(value - row["min"])
    if row["max"] is not None:
        margins.append(row["max"] - value)
    return min(margins)


def judge(rows, values, statuses):
    results = []
    for row in rows:
        cells = []
        for corner in row["corners"]:
            for condition in row["conditions"]:
                entry = values[(row["name"], corner, tuple(sorted(condition)))]
                cells.append({
                    "corner": corner,
                    "condition": condition,
                    "text": entry["text"],
                    "netlist": entry["netlist"],
                    "margin": margin(row, entry["value"]),
                })
        misses = [cell for cell in cells if cell["margin"] < 0]
        worst = min(cells, key=lambda cell: cell["margin"])

        # signoff gives one status for the whole row. A row that it fails must miss somewhere in
        # this table, and a row that it passes nowhere.
        status = statuses[row["name"]]
        if status == "pass" and misses:
            where = describe(misses[0]["corner"], misses[0]["condition"])
            raise TableError("row %s: signoff passed it, but the figure at %s misses its limit" % (row["name"], where))
        if status in ("fail", "open") and not misses:
            raise TableError("row %s: signoff failed it, but every figure meets its limit" % row["name"])
        if status not in ("pass", "fail", "open"):
            raise TableError("row %s: signoff status %s" % (row["name"], status))

        results.append({"row": row, "cells": cells, "misses": misses, "worst": worst})
    return results


# COMMIT

def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def commit_text(out):
    # The table's own earlier version does not count as a change to the tree it describes.
    try:
        head = git("rev-parse", "--short", "HEAD")
        changes = git("status", "--porcelain")
        own = os.path.relpath(os.path.abspath(out), ROOT)
    except (OSError, subprocess.CalledProcessError) as error:
        raise TableError("cannot read the commit: %s" % error)
    if not head:
        raise TableError("git gave no commit")
    changes = [line for line in changes.splitlines() if line.split(None, 1)[-1] != own]
    return "`%s` + uncommitted changes" % head if changes else "`%s`" % head


# DOCUMENT

def significant(value):
    text = "%.4g" % value
    if "e+" in text:
        text = "%.0f" % value
    return text


def unit_suffix(row):
    return " " + row["unit"] if row["unit"] else ""


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append("at least %g" % row["min"])
    if row["max"] is not None:
        parts.append("at most %g" % row["max"])
    return " and ".join(parts) + unit_suffix(row)


def render(config, corners, rows, benches, drawn, results, run, commit):
    netlists = sorted({cell["netlist"] for result in results for cell in result["cells"]})
    misses = [(result["row"], cell) for result in results for cell in result["misses"]]
    project_rows = [row["name"] for row in rows if row["name"] in PROJECT_ROWS]

    # SUMMARY
    if not misses:
        outcome = "every figure meets its limit"
    elif len(misses) == 1:
        outcome = "one figure misses its limit"
    else:
        outcome = "%d figures miss their limits" % len(misses)
    lines = ["# Crossings of the ranges", ""]
    # signoff labels a run by its schematic cells, so a drawn cell is named from the configuration.
    if drawn:
        source = ("the extracted layout of %s with the other blocks as schematic (signoff labels these runs %s)"
                  % (" and ".join(drawn), " and ".join(netlists)))
    else:
        source = "the %s netlist" % " and ".join(netlists)
    lines.append("We run the short benches (%s) once at %d crossings of the process, supply, temperature and passive "
                 "ranges that the sign-off corners leave out. Every figure below comes from %s, and %s."
                 % (", ".join(benches), len(corners), source, outcome))
    lines.append("")
    if len(project_rows) == 1:
        lines += ["The limits are the specification's, except for %s, which is the project's own." % project_rows[0], ""]
    elif project_rows:
        lines += ["The limits are the specification's, except for %s and %s, which are the project's own."
                  % (", ".join(project_rows[:-1]), project_rows[-1]), ""]
    lines += ["The configuration (%s) includes none of the locked limits and lies outside signoff/, "
              "so CI never runs it." % config, ""]
    if run["not_run"]:
        lines.append("The run left out the checks %s, and has the signoff verdict %s."
                     % (", ".join(run["not_run"]), run["verdict"]))
    else:
        lines.append("The whole run has the signoff verdict %s." % run["verdict"])
    if len(run["failed"]) == 1:
        lines[-1] += " Besides the rows below, the %s check failed." % run["failed"][0]
    elif run["failed"]:
        lines[-1] += " Besides the rows below, the checks %s failed." % ", ".join(run["failed"])
    lines += ["", "This note is written by scripts/crossings_table.py (`make crossings`) on commit %s." % commit, ""]

    # CORNERS
    lines += ["## Corners", "",
              "| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |",
              "|---|---|---|---|---|---|"]
    for corner in corners:
        settings = [str(corner.get(key, "not set")) for key in ("process", "vdd", "temp", "res", "cap")]
        lines.append("| %s |" % " | ".join([corner["name"]] + settings))
    lines.append("")

    # MISSES
    lines += ["## Misses", ""]
    for row, cell in misses:
        lines.append("- %s at %s: %s%s against %s" % (
            row["name"], describe(cell["corner"], cell["condition"]), cell["text"], unit_suffix(row), limit_text(row)))
    if not misses:
        lines.append("None.")
    lines.append("")

    # MARGINS
    lines += ["## Margins", "",
              "The margin is the distance from the limit, negative where the limit is missed.", "",
              "| Row | Limit | Smallest margin | Where | Missed |",
              "|---|---|---|---|---|"]
    for result in results:
        row, worst = result["row"], result["worst"]
        lines.append("| %s | %s | %s%s | %s | %d of %d |" % (
            row["name"], limit_text(row), significant(worst["margin"]), unit_suffix(row),
            describe(worst["corner"], worst["condition"]), len(result["misses"]), len(result["cells"])))
    lines.append("")

    # FIGURES
    lines += ["## Figures", "",
              "| Row | Where | Figure | Limit | Margin | Result |",
              "|---|---|---|---|---|---|"]
    for result in results:
        row = result["row"]
        for cell in result["cells"]:
            lines.append("| %s | %s | %s%s | %s | %s%s | %s |" % (
                row["name"], describe(cell["corner"], cell["condition"]), cell["text"], unit_suffix(row),
                limit_text(row), significant(cell["margin"]), unit_suffix(row),
                "**missed**" if cell["margin"] < 0 else "met"))
    return "\n".join(lines)


def write_table(path, text):
    # Written beside the target and renamed, so a failed run never leaves half a table.
    temporary = path + ".tmp"
    with open(temporary, "w") as stream:
        stream.write(text + "\n")
    os.replace(temporary, path)


def main(argv):
    parser = argparse.ArgumentParser(description="Table of the crossing-corner run for doc/crossings.md.")
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--run", default="build/signoff/crossings", help="signoff's output folder of the run")
    parser.add_argument("--out", default="doc/crossings.md")
    args = parser.parse_args(argv)

    try:
        corners, rows, benches, drawn = read_config(args.config)
        values = read_values(os.path.join(args.run, "spec", "values.csv"), corners, rows)
        run, statuses = read_report(os.path.join(args.run, "report.json"), rows)
        results = judge(rows, values, statuses)
        config = os.path.relpath(os.path.abspath(args.config), ROOT)
        text = render(config, corners, rows, benches, drawn, results, run, commit_text(args.out))
    except TableError as error:
        print("crossings_table: %s" % error, file=sys.stderr)
        return 1

    write_table(args.out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
