import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import response  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "response.py")
CASES = os.path.join(ROOT, "tests", "cases")


def sweep(low=1e6, high=1e10, per_decade=50):
    count = int(round(math.log10(high / low) * per_decade))
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


def real_poles(gain, first, second, frequencies):
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]


def analytic_edge(function, low, high):
    """Frequency where |function| falls to 1/sqrt(2) of |function(0)|, by bisection."""
    target = abs(function(0.0)) / math.sqrt(2)
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(function(middle)) > target:
            low = middle
        else:
            high = middle
    return low


def close(measured, expected, tolerance=0.01):
    return abs(measured - expected) <= tolerance * abs(expected)


def second_order_step(zeta, natural, times, start, initial, final):
    """Unit step response of w^2/(s^2 + 2 zeta w s + w^2) for zeta below one."""
    omega = 2 * math.pi * natural
    damped = omega * math.sqrt(1 - zeta * zeta)
    values = []
    for time in times:
        if time <= start:
            values.append(initial)
            continue
        elapsed = time - start
        unit = 1 - math.exp(-zeta * omega * elapsed) * (
            math.cos(damped * elapsed) + zeta * omega / damped * math.sin(damped * elapsed))
        values.append(initial + (final - initial) * unit)
    return values


def write_rows(rows):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    for row in rows:
        handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    handle.close()
    return handle.name


class Bandwidth(unittest.TestCase):
    def test_single_pole(self):
        frequencies = sweep()
        values = [-1600 / (1 + 1j * f / 300e6) for f in frequencies]
        measured = response.bandwidth(frequencies, values)
        self.assertTrue(close(measured, 300e6), measured)
        self.assertFalse(close(measured, 600e6))
        self.assertFalse(close(measured, 150e6))

    def test_two_real_poles(self):
        frequencies = sweep()
        values = real_poles(1600, 200e6, 1e9, frequencies)
        expected = analytic_edge(lambda f: real_poles(1600, 200e6, 1e9, [f])[0], 1e6, 1e10)
        measured = response.bandwidth(frequencies, values)
        self.assertTrue(close(measured, expected), (measured, expected))
        self.assertFalse(close(measured, 2 * expected))

    def test_peaking_does_not_count_as_the_edge(self):
        frequencies = sweep()
        values = [response.two_pole_response(1000, 1e9, 1.2, f) for f in frequencies]
        expected = analytic_edge(lambda f: response.two_pole_response(1000, 1e9, 1.2, f), 1e6, 1e10)
        self.assertTrue(close(response.bandwidth(frequencies, values), expected))

    def test_reference_frequency(self):
        frequencies = sweep(low=1e3)
        # a high-pass corner at 10 kHz below a 300 MHz pole: the 1 kHz level is 3 dB down already
        values = [(1j * f / 1e4) / (1 + 1j * f / 1e4) / (1 + 1j * f / 300e6) for f in frequencies]
        measured = response.bandwidth(frequencies, values, reference=1e6)
        self.assertTrue(close(measured, 300e6, 0.01), measured)
        with self.assertRaises(response.ResponseError):
            response.bandwidth(frequencies, values, reference=2e10)

    def test_no_edge_in_the_sweep(self):
        frequencies = sweep(high=1e8)
        values = [1 / (1 + 1j * f / 1e9) for f in frequencies]
        with self.assertRaises(response.ResponseError):
            response.bandwidth(frequencies, values)


class Fit(unittest.TestCase):
    def test_two_real_poles_recovered(self):
        frequencies = sweep()
        values = real_poles(-1650, 200e6, 1e9, frequencies)
        gain, natural, quality = response.fit_two_poles(frequencies, values, 3e9)
        first, second = response.poles(natural, quality)
        self.assertTrue(close(gain, -1650), gain)
        self.assertTrue(close(-first.real, 200e6), first)
        self.assertTrue(close(-second.real, 1e9), second)

    def test_factor_of_two_and_swapped_poles_are_told_apart(self):
        frequencies = sweep()
        gain, natural, quality = response.fit_two_poles(
            frequencies, real_poles(1650, 200e6, 1e9, frequencies), 3e9)
        first, second = response.poles(natural, quality)
        self.assertFalse(close(-first.real, 400e6))
        self.assertFalse(close(-second.real, 2e9))
        self.assertFalse(close(-first.real, 1e9))
        self.assertFalse(close(-second.real, 200e6))
        doubled = response.fit_two_poles(frequencies, real_poles(1650, 400e6, 2e9, frequencies), 6e9)
        self.assertTrue(close(doubled[1], 2 * natural))
        self.assertFalse(close(doubled[1], natural))

    def test_complex_poles_recovered(self):
        frequencies = sweep()
        values = [response.two_pole_response(-1650, 1.1e9, 0.8, f) for f in frequencies]
        gain, natural, quality = response.fit_two_poles(frequencies, values, 3e9)
        self.assertTrue(close(natural, 1.1e9), natural)
        self.assertTrue(close(quality, 0.8), quality)
        first, second = response.poles(natural, quality)
        self.assertLess(first.imag, 0)
        self.assertTrue(close(abs(first), 1.1e9))

    def test_single_pole_puts_the_second_far_out(self):
        frequencies = sweep()
        values = [1600 / (1 + 1j * f / 300e6) for f in frequencies]
        gain, natural, quality = response.fit_two_poles(frequencies, values, 1e9)
        first, second = response.poles(natural, quality)
        self.assertTrue(close(-first.real, 300e6), first)
        self.assertGreater(-second.real, 100 * 1e9)

    def test_rising_response_has_no_fit(self):
        frequencies = sweep()
        values = [1 + 1j * f / 300e6 for f in frequencies]
        with self.assertRaises(response.ResponseError):
            response.fit_two_poles(frequencies, values, 1e9)

    def test_too_few_points(self):
        frequencies = sweep()
        values = real_poles(1650, 200e6, 1e9, frequencies)
        with self.assertRaises(response.ResponseError):
            response.fit_two_poles(frequencies, values, 1.05e6)


class Overshoot(unittest.TestCase):
    def setUp(self):
        self.times = [index * 5e-12 for index in range(4001)]

    def test_second_order_rising(self):
        values = second_order_step(0.4, 1e9, self.times, 1e-9, 0.9, 0.95)
        expected = 100 * math.exp(-math.pi * 0.4 / math.sqrt(1 - 0.16))
        measured = response.overshoot_pct(self.times, values, 1e-9)
        self.assertTrue(close(measured, expected), (measured, expected))
        self.assertFalse(close(measured, 2 * expected))

    def test_second_order_falling(self):
        values = second_order_step(0.6, 1e9, self.times, 1e-9, 0.95, 0.9)
        expected = 100 * math.exp(-math.pi * 0.6 / math.sqrt(1 - 0.36))
        self.assertTrue(close(response.overshoot_pct(self.times, values, 1e-9), expected))

    def test_single_pole_has_none(self):
        values = [0.9 if t <= 1e-9 else 0.9 - 0.05 * (1 - math.exp(-(t - 1e-9) / 0.2e-9)) for t in self.times]
        self.assertEqual(response.overshoot_pct(self.times, values, 1e-9), 0.0)

    def test_wrong_direction_reads_the_undershoot_as_none(self):
        values = second_order_step(0.4, 1e9, self.times, 1e-9, 0.9, 0.95)
        flipped = [1.85 - value for value in values]
        measured = response.overshoot_pct(self.times, flipped, 1e-9)
        self.assertTrue(close(measured, 100 * math.exp(-math.pi * 0.4 / math.sqrt(1 - 0.16))))

    def test_step_outside_the_run(self):
        values = [0.9] * len(self.times)
        with self.assertRaises(response.ResponseError):
            response.overshoot_pct(self.times, values, 1.0)
        with self.assertRaises(response.ResponseError):
            response.overshoot_pct(self.times, values, 1e-9)


class CommandLine(unittest.TestCase):
    def run_script(self, *arguments):
        return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)

    def test_bandwidth_of_a_file(self):
        frequencies = sweep()
        path = write_rows([(f, v.real, v.imag) for f, v in
                           zip(frequencies, [1 / (1 + 1j * f / 300e6) for f in frequencies])])
        result = self.run_script("bandwidth", path)
        os.unlink(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        value = float(result.stdout.split("=")[1])
        self.assertTrue(close(value, 300e6))

    def test_fit_of_a_file(self):
        frequencies = sweep()
        values = real_poles(-1650, 200e6, 1e9, frequencies)
        path = write_rows([(f, v.real, v.imag) for f, v in zip(frequencies, values)])
        result = self.run_script("fit", path, "--highest", "3e9")
        os.unlink(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        first, second = response.poles(float(figures["natural_hz"]), float(figures["quality"]))
        self.assertTrue(close(-first.real, 200e6))
        self.assertTrue(close(-second.real, 1e9))
        self.assertTrue(close(float(figures["gain"]), -1650))

    def test_overshoot_of_a_file(self):
        times = [index * 5e-12 for index in range(4001)]
        values = second_order_step(0.4, 1e9, times, 1e-9, 0.9, 0.95)
        path = write_rows(zip(times, values))
        result = self.run_script("overshoot", path, "--start", "1e-9")
        os.unlink(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertTrue(close(float(result.stdout.split("=")[1]), 25.38, 0.01))

    def test_bad_inputs_fail(self):
        for name in ("response_garbled.txt", "response_short_row.txt", "response_unsorted.txt",
                     "no_such_file.txt"):
            result = self.run_script("bandwidth", os.path.join(CASES, name))
            self.assertEqual(result.returncode, 1, name)
            self.assertIn("response:", result.stderr, name)
            self.assertEqual(result.stdout, "", name)
        result = self.run_script("overshoot", os.path.join(CASES, "response_nan.txt"), "--start", "0")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
