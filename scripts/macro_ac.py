#!/usr/bin/env python3
"""Transimpedance and bandwidth of the whole extracted macro, from the state that a wake-up leaves."""

import argparse
import math
import os
import re
import sys

import model_fit
import response

RELEASE = 20e-9
WAKE_END = 260e-9  # s; ready rises about 170 ns after the release, and the clock is low here
IC_LINE = re.compile(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$")

CIRCUIT = """.param cj={cj}
vdd vdd 0 {{vdd}}
vref vref 0 {{vdd}}
Ij vdd junction dc 0 ac 1
Xreference iref vdd vref reference
Xdetector in junction vdd detector
Xdut in out ref iref clk pd ready vdd 0 fienrx
Xla out vdd la_input
Xla_ref ref vdd la_input
"""
CELLS = ["circuits/fienrx.sp", "benches/detector.sp", "benches/la_input.sp", "benches/reference.sp"]


def nodesets(text):
    """The .ic lines that ngspice's wrnodev writes, as .nodeset lines."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = IC_LINE.match(line.strip())
        if not match:
            raise model_fit.FitError(f"unparsed line in the saved state: '{line.strip()}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise model_fit.FitError(f"'{line.strip()}' has no number")
        if not math.isfinite(value):
            raise model_fit.FitError(f"'{line.strip()}' is not a voltage")
        lines.append(f".nodeset v({match.group(1)})={value:.9g}")
    if not lines:
        raise model_fit.FitError("the saved state holds no node")
    return "\n".join(lines) + "\n"


def measure(folder, cj):
    # WAKE-UP
    deck = model_fit.deck_header("Fienrx macro, wake-up before the small-signal run", CELLS)
    deck += CIRCUIT.format(cj=cj)
    deck += f"""Vclk clk 0 pulse(0 {{vdd}} 2n 200p 200p 4.8n 10n)
Vpd pd 0 pwl(0 {{vdd}} {RELEASE} {{vdd}} {RELEASE + 200e-12} 0)
.control
save ready xdut.clamp clk
tran 50p {WAKE_END} 0 200p
meas tran ready_end find v(ready) at={WAKE_END - 1e-9}
meas tran clock_end find v(clk) at={WAKE_END - 1e-9}
echo "ready_end = $&ready_end"
echo "clock_end = $&clock_end"
wrnodev state.ic
.endc
.end
"""
    figures = model_fit.run_ngspice(folder, "wake", deck)
    model_fit.need(figures, ["ready_end", "clock_end"], "wake-up")
    supply = float(os.environ["SIGNOFF_VDD"])
    if figures["ready_end"] < supply / 2 or figures["clock_end"] > supply / 2:
        raise model_fit.FitError(f"the wake-up ended with ready at {figures['ready_end']} V and the clock at "
                                 f"{figures['clock_end']} V")
    with open(os.path.join(folder, "state.ic")) as handle:
        state = nodesets(handle.read())
    with open(os.path.join(folder, "state.nodeset"), "w") as handle:
        handle.write(state)

    # SMALL SIGNAL
    deck = model_fit.deck_header("Fienrx macro, junction current to out - ref", CELLS)
    deck += CIRCUIT.format(cj=cj)
    deck += f"""Vclk clk 0 0
Vpd pd 0 0
.include {os.path.join(folder, "state.nodeset")}
.control
op
let clamp_v = v(xdut.clamp)
echo "clamp_v = $&clamp_v"
ac dec 50 1meg 10g
wrdata transimpedance.txt v(out) - v(ref)
.endc
.end
"""
    figures = model_fit.run_ngspice(folder, "ac", deck)
    model_fit.need(figures, ["clamp_v"], "small-signal")
    frequencies, transimpedance = response.read_frequency_response(os.path.join(folder, "transimpedance.txt"))
    edge = response.bandwidth(frequencies, transimpedance)
    print(f"clamp_v = {figures['clamp_v']:.6g}")
    print(f"zt_dbohm = {20 * math.log10(abs(transimpedance[0])):.3f}")
    print(f"bw_mhz = {edge / 1e6:.2f}")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="folder for the runs")
    options = parser.parse_args(arguments)
    folder = os.path.abspath(options.out)
    os.makedirs(folder, exist_ok=True)
    try:
        cj = os.environ["SIGNOFF_CJ"]
        os.environ["SIGNOFF_VDD"]
    except KeyError as error:
        print(f"macro_ac: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        measure(folder, cj)
    except (model_fit.FitError, response.ResponseError, OSError, ValueError) as error:
        print(f"macro_ac: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
