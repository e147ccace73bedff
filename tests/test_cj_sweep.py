import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "cj_sweep.py")
CASES = os.path.join(ROOT, "tests", "cases")


def write_ac(run, folder, pole):
    path = os.path.join(run, "spec", "ac", folder)
    os.makedirs(path)
    with open(os.path.join(path, "transimpedance.txt"), "w") as handle:
        for index in range(201):
            frequency = 1e6 * 10 ** (index / 50)
            value = -1650 / (1 + 1j * frequency / pole)
            handle.write(f"{frequency:.9e} {value.real:.9e} {value.imag:.9e}\n")


def write_step(run, folder, zeta):
    path = os.path.join(run, "spec", "step", folder)
    os.makedirs(path)
    omega = 2 * math.pi * 1e9
    damped = omega * math.sqrt(1 - zeta * zeta)
    with open(os.path.join(path, "step.txt"), "w") as handle:
        for index in range(6001):
            time = index * 5e-12
            elapsed = time - 10e-9
            unit = 0.0 if elapsed <= 0 else 1 - math.exp(-zeta * omega * elapsed) * (
                math.cos(damped * elapsed) + zeta * omega / damped * math.sin(damped * elapsed))
            handle.write(f"{time:.9e} {0.6 - 0.02 * unit:.9e}\n")


class Sweep(unittest.TestCase):
    def setUp(self):
        self.run = tempfile.mkdtemp()
        self.out = os.path.join(self.run, "table.md")

    def tearDown(self):
        shutil.rmtree(self.run)

    def sweep(self, corners):
        return subprocess.run([sys.executable, SCRIPT, "--run", self.run, "--corners", corners,
                               "--cj", "25f,400f", "--out", self.out], capture_output=True, text=True)

    def test_known_poles_and_overshoot(self):
        write_ac(self.run, "tt_cj_25f", 1e9)
        write_ac(self.run, "tt_cj_400f", 500e6)
        write_step(self.run, "tt_cj_25f", 0.5)
        write_step(self.run, "tt_cj_400f", 0.7)
        result = self.sweep("tt")
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(self.out) as handle:
            text = handle.read()
        row = [line for line in text.splitlines() if line.startswith("| tt |")][0]
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        self.assertEqual(cells[1], "1000 MHz, 16.3 %")
        self.assertEqual(cells[2], "500 MHz, 4.6 %")
        self.assertEqual(cells[3], "0.500")
        self.assertIn("Every measurement of this run succeeded.", text)

    def test_missing_and_garbled_runs_are_recorded_and_fail(self):
        write_ac(self.run, "tt_cj_25f", 1e9)
        write_step(self.run, "tt_cj_25f", 0.5)
        write_ac(self.run, "tt_cj_400f", 500e6)
        os.makedirs(os.path.join(self.run, "spec", "step", "tt_cj_400f"))
        shutil.copy(os.path.join(CASES, "response_nan.txt"),
                    os.path.join(self.run, "spec", "step", "tt_cj_400f", "step.txt"))
        result = self.sweep("tt,ss_hot")
        self.assertEqual(result.returncode, 1)
        with open(self.out) as handle:
            text = handle.read()
        self.assertIn("| tt | 1000 MHz, 16.3 % | failed | failed |", text)
        self.assertIn("| ss_hot | failed | failed | failed |", text)
        self.assertIn("- ss_hot, Cj 25fF: ", text)
        self.assertIn("nan or inf", text)

    def test_no_run_folder(self):
        result = self.sweep("tt")
        self.assertEqual(result.returncode, 1)
        self.assertIn("cj_sweep:", result.stderr)


if __name__ == "__main__":
    unittest.main()
