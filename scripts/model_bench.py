#!/usr/bin/env python3
"""The real-number model against the transistors, and the sequencer's bench around the model."""

import argparse
import math
import os
import re
import subprocess
import sys

import model_fit
import response

ROOT = model_fit.ROOT
IVERILOG = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"]
MODEL_SOURCES = ["model/front_end_model.sv"]
LOGIC_SOURCES = ["rtl/sequencer.sv", "model/front_end_model.sv", "model/fienrx_model.sv", "benches/logic_tb.sv"]


class BenchError(Exception):
    pass


def compile_bench(folder, top, sources):
    binary = os.path.join(folder, top + ".vvp")
    command = IVERILOG + ["-I", folder, "-s", top, "-o", binary] + [os.path.join(ROOT, source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{result.stdout}{result.stderr}")
    return binary


def run_vvp(binary, *plusargs):
    result = subprocess.run(["vvp", "-n", binary, *plusargs], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"vvp {os.path.basename(binary)} {' '.join(plusargs)} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


# MODEL AGAINST TRANSISTORS

def tone(binary, frequency):
    output = run_vvp(binary, f"+freq_hz={frequency:.9e}")
    lines = [line.split() for line in output.splitlines() if line.startswith("tone ")]
    if len(lines) != 1 or len(lines[0]) != 4:
        raise BenchError(f"the tone bench at {frequency:g} Hz printed no single 'tone' line:\n{output}")
    try:
        measured, real, imaginary = (float(word) for word in lines[0][1:])
    except ValueError:
        raise BenchError(f"the tone bench printed '{' '.join(lines[0])}'")
    if abs(measured - frequency) > 1e-6 * frequency:
        raise BenchError(f"the tone bench ran at {measured:g} Hz, asked for {frequency:g} Hz")
    return complex(real, imaginary)


def agreement(folder):
    parameters, frequencies, transimpedance = model_fit.fit(folder)
    values = {name: value for name, value, _ in parameters}
    transistor_edge = response.bandwidth(frequencies, transimpedance)

    # Tones at the AC run's own frequencies, to well past the transistors' edge
    binary = compile_bench(folder, "model_tones", MODEL_SOURCES + ["benches/model_tones.sv"])
    tones = [frequency for frequency in frequencies if frequency <= 2.5 * transistor_edge]
    model = [tone(binary, frequency) for frequency in tones]
    with open(os.path.join(folder, "model_tones.txt"), "w") as handle:
        for frequency, value in zip(tones, model):
            handle.write(f"{frequency:.9e} {value.real:.9e} {value.imag:.9e}\n")
    model_edge = response.bandwidth(tones, model)

    print(f"bw_transistor_mhz = {transistor_edge / 1e6:.2f}")
    print(f"bw_model_mhz = {model_edge / 1e6:.2f}")
    print(f"bw_error_pct = {abs(model_edge / transistor_edge - 1) * 100:.3f}")
    print(f"f0_mhz = {values['F0'] / 1e6:.1f}")
    print(f"q = {values['Q']:.4f}")
    print(f"rin_ohm = {values['RIN']:.2f}")
    print(f"tau_ref_ns = {values['TAU_REF'] * 1e9:.2f}")

    # Offset spread of the model over its seeds against the transistors' sigma
    binary = compile_bench(folder, "model_offset", MODEL_SOURCES + ["benches/model_offset.sv"])
    output = run_vvp(binary)
    found = re.findall(r"^offset_model_sigma_mv = (\S+)$", output, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the offset bench printed {len(found)} 'offset_model_sigma_mv' lines:\n{output}")
    model_sigma = float(found[0])
    fitted_sigma = values["OFFSET_SIGMA"] * 1e3
    if not (math.isfinite(model_sigma) and fitted_sigma > 0):
        raise BenchError(f"offset sigma of {model_sigma} mV in the model, {fitted_sigma} mV fitted")
    print(f"offset_sigma_mv = {fitted_sigma:.3f}")
    print(f"offset_model_sigma_mv = {model_sigma:.3f}")
    print(f"offset_spread_error_pct = {abs(model_sigma / fitted_sigma - 1) * 100:.3f}")


# LOGIC BENCH

def logic(folder):
    model_fit.fit(folder)
    binary = compile_bench(folder, "logic_tb", LOGIC_SOURCES)
    output = run_vvp(binary)
    with open(os.path.join(folder, "logic_tb.log"), "w") as handle:
        handle.write(output)
    for name in ("failures", "reset_unknowns"):
        found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the logic bench printed {len(found)} '{name} = N' lines:\n{output}")
        print(f"{name} = {found[0]}")
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["agreement", "logic"])
    parser.add_argument("--out", required=True, help="folder for the runs")
    options = parser.parse_args(arguments)
    folder = os.path.abspath(options.out)
    os.makedirs(folder, exist_ok=True)
    try:
        if options.bench == "agreement":
            agreement(folder)
        else:
            logic(folder)
    except (BenchError, model_fit.FitError, response.ResponseError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
