#!/usr/bin/env python3
"""Bandwidth, overshoot and two-pole fits of simulated responses."""

import argparse
import math
import sys


class ResponseError(Exception):
    pass


# READING

def read_columns(path, columns):
    """Rows of floats from a whitespace table such as ngspice's wrdata writes."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ResponseError(f"{path}: cannot read ({error.strerror})")
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ResponseError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ResponseError(f"{path}:{number}: not a number in '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            raise ResponseError(f"{path}:{number}: nan or inf")
        rows.append(values)
    if len(rows) < 3:
        raise ResponseError(f"{path}: {len(rows)} rows, too few for a response")
    scale = [row[0] for row in rows]
    if scale[0] < 0 or any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise ResponseError(f"{path}: the first column does not rise from zero or above")
    return rows


def read_frequency_response(path):
    """Frequency and complex response from 'frequency real imaginary' rows."""
    rows = read_columns(path, 3)
    return [row[0] for row in rows], [complex(row[1], row[2]) for row in rows]


def read_waveform(path):
    """Time and value from 'time value' rows."""
    rows = read_columns(path, 2)
    return [row[0] for row in rows], [row[1] for row in rows]


# BANDWIDTH

def bandwidth(frequencies, response, reference=None):
    """First frequency at which |response| falls 3 dB below its value at the reference frequency.

    The reference is the lowest frequency at or above reference (default: the lowest of all), and
    the search starts there. The crossing is interpolated on log scales between the two points
    around it.
    """
    start = 0 if reference is None else next((index for index, frequency in enumerate(frequencies)
                                              if frequency >= reference * (1 - 1e-9)), None)
    if start is None or start >= len(frequencies) - 1:
        raise ResponseError(f"the sweep ends at {frequencies[-1]:.4g} Hz, below the reference {reference:.4g} Hz")
    level = abs(response[start])
    if level == 0:
        raise ResponseError(f"the response is zero at {frequencies[start]:.4g} Hz")
    edge = level / math.sqrt(2)
    for index in range(start + 1, len(response)):
        below, above = abs(response[index]), abs(response[index - 1])
        if below < edge:
            if below == 0:
                return frequencies[index]
            share = math.log(above / edge) / math.log(above / below)
            low, high = frequencies[index - 1], frequencies[index]
            return low * (high / low) ** share
    raise ResponseError(f"the response stays within 3 dB up to {frequencies[-1]:.4g} Hz")


# OVERSHOOT

def overshoot_pct(times, values, start):
    """Peak beyond the final level after a step at time start, in percent of the step.

    The initial level is the last sample at or before start and the final level the last sample,
    so the run must be long enough to settle. A step in either direction is measured.
    """
    before = [value for time, value in zip(times, values) if time <= start]
    after = [value for time, value in zip(times, values) if time > start]
    if not before or len(after) < 2:
        raise ResponseError(f"the waveform has no samples on both sides of the step at {start:g} s")
    initial, final = before[-1], after[-1]
    step = final - initial
    if step == 0:
        raise ResponseError("the waveform has no step")
    peak = max(after) if step > 0 else min(after)
    return max(0.0, (peak - final) / step * 100.0)


# TWO-POLE FIT

def fit_two_poles(frequencies, response, highest):
    """Low-frequency gain, natural frequency and Q of a two-pole low-pass fitted to |response|.

    The squared magnitude of K / (1 + s/(w0 Q) + s^2/w0^2) gives
    (K / |H|)^2 - 1 = (1/Q^2 - 2) (f/f0)^2 + (f/f0)^4, which is linear in the two coefficients, so
    a weighted least-squares fit over the points up to the frequency highest needs no search. The
    weight makes each residual a relative error of the magnitude. K keeps the sign of the response.
    The band must reach the -3 dB edge, so a response that does not roll off is refused.
    """
    gain = abs(response[0])
    edge = bandwidth(frequencies, response)
    if highest < edge:
        raise ResponseError(f"the fitted band ends at {highest:.4g} Hz, below the -3 dB edge at {edge:.4g} Hz")
    scale = frequencies[len(frequencies) // 2]
    sums = [[0.0, 0.0], [0.0, 0.0]]
    right = [0.0, 0.0]
    used = 0
    for frequency, value in zip(frequencies, response):
        if frequency > highest:
            break
        magnitude = abs(value)
        if magnitude == 0:
            raise ResponseError(f"the response is zero at {frequency:g} Hz")
        squared = (frequency / scale) ** 2
        basis = (squared, squared * squared)
        weight = (magnitude / gain) ** 4
        target = (gain / magnitude) ** 2 - 1.0
        for row in range(2):
            right[row] += weight * basis[row] * target
            for column in range(2):
                sums[row][column] += weight * basis[row] * basis[column]
        used += 1
    if used < 4:
        raise ResponseError(f"only {used} points up to {highest:g} Hz, too few for a fit")
    determinant = sums[0][0] * sums[1][1] - sums[0][1] * sums[1][0]
    if determinant <= 0:
        raise ResponseError("the fit's equations are singular")
    linear = (right[0] * sums[1][1] - right[1] * sums[0][1]) / determinant
    quartic = (sums[0][0] * right[1] - sums[1][0] * right[0]) / determinant
    if quartic <= 0:
        raise ResponseError("no second pole within the fitted band")
    natural = scale * quartic ** -0.25
    inverse_q_squared = linear * (natural / scale) ** 2 + 2.0
    if inverse_q_squared <= 0:
        raise ResponseError("the fitted response has no real Q")
    quality = 1.0 / math.sqrt(inverse_q_squared)
    sign = -1.0 if response[0].real < 0 else 1.0
    return sign * gain, natural, quality


def poles(natural, quality):
    """The two poles in Hz as complex numbers with negative real parts, lower magnitude first.

    Complex poles share their magnitude, so the one with the negative imaginary part comes first.
    """
    centre = -natural / (2.0 * quality)
    spread = centre * centre - natural * natural
    if spread >= 0:
        root = math.sqrt(spread)
        first, second = complex(centre + root, 0), complex(centre - root, 0)
    else:
        root = math.sqrt(-spread)
        first, second = complex(centre, -root), complex(centre, root)
    return first, second


def two_pole_response(gain, natural, quality, frequency):
    ratio = 1j * frequency / natural
    return gain / (1 + ratio / quality + ratio * ratio)


# COMMAND LINE

def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    band = commands.add_parser("bandwidth", help="-3 dB bandwidth of 'frequency real imaginary' rows")
    band.add_argument("path")
    band.add_argument("--reference", type=float, help="frequency of the reference level, Hz (default: the lowest)")
    step = commands.add_parser("overshoot", help="overshoot of 'time value' rows after a step")
    step.add_argument("path")
    step.add_argument("--start", type=float, required=True, help="time of the step, s")
    fit = commands.add_parser("fit", help="two-pole fit of 'frequency real imaginary' rows")
    fit.add_argument("path")
    fit.add_argument("--highest", type=float, required=True, help="highest frequency fitted, Hz")
    options = parser.parse_args(arguments)

    try:
        if options.command == "bandwidth":
            frequencies, response = read_frequency_response(options.path)
            print(f"bandwidth_hz = {bandwidth(frequencies, response, options.reference):.6e}")
        elif options.command == "overshoot":
            times, values = read_waveform(options.path)
            print(f"overshoot_pct = {overshoot_pct(times, values, options.start):.4f}")
        else:
            frequencies, response = read_frequency_response(options.path)
            gain, natural, quality = fit_two_poles(frequencies, response, options.highest)
            print(f"gain = {gain:.6e}")
            print(f"natural_hz = {natural:.6e}")
            print(f"quality = {quality:.6f}")
    except ResponseError as error:
        print(f"response: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
