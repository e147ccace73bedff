#!/usr/bin/env python3
"""Parameters of the real-number model, fitted to the front end's transistors at one corner."""

import argparse
import math
import os
import re
import subprocess
import sys

import response

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CJ = 400e-15
SETTLE_BAND = 5e-3
NOISE_BAND = (10e3, 500e6)
OFFSET_SAMPLES = 30  # as the dark offset row, with the same seeds

# ngspice reads these before the deck, as the sign-off's own runs do
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}

DETECTOR_PARTS = {"cj": "junction well", "rs": "junction in", "rpd": "junction vp", "cn0": "vp well",
                  "rp": "vp blocked", "cblock": "blocked well"}


class FitError(Exception):
    pass


# DETECTOR

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise FitError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_detector(path, cj):
    """Element values of the detector subcircuit, checked against the nodes the model assumes."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FitError(f"{path}: cannot read ({error.strerror})")
    inside = False
    values = {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1:2] == ["detector"]:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            name = words[0].lower()
            if name not in DETECTOR_PARTS:
                raise FitError(f"{path}: detector element {words[0]} is not in the model")
            if len(words) != 4 or " ".join(words[1:3]) != DETECTOR_PARTS[name]:
                raise FitError(f"{path}: {words[0]} is not between {DETECTOR_PARTS[name]}")
            values[name] = cj if words[3] == "{cj}" else spice_number(words[3])
    missing = sorted(set(DETECTOR_PARTS) - set(values))
    if missing:
        raise FitError(f"{path}: the detector has no {', '.join(missing)}")
    return values


def detector_division(detector, input_resistance, frequency):
    """Share of the junction current that reaches the amplifier's input."""
    s = 2j * math.pi * frequency
    blocked = detector["rp"] + 1 / (s * detector["cblock"])
    well_cap = 1 / (s * detector["cn0"])
    diffusion = detector["rpd"] + well_cap * blocked / (well_cap + blocked)
    junction = 1 / (s * detector["cj"])
    shunt = junction * diffusion / (junction + diffusion)
    return shunt / (shunt + detector["rs"] + input_resistance)


# TRANSISTOR RUNS

def deck_header(title, cells, header=None):
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise FitError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    lines = [title, f".include {header}", f".include {netlist}"]
    for name in cells:
        lines.append(f".include {os.path.join(ROOT, name)}")
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, deck):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or re.search(r"^\s*(Error|error:)", text, re.MULTILINE):
        raise FitError(f"ngspice failed on {path}; see {log}")
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE):
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise FitError(f"{log}: '{match.group(0).strip()}' is not a figure")
    return figures


def awake_runs(folder, detector):
    """Dark levels, input resistance, input noise and the transimpedance sweep of the awake chain."""
    deck = deck_header("Fienrx model fit, awake chain",
                       ["circuits/fienrx.sp", "benches/detector.sp", "benches/la_input.sp",
                        "benches/reference.sp", "benches/awake_chain.sp"])
    deck += f""".param cj={CJ}
vdd vdd 0 {{vdd}}
vref vref 0 {{vdd}}
Ij vdd junction dc 0 ac 1
Xchain junction out ref vdd vref vdd awake_chain

.control
op
let out_dark = v(out)
let ref_dark = v(ref)
echo "out_dark = $&out_dark"
echo "ref_dark = $&ref_dark"
ac dec 20 1meg 5g
wrdata transimpedance.txt v(out)
let input_current = (v(junction) - v(xchain.in))/{detector['rs']}
let input_impedance = v(xchain.in)/input_current
let input_resistance = real(input_impedance[0])
echo "input_resistance = $&input_resistance"
ac lin 1 1meg 1meg
let zt_lf = vm(out,ref)
noise v(out,ref) Ij dec 20 {NOISE_BAND[0]} {NOISE_BAND[1]} 1
let input_noise = onoise_total/ac2.zt_lf
echo "input_noise = $&input_noise"
.endc
.end
"""
    figures = run_ngspice(folder, "awake", deck)
    need(figures, ["out_dark", "ref_dark", "input_resistance", "input_noise"], "awake")
    frequencies, transimpedance = response.read_frequency_response(os.path.join(folder, "transimpedance.txt"))
    return figures, frequencies, transimpedance


def wake_run(folder):
    """A power-down and wake-up from the awake state, with the sequencer and the chain as transistors.

    The operating point leaves the outputs clamped at a level that only leakage sets, so a first
    wake-up comes before the power-down whose levels the model takes. The settling times are
    interpolated between samples, which lets the run take steps of up to 1 ns.
    """
    first_release, fall, release, end = 10e-9, 260e-9, 280e-9, 600e-9
    deck = deck_header("Fienrx model fit, wake-up",
                       ["circuits/fienrx.sp", "benches/detector.sp", "benches/la_input.sp",
                        "benches/reference.sp"])
    deck += f""".param cj={CJ}
vdd vdd 0 {{vdd}}
vref vref 0 {{vdd}}
Xreference iref vdd vref reference
Vclk clk_source 0 pulse(0 {{vdd}} 2n 200p 200p 4.8n 10n)
Vpd pd_source 0 pwl(0 {{vdd}} {first_release} {{vdd}} {first_release + 200e-12} 0 {fall} 0 {fall + 200e-12} {{vdd}}
+ {release} {{vdd}} {release + 200e-12} 0)
Xclk_buffer clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xpd_buffer pd_source 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
Xdetector in junction vdd detector
Xdut in out ref iref clk pd 0 ready rssi vdd 0 fienrx
Rrssi rssi 0 20k
Xla out vdd la_input
Xla_ref ref vdd la_input

.option klu
.control
save out ref pd xdut.clamp
tran 50p {end} 0 1n
wrdata wake.txt v(out) v(ref)
meas tran released when v(pd)=0.9 fall=1 from={release}
meas tran opened when v(xdut.clamp)=0.9 fall=1 from={release}
meas tran ref_pd find v(ref) at={release}
meas tran ref_open find v(ref) at=opened
meas tran out_final avg v(out) from={end - 50e-9} to={end}
meas tran ref_final avg v(ref) from={end - 50e-9} to={end}
echo "released = $&released"
echo "opened = $&opened"
echo "ref_pd = $&ref_pd"
echo "ref_open = $&ref_open"
echo "out_final = $&out_final"
echo "ref_final = $&ref_final"
.endc
.end
"""
    figures = run_ngspice(folder, "wake", deck)
    need(figures, ["released", "opened", "ref_pd", "ref_open", "out_final", "ref_final"], "wake")
    try:
        rows = response.read_columns(os.path.join(folder, "wake.txt"), 4)
    except response.ResponseError as error:
        raise FitError(str(error))
    times = [row[0] for row in rows]
    figures["ref_settled"] = settled_at(times, [row[3] for row in rows], figures["ref_final"], figures["released"])
    figures["out_settled"] = settled_at(times, [row[1] for row in rows], figures["out_final"], figures["opened"])
    if figures["ref_settled"] > end - 60e-9 or figures["out_settled"] > end - 60e-9:
        raise FitError(f"out or ref is still settling at the end of the wake-up run ({figures})")
    return figures


def settled_at(times, values, final, start):
    """Time from which values stay within the settling band around final, start if they never leave it."""
    last = None
    for index, (time, value) in enumerate(zip(times, values)):
        if time >= start and abs(value - final) > SETTLE_BAND:
            last = index
    if last is None:
        return start
    if last == len(times) - 1:
        return times[last]
    edge = final + math.copysign(SETTLE_BAND, values[last] - final)
    share = (values[last] - edge) / (values[last] - values[last + 1])
    return times[last] + share * (times[last + 1] - times[last])


def offset_sigma(folder):
    """Sigma of the dark offset over mismatch samples of the offset bench's chain at this corner."""
    try:
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read()
    except (KeyError, OSError) as error:
        raise FitError(f"cannot read the corner's header ({error})")
    for pattern in (r"^\.param MC_MM_SWITCH=0\s*$", r"^\.option seed=\d+\s*$"):
        if len(re.findall(pattern, header, re.MULTILINE)) != 1:
            raise FitError(f"the corner's header has no single line '{pattern}' to set a mismatch sample")
    offsets = []
    for sample in range(1, OFFSET_SAMPLES + 1):
        sample_header = re.sub(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", header, flags=re.MULTILINE)
        sample_header = re.sub(r"^\.option seed=\d+\s*$", f".option seed={sample}", sample_header, flags=re.MULTILINE)
        path = os.path.join(folder, f"header_sample_{sample}.spice")
        with open(path, "w") as handle:
            handle.write(sample_header)
        deck = deck_header("Fienrx model fit, dark offset", ["circuits/fienrx.sp", "benches/detector.sp",
                           "benches/la_input.sp", "benches/reference.sp", "benches/awake_chain.sp"], header=path)
        deck += """.param cj=400f
vdd vdd 0 {vdd}
vref vref 0 {vdd}
Ij vdd junction dc 0
Xchain junction out ref vdd vref vdd awake_chain
.control
op
let offset = v(out) - v(ref)
echo "offset = $&offset"
.endc
.end
"""
        figures = run_ngspice(folder, f"offset_{sample}", deck)
        need(figures, ["offset"], f"offset sample {sample}")
        offsets.append(figures["offset"])
    mean = sum(offsets) / len(offsets)
    return math.sqrt(sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1))


def need(figures, names, run):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise FitError(f"the {run} run printed no {', '.join(missing)}")


# FIT

def settling_time_constant(start_level, final_level, elapsed):
    """Time constant of an exponential from start_level that enters the settling band after elapsed."""
    distance = abs(start_level - final_level)
    if elapsed <= 0 or distance <= SETTLE_BAND:
        return 1e-12
    return elapsed / math.log(distance / SETTLE_BAND)


def fit(folder):
    detector = read_detector(os.path.join(ROOT, "benches", "detector.sp"), CJ)
    awake, frequencies, transimpedance = awake_runs(folder, detector)
    input_resistance = awake["input_resistance"]
    if not 0 < input_resistance < 1e4:
        raise FitError(f"input resistance of {input_resistance} ohm")

    # The detector's share is divided out, so the two poles are the amplifier's own as the
    # detector loads it.
    amplifier = [value / detector_division(detector, input_resistance, frequency)
                 for frequency, value in zip(frequencies, transimpedance)]
    edge = response.bandwidth(frequencies, amplifier)
    gain, natural, quality = response.fit_two_poles(frequencies, amplifier, 1.5 * edge)

    wake = wake_run(folder)
    tau_ref = settling_time_constant(wake["ref_pd"], awake["ref_dark"], wake["ref_settled"] - wake["released"])
    tau_out = settling_time_constant(wake["ref_open"], awake["out_dark"], wake["out_settled"] - wake["opened"])

    density = awake["input_noise"] / math.sqrt(NOISE_BAND[1] - NOISE_BAND[0])
    sigma = offset_sigma(folder)
    parameters = [
        ("CJ", CJ, "F, junction capacitance"),
        ("RS", detector["rs"], "ohm, contact resistance"),
        ("RPD", detector["rpd"], "ohm, diffusion branch series resistance"),
        ("CN0", detector["cn0"], "F, diffusion branch capacitance"),
        ("RP", detector["rp"], "ohm, diffusion branch shunt resistance"),
        ("CBLOCK", detector["cblock"], "F, DC block in series with RP"),
        ("RIN", input_resistance, "ohm, amplifier input resistance at 1 MHz"),
        ("ZT", gain, "ohm, out per ampere into the amplifier input, low frequency"),
        ("F0", natural, "Hz, natural frequency of the two amplifier poles"),
        ("Q", quality, "quality factor of the two amplifier poles"),
        ("OUT_DARK", awake["out_dark"], "V, out when awake and dark"),
        ("REF_DARK", awake["ref_dark"], "V, ref when awake and dark"),
        ("OFFSET_SIGMA", sigma, f"V, sigma of out - ref over {OFFSET_SAMPLES} mismatch samples"),
        ("REF_PD", wake["ref_pd"], "V, out and ref in power-down"),
        ("TAU_REF", tau_ref, "s, ref settling after the release, with out tied to it"),
        ("TAU_OUT", tau_out, "s, out settling after the clamp opens"),
        ("NOISE_DENSITY", density, "A/sqrt(Hz), input-referred white noise current"),
    ]
    write_parameters(os.path.join(folder, "fienrx_params.svh"), parameters, os.environ.get("SIGNOFF_CORNER", "unnamed"))
    return parameters, frequencies, transimpedance


def write_parameters(path, parameters, corner):
    lines = [f"// Generated by scripts/model_fit.py from the transistors at corner {corner}; not edited by hand."]
    for name, value, meaning in parameters:
        lines.append(f"localparam real {name:<13} = {value:.6e};  // {meaning}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="folder for the runs and fienrx_params.svh")
    options = parser.parse_args(arguments)
    os.makedirs(options.out, exist_ok=True)
    try:
        parameters, _, _ = fit(os.path.abspath(options.out))
    except (FitError, response.ResponseError) as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    for name, value, _ in parameters:
        print(f"{name.lower()} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
