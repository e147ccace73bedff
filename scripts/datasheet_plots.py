#!/usr/bin/env python3
"""Datasheet curves and the photocurrent table, from the runs of make datasheet-runs."""

import argparse
import glob
import math
import os
import re
import subprocess
import sys
import tomllib

import response

try:
    import matplotlib
except ImportError:
    sys.exit("datasheet_plots: matplotlib is not installed (python3 -m pip install matplotlib==3.10.0)")
matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
from matplotlib.collections import LineCollection  # noqa: E402

REFERENCE = 1e6  # the ac bench's low-frequency point
STEP_AT = 10e-9  # the step bench's current step
FIRST_BIT = 300e-9  # the function bench's pattern starts here
UNIT_INTERVAL = 1e-9
FIGURE_SIZE = (6.4, 4.0)  # inches, at 100 dpi
DPI = 100
VERDICT = re.compile(r"^row ([A-Za-z0-9_]+), (met|missed)[ :]")
UNMEASURED = re.compile(r"^row ([A-Za-z0-9_]+), not measured: .*the measure [A-Za-z0-9_]+ found nothing")
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class DatasheetError(Exception):
    pass


# READING

def folder(path):
    if not os.path.isdir(path):
        raise DatasheetError(f"{path}: no run folder (make datasheet-runs writes it)")
    return path


def one_run(pattern):
    """The one run folder that matches a glob pattern."""
    matches = sorted(path for path in glob.glob(pattern) if os.path.isdir(path))
    if len(matches) != 1:
        raise DatasheetError(f"{pattern}: {len(matches)} run folders, expected one")
    return matches[0]


def read_table(path, columns):
    """Rows of a wrdata file whose odd columns all repeat the scale, as the first column and the values."""
    rows = response.read_columns(path, columns)
    for number, row in enumerate(rows, 1):
        if any(row[index] != row[0] for index in range(2, columns, 2)):
            raise DatasheetError(f"{path}: row {number} has scale columns that differ")
    return [row[0] for row in rows], [[row[index] for row in rows] for index in range(1, columns, 2)]


def read_log_figure(path, name):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})")
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} lines '{name} = ...', expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise DatasheetError(f"{path}: '{name} = {found[0]}' is not a number")
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: '{name} = {found[0]}' is not finite")
    return value


def verdicts(path):
    """Row name and 'met', 'missed' or 'not measured' from the row lines that signoff sim printed.

    A row counts as not measured only when a measure found nothing, which a saturated chain does; any
    other reason for a missing value is an error of the run.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})")
    rows = {}
    for number, line in enumerate(lines, 1):
        if not line.startswith("row "):
            continue
        match = VERDICT.match(line)
        unmeasured = UNMEASURED.match(line)
        if match:
            rows[match.group(1)] = match.group(2)
        elif unmeasured:
            rows[unmeasured.group(1)] = "not measured"
        else:
            raise DatasheetError(f"{path}:{number}: neither met, missed nor a measure that found nothing: '{line.strip()}'")
    if not rows:
        raise DatasheetError(f"{path}: no row verdicts")
    return rows


def stretch_rows(config):
    """Names of the rows that gate nothing, from the configuration and the files it includes."""
    names = set()
    pending = [config]
    while pending:
        path = pending.pop()
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: cannot read the configuration ({error})")
        included = data.get("include", [])
        pending += [included] if isinstance(included, str) else included
        names |= {row["name"] for row in data.get("spec", []) if row.get("stretch")}
    return names


def amps(text):
    match = re.fullmatch(r"([0-9.]+)([fpnum]?)", text)
    if not match:
        raise DatasheetError(f"photocurrent '{text}' is not a number with an optional f, p, n, u or m")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def low_frequency(frequencies, values):
    """Magnitude at the reference frequency, which response.bandwidth takes as its level."""
    for frequency, value in zip(frequencies, values):
        if frequency >= REFERENCE * (1 - 1e-9):
            return abs(value)
    raise DatasheetError(f"the sweep ends at {frequencies[-1]:.4g} Hz, below {REFERENCE:.4g} Hz")


# INPUTS

def transimpedance(runs, corners):
    run = folder(os.path.join(runs, "ac"))
    curves = {}
    for corner in corners:
        path = os.path.join(one_run(os.path.join(run, "spec", "ac", f"{corner}_cj_*")), "transimpedance.txt")
        curves[corner] = response.read_frequency_response(path)
    return run, curves


def steps(runs):
    run = folder(os.path.join(runs, "step"))
    curves = {}
    for cj in ("25f", "400f"):
        path = os.path.join(folder(os.path.join(run, "spec", "step", f"tt_cj_{cj}")), "step.txt")
        times, values = response.read_waveform(path)
        curves[cj] = times, values, response.overshoot_pct(times, values, STEP_AT)
    return run, curves


def eye(runs):
    """Traces of out - ref in mV against time in UI, two UI long, one starting at every bit."""
    run = folder(os.path.join(runs, "function"))
    bench = folder(os.path.join(run, "spec", "function", "tt"))
    times, (out, ref) = read_table(os.path.join(bench, "function.txt"), 4)
    phase = read_log_figure(os.path.join(bench, "run.log"), "eye_phase_ps") * 1e-12

    # Each trace starts half a unit before the bench's eye centre, so the eyes sit at 0.5 and 1.5 UI.
    start = FIRST_BIT + phase - UNIT_INTERVAL / 2
    traces = []
    bit = 0
    while start + (bit + 2) * UNIT_INTERVAL <= times[-1]:
        left = start + bit * UNIT_INTERVAL
        traces.append([((time - left) / UNIT_INTERVAL, (high - low) * 1e3) for time, high, low in zip(times, out, ref)
                       if left <= time <= left + 2 * UNIT_INTERVAL])
        bit += 1
    if not traces:
        raise DatasheetError(f"{bench}/function.txt ends at {times[-1]:.4g} s, before two unit intervals of the pattern")
    return run, traces


def wake(runs):
    run = folder(os.path.join(runs, "wake"))
    times, levels = read_table(os.path.join(folder(os.path.join(run, "spec", "wake", "tt")), "wake.txt"), 8)
    return run, (times, dict(zip(("pd", "ready", "out", "ref"), levels)))


def supply(runs, corners):
    run = folder(os.path.join(runs, "psrr"))
    curves = {}
    for corner in corners:
        bench = folder(os.path.join(run, "spec", "psrr", corner))
        curves[corner] = (response.read_frequency_response(os.path.join(bench, "supply_gain.txt")),
                          response.read_frequency_response(os.path.join(bench, "supply_gain_well.txt")))
    return run, curves


def photocurrent(runs, corners, photocurrents, stretch):
    """One entry a corner and photocurrent: Zt, bandwidth, and the rows that did not hold.

    Every run must give a verdict on the same rows, so a run whose log lost a row is refused.
    """
    entries = []
    names = None
    for corner in corners:
        for iph in photocurrents:
            run = folder(os.path.join(runs, "photocurrent", f"{corner}_iph_{iph}"))
            ac = one_run(os.path.join(run, "spec", "ac", f"{corner}_*"))
            frequencies, values = response.read_frequency_response(os.path.join(ac, "transimpedance.txt"))
            rows = verdicts(os.path.join(run, "signoff.log"))
            names = names or (set(rows), run)
            if set(rows) != names[0]:
                different = ", ".join(sorted(set(rows) ^ names[0]))
                raise DatasheetError(f"{run}/signoff.log: the rows differ from those of {names[1]} in {different}")
            missed = sorted(name for name, verdict in rows.items() if verdict == "missed" and name not in stretch)
            unmeasured = sorted(name for name, verdict in rows.items() if verdict == "not measured" and name not in stretch)
            entries.append({
                "corner": corner,
                "iph": iph,
                "amps": amps(iph),
                "run": run,
                "zt_dbohm": 20 * math.log10(low_frequency(frequencies, values)),
                "bw_mhz": response.bandwidth(frequencies, values, REFERENCE) / 1e6,
                "held": not missed and not unmeasured,
                "missed": missed,
                "unmeasured": unmeasured,
                "stretch": sorted(name for name, verdict in rows.items() if verdict != "met" and name in stretch),
            })
    return entries


# PHOTOCURRENT TABLE

def failed_rows(entry):
    return entry["missed"] + [f"{name} (not measured)" for name in entry["unmeasured"]]


def rows_cell(entry):
    parts = ["every row held"] if entry["held"] else ["missed " + ", ".join(failed_rows(entry))]
    if entry["stretch"]:
        parts.append("stretch missed " + ", ".join(entry["stretch"]))
    return "; ".join(parts)


def ranges(entries, corners):
    """For each corner, the entry up to which every gating row held from the lowest photocurrent, and the next."""
    found = {}
    for corner in corners:
        sweep = sorted((entry for entry in entries if entry["corner"] == corner), key=lambda entry: entry["amps"])
        held = None
        following = None
        for entry in sweep:
            if not entry["held"]:
                following = entry
                break
            held = entry
        found[corner] = held, following
    return found


def photocurrent_table(entries, corners, commit):
    lines = [
        f"Generated by `make datasheet-plots` (scripts/datasheet_plots.py) on commit {commit}.",
        "",
        "# Photocurrent range",
        "",
        "The ac, noise, step, op, psrr and loop benches ran on the extracted core with a DC photocurrent iph into",
        "the detector's junction, one `signoff sim` for each corner and photocurrent (`make datasheet-runs`, runs",
        "in build/signoff/datasheet/photocurrent/CORNER_iph_IPH). Zt at 1 MHz and the -3 dB bandwidth are",
        "measured by scripts/response.py from the ac bench's transimpedance.txt. The rows column gives signoff's",
        "verdicts from the run's signoff.log. Stretch rows gate nothing, so they are listed but do not end the range.",
        "",
        "![Transimpedance and bandwidth against photocurrent](photocurrent.png)",
        "",
        "| Corner | Photocurrent (uA) | Zt (dBOhm) | Bandwidth (MHz) | Rows |",
        "|---|---|---|---|---|",
    ]
    for entry in entries:
        lines.append(f"| {entry['corner']} | {entry['amps'] * 1e6:g} | {entry['zt_dbohm']:.2f} | "
                     f"{entry['bw_mhz']:.0f} | {rows_cell(entry)} |")
    lines += [
        "",
        "## Range",
        "",
        "| Corner | Every row held up to (uA) | First rows missed above it |",
        "|---|---|---|",
    ]
    for corner, (held, following) in ranges(entries, corners).items():
        upper = "none" if held is None else f"{held['amps'] * 1e6:g}"
        if following is None:
            beyond = "none in the sweep"
        else:
            beyond = f"{', '.join(failed_rows(following))} at {following['amps'] * 1e6:g} uA"
        lines.append(f"| {corner} | {upper} | {beyond} |")
    return "\n".join(lines) + "\n"


# FIGURES

def commit():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git work tree)"
    return result.stdout.strip()


def figure(rows=1):
    canvas, axes = pyplot.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True, squeeze=False)
    return canvas, [row[0] for row in axes]


def save(canvas, path, source, revision):
    canvas.text(0.995, 0.005, f"{source}, {revision}", ha="right", va="bottom", fontsize=6, color="0.45")
    canvas.tight_layout(rect=(0, 0.02, 1, 1))
    canvas.savefig(path, dpi=DPI)
    pyplot.close(canvas)


def draw_transimpedance(path, run, curves, revision):
    canvas, (axes,) = figure()
    for corner, (frequencies, values) in curves.items():
        axes.semilogx(frequencies, [20 * math.log10(abs(value)) for value in values], label=corner, linewidth=1.2)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance (dBOhm)")
    axes.set_title("Transimpedance at the five corners, Cj 400 fF")
    axes.set_xlim(frequencies[0], frequencies[-1])
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(canvas, path, run, revision)


def draw_steps(path, run, curves, revision):
    canvas, (axes,) = figure()
    for cj, (times, values, overshoot) in curves.items():
        start = [value for time, value in zip(times, values) if time <= STEP_AT][-1]
        axes.plot([time * 1e9 for time in times], [(value - start) * 1e3 for value in values],
                  label=f"Cj {cj[:-1]} fF, overshoot {overshoot:.1f} %", linewidth=1.2)
    axes.set_xlim(STEP_AT * 1e9 - 1, STEP_AT * 1e9 + 5)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("out from its dark level (mV)")
    axes.set_title("Response to a 10 uA photocurrent step at 10 ns, tt")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    save(canvas, path, run, revision)


def draw_eye(path, run, traces, revision):
    canvas, (axes,) = figure()
    axes.add_collection(LineCollection(traces, linewidths=0.6, colors="tab:blue", alpha=0.35))
    values = [point[1] for trace in traces for point in trace]
    margin = 0.05 * (max(values) - min(values))
    axes.set_xlim(0, 2)
    axes.set_ylim(min(values) - margin, max(values) + margin)
    axes.set_xlabel("Time (UI of 1 ns)")
    axes.set_ylabel("out - ref (mV)")
    axes.set_title(f"Eye of out - ref, PRBS7 at 1 Gb/s, 40 uA, tt ({len(traces)} traces)")
    axes.grid(True, linewidth=0.3)
    save(canvas, path, run, revision)


def draw_wake(path, run, trace, revision):
    times, levels = trace
    nanoseconds = [time * 1e9 for time in times]
    canvas, (logic, outputs) = figure(2)
    logic.plot(nanoseconds, levels["pd"], label="pd", linewidth=1.0)
    logic.plot(nanoseconds, levels["ready"], label="ready", linewidth=1.0)
    logic.set_ylabel("Level (V)")
    logic.set_title("Supply ramp to 100 ns, release at 302.5 ns, 5 ns pd pulse, tt")
    logic.legend(fontsize=8, loc="center right")
    logic.grid(True, linewidth=0.3)
    outputs.plot(nanoseconds, levels["out"], label="out", linewidth=1.0)
    outputs.plot(nanoseconds, levels["ref"], label="ref", linewidth=1.0, linestyle="--")
    outputs.set_ylabel("Level (V)")
    outputs.set_xlabel("Time (ns)")
    outputs.set_xlim(0, nanoseconds[-1])
    outputs.legend(fontsize=8, loc="lower right")
    outputs.grid(True, linewidth=0.3)
    save(canvas, path, run, revision)


def draw_supply(path, run, curves, revision):
    canvas, (axes,) = figure()
    colours = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    for colour, (corner, (clean, well)) in zip(colours, curves.items()):
        axes.loglog(clean[0], [abs(value) for value in clean[1]], color=colour, linewidth=1.2, label=corner)
        axes.loglog(well[0], [abs(value) for value in well[1]], color=colour, linewidth=1.0, linestyle="--")
    corners = axes.legend(fontsize=7, loc="upper left")
    styles = [axes.plot([], [], color="0.3", linewidth=1.2)[0], axes.plot([], [], color="0.3", linewidth=1.0, linestyle="--")[0]]
    axes.legend(styles, ["detector well on a clean node", "detector well on vdd"], fontsize=7, loc="lower right")
    axes.add_artist(corners)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|out - ref| / |vdd|")
    axes.set_title("Supply gain, vdd to out - ref, Cj 400 fF")
    axes.grid(True, which="both", linewidth=0.3)
    save(canvas, path, run, revision)


def draw_photocurrent(path, entries, corners, source, revision):
    canvas, (gain, band) = figure(2)
    colours = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    for colour, corner in zip(colours, corners):
        sweep = [entry for entry in entries if entry["corner"] == corner]
        currents = [entry["amps"] * 1e6 for entry in sweep]
        for axes, key in ((gain, "zt_dbohm"), (band, "bw_mhz")):
            axes.plot(currents, [entry[key] for entry in sweep], color=colour, linewidth=1.0, label=corner)
            for entry in sweep:
                axes.plot(entry["amps"] * 1e6, entry[key], marker="o", color=colour,
                          markerfacecolor=colour if entry["held"] else "white")
    marks = [gain.plot([], [], marker="o", linestyle="", color="0.3")[0],
             gain.plot([], [], marker="o", linestyle="", color="0.3", markerfacecolor="white")[0]]
    lines = [line for line in gain.get_lines() if line.get_label() in corners]
    gain.legend(lines + marks, corners + ["every row held", "a row missed"], fontsize=7, loc="lower left")
    gain.set_ylabel("Zt at 1 MHz (dBOhm)")
    gain.set_title("Transimpedance and bandwidth against photocurrent, Cj 400 fF")
    gain.grid(True, linewidth=0.3)
    band.set_ylabel("Bandwidth (MHz)")
    band.set_xlabel("Average photocurrent (uA)")
    band.grid(True, linewidth=0.3)
    save(canvas, path, source, revision)


# COMMAND LINE

def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/datasheet", help="the folder of make datasheet-runs")
    parser.add_argument("--out", default="doc", help="the folder of the pictures and photocurrent.md")
    parser.add_argument("--config", default="signoff/fienrx.toml", help="the configuration, for its stretch rows")
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_cold,ff_hot")
    parser.add_argument("--sweep-corners", default="tt,ss_hot", help="corners of the photocurrent sweep")
    parser.add_argument("--photocurrents", default="0,25u,50u,75u,100u,125u,150u", help="as the run folders name them")
    options = parser.parse_args(arguments)
    corners = options.corners.split(",")
    sweep_corners = options.sweep_corners.split(",")
    photocurrents = options.photocurrents.split(",")

    # Every input is read before anything is drawn, so a missing or garbled one leaves doc/ as it was.
    try:
        folder(options.runs)
        ac_run, zt_curves = transimpedance(options.runs, corners)
        step_run, step_curves = steps(options.runs)
        eye_run, eye_traces = eye(options.runs)
        wake_run, wake_trace = wake(options.runs)
        supply_run, supply_curves = supply(options.runs, corners)
        entries = photocurrent(options.runs, sweep_corners, photocurrents, stretch_rows(options.config))
    except (DatasheetError, response.ResponseError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    revision = commit()
    os.makedirs(options.out, exist_ok=True)
    draw_transimpedance(os.path.join(options.out, "transimpedance.png"), ac_run, zt_curves, revision)
    draw_steps(os.path.join(options.out, "step.png"), step_run, step_curves, revision)
    draw_eye(os.path.join(options.out, "eye.png"), eye_run, eye_traces, revision)
    draw_wake(os.path.join(options.out, "wake.png"), wake_run, wake_trace, revision)
    draw_supply(os.path.join(options.out, "supply_rejection.png"), supply_run, supply_curves, revision)
    draw_photocurrent(os.path.join(options.out, "photocurrent.png"), entries, sweep_corners,
                      os.path.join(options.runs, "photocurrent"), revision)
    with open(os.path.join(options.out, "photocurrent.md"), "w") as handle:
        handle.write(photocurrent_table(entries, sweep_corners, revision))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
