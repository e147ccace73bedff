#!/usr/bin/env python3
import argparse
import os
import sys
import tomllib

from crossings_table import (ROOT, TableError, commit_text, describe, judge, limit_text, read_config, read_report,
                             read_values, significant, unit_suffix, write_table)

MACRO = "fienrx"


# CONFIGURATION

def read_macro(path):
    corners, rows, benches, _ = read_config(path)
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    cells = config.get("library", {}).get("cells", [])
    if cells != [MACRO]:
        raise TableError("%s lists %s; the table needs the whole macro %s alone" % (path, cells, MACRO))
    for row in rows:
        if any(condition for condition in row["conditions"]):
            raise TableError("row %s has conditions; the table has one figure a corner" % row["name"])
    return corners, rows, benches


# DOCUMENT

def render(config, corners, rows, benches, results, run, commit):
    names = [corner["name"] for corner in corners]
    misses = [(result["row"], cell) for result in results for cell in result["misses"]]
    netlists = sorted({cell["netlist"] for result in results for cell in result["cells"]})

    # SUMMARY
    if not misses:
        outcome = "every figure meets its limit"
    elif len(misses) == 1:
        outcome = "one figure misses its limit"
    else:
        outcome = "%d figures miss their limits" % len(misses)
    lines = ["# Wake-up of the whole extracted macro", ""]
    lines.append("We run the %s bench on the flat netlist of the whole macro from `signoff extract signoff/macro.toml "
                 "fienrx`, with the top's wiring and the sequencer's routed cells, at the corners %s, and %s. signoff labels "
                 "these runs %s, since the configuration includes that netlist as it is."
                 % (" and ".join(benches), ", ".join(names), outcome, " and ".join(netlists)))
    lines.append("")
    lines += ["The configuration (%s) includes none of the locked limits and lies outside signoff/, so CI never "
              "runs it." % config, ""]
    if run["not_run"]:
        lines.append("The run left out the checks %s, and has the signoff verdict %s."
                     % (", ".join(run["not_run"]), run["verdict"]))
    else:
        lines.append("The whole run has the signoff verdict %s." % run["verdict"])
    if len(run["failed"]) == 1:
        lines[-1] += " Besides the rows below, the %s check failed." % run["failed"][0]
    elif run["failed"]:
        lines[-1] += " Besides the rows below, the checks %s failed." % ", ".join(run["failed"])
    lines += ["", "This note is written by scripts/macro_wake_table.py (`make macro-wake`) on commit %s." % commit, ""]

    # MISSES
    lines += ["## Misses", ""]
    for row, cell in misses:
        lines.append("- %s at %s: %s%s against %s" % (
            row["name"], describe(cell["corner"], cell["condition"]), cell["text"], unit_suffix(row), limit_text(row)))
    if not misses:
        lines.append("None.")
    lines.append("")

    # FIGURES
    lines += ["## Figures", "",
              "A missed figure is in bold.", "",
              "| Row | Limit | %s |" % " | ".join(names),
              "|---|---|" + "---|" * len(names)]
    for result in results:
        row = result["row"]
        texts = {cell["corner"]: ("**%s**" if cell["margin"] < 0 else "%s") % significant(float(cell["text"]))
                 for cell in result["cells"]}
        lines.append("| %s | %s | %s |" % (row["name"], limit_text(row),
                                          " | ".join(texts.get(name, "") for name in names)))
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Table of the wake bench on the whole extracted macro.")
    parser.add_argument("--config", default="crossings/macro_wake.toml")
    parser.add_argument("--run", default="build/signoff/macro_wake", help="signoff's output folder of the run")
    parser.add_argument("--out", default="doc/macro-wake.md")
    args = parser.parse_args(argv)

    try:
        corners, rows, benches = read_macro(args.config)
        values = read_values(os.path.join(args.run, "spec", "values.csv"), corners, rows)
        run, statuses = read_report(os.path.join(args.run, "report.json"), rows)
        results = judge(rows, values, statuses)
        config = os.path.relpath(os.path.abspath(args.config), ROOT)
        text = render(config, corners, rows, benches, results, run, commit_text(args.out))
    except TableError as error:
        print("macro_wake_table: %s" % error, file=sys.stderr)
        return 1

    write_table(args.out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
