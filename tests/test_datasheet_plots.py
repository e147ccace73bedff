import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import datasheet_plots  # noqa: E402
import response  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "datasheet_plots.py")
CASES = os.path.join(ROOT, "tests", "cases")
MET = "row {name}, met on the schematic: 1 (at least 0) at {where}\n"
MISSED = "row {name}, missed on the schematic: 1 (at least 2) at {where}\n"
UNMEASURED = ("row {name}, not measured: 2 of 2 runs gave no value: at {where}, the measure lag found nothing, "
              "and other figures rest on it; see run.log\n")


def write_ac(run, folder, gain, pole):
    path = os.path.join(run, "spec", "ac", folder)
    os.makedirs(path)
    with open(os.path.join(path, "transimpedance.txt"), "w") as handle:
        for index in range(351):
            frequency = 1e3 * 10 ** (index / 50)
            value = -gain / (1 + 1j * frequency / pole)
            handle.write(f" {frequency:.10e} {value.real:.10e} {value.imag:.10e} \n")


def write_sweep_run(runs, corner, iph, pole, missed=(), unmeasured=()):
    run = os.path.join(runs, "photocurrent", f"{corner}_iph_{iph}")
    write_ac(run, f"{corner}_cj_400f_iph_{iph}", 2000, pole)
    with open(os.path.join(run, "signoff.log"), "w") as handle:
        for name in ("transimpedance", "bandwidth", "bandwidth_typical", "noise", "stability"):
            line = MISSED if name in missed else UNMEASURED if name in unmeasured else MET
            handle.write(line.format(name=name, where=f"{corner} iph={iph}"))


def run_script(runs, out):
    return subprocess.run([sys.executable, SCRIPT, "--runs", runs, "--out", out, "--corners", "tt"],
                          capture_output=True, text=True, cwd=ROOT)


class Refusals(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.mkdtemp()
        self.runs = os.path.join(self.work, "runs")
        self.out = os.path.join(self.work, "doc")
        os.makedirs(self.runs)

    def tearDown(self):
        shutil.rmtree(self.work)

    def test_missing_run_folder(self):
        result = run_script(self.runs, self.out)
        self.assertEqual(result.returncode, 1)
        self.assertIn(os.path.join(self.runs, "ac") + ": no run folder", result.stderr)
        self.assertFalse(os.path.exists(self.out))

    def test_garbled_transimpedance(self):
        path = os.path.join(self.runs, "ac", "spec", "ac", "tt_cj_400f")
        os.makedirs(path)
        shutil.copy(os.path.join(CASES, "datasheet_garbled_transimpedance.txt"), os.path.join(path, "transimpedance.txt"))
        result = run_script(self.runs, self.out)
        self.assertEqual(result.returncode, 1)
        self.assertIn("transimpedance.txt:3: 2 columns, expected 3", result.stderr)
        self.assertFalse(os.path.exists(self.out))

    def test_garbled_wake(self):
        with self.assertRaisesRegex(datasheet_plots.DatasheetError, "row 3 has scale columns that differ"):
            datasheet_plots.read_table(os.path.join(CASES, "datasheet_garbled_wake.txt"), 8)

    def test_verdict_not_measured(self):
        with self.assertRaisesRegex(datasheet_plots.DatasheetError, ":3: neither met, missed nor a measure"):
            datasheet_plots.verdicts(os.path.join(CASES, "datasheet_garbled_signoff.log"))

    def test_log_without_verdicts(self):
        path = os.path.join(self.work, "signoff.log")
        with open(path, "w") as handle:
            handle.write("SIGNOFF ERROR: there is no bench ac\n")
        with self.assertRaisesRegex(datasheet_plots.DatasheetError, "no row verdicts"):
            datasheet_plots.verdicts(path)

    def test_missing_sweep_run(self):
        write_sweep_run(self.runs, "tt", "0", 500e6)
        with self.assertRaisesRegex(datasheet_plots.DatasheetError, "tt_iph_25u: no run folder"):
            datasheet_plots.photocurrent(self.runs, ["tt"], ["0", "25u"], set())

    def test_run_without_a_row(self):
        write_sweep_run(self.runs, "tt", "0", 500e6)
        write_sweep_run(self.runs, "tt", "25u", 500e6)
        log = os.path.join(self.runs, "photocurrent", "tt_iph_25u", "signoff.log")
        with open(log) as handle:
            lines = [line for line in handle if not line.startswith("row noise,")]
        with open(log, "w") as handle:
            handle.writelines(lines)
        with self.assertRaisesRegex(datasheet_plots.DatasheetError, "rows differ from those of .*tt_iph_0 in noise"):
            datasheet_plots.photocurrent(self.runs, ["tt"], ["0", "25u"], set())


class PhotocurrentTable(unittest.TestCase):
    def setUp(self):
        self.runs = tempfile.mkdtemp()
        write_sweep_run(self.runs, "tt", "0", 900e6)
        write_sweep_run(self.runs, "tt", "50u", 700e6, missed=["bandwidth_typical"])
        write_sweep_run(self.runs, "tt", "100u", 400e6, missed=["bandwidth", "bandwidth_typical"])
        write_sweep_run(self.runs, "tt", "150u", 600e6)
        write_sweep_run(self.runs, "ss_hot", "0", 700e6)
        write_sweep_run(self.runs, "ss_hot", "50u", 600e6)
        write_sweep_run(self.runs, "ss_hot", "100u", 500e6)
        write_sweep_run(self.runs, "ss_hot", "150u", 450e6, missed=["noise"], unmeasured=["stability"])
        self.entries = datasheet_plots.photocurrent(self.runs, ["tt", "ss_hot"], ["0", "50u", "100u", "150u"],
                                                    {"bandwidth_typical"})
        self.lines = datasheet_plots.photocurrent_table(self.entries, ["tt", "ss_hot"], "abc1234").splitlines()

    def tearDown(self):
        shutil.rmtree(self.runs)

    def test_first_line_names_the_commit(self):
        self.assertEqual(self.lines[0], "Generated by `make datasheet-plots` (scripts/datasheet_plots.py) on commit abc1234.")

    def test_rows(self):
        self.assertIn("| tt | 0 | 66.02 | 900 | every row held |", self.lines)
        self.assertIn("| tt | 50 | 66.02 | 700 | every row held; stretch missed bandwidth_typical |", self.lines)
        self.assertIn("| tt | 100 | 66.02 | 400 | missed bandwidth; stretch missed bandwidth_typical |", self.lines)
        self.assertIn("| tt | 150 | 66.02 | 600 | every row held |", self.lines)
        self.assertIn("| ss_hot | 150 | 66.02 | 450 | missed noise, stability (not measured) |", self.lines)

    def test_range_ends_at_the_first_miss(self):
        self.assertIn("| tt | 50 | bandwidth at 100 uA |", self.lines)
        self.assertIn("| ss_hot | 100 | noise, stability (not measured) at 150 uA |", self.lines)

    def test_whole_sweep_held(self):
        entries = [entry for entry in self.entries if entry["corner"] == "ss_hot" and entry["amps"] < 120e-6]
        held, following = datasheet_plots.ranges(entries, ["ss_hot"])["ss_hot"]
        self.assertEqual(held["iph"], "100u")
        self.assertIsNone(following)

    def test_bandwidth_from_response(self):
        entry = self.entries[0]
        frequencies, values = response.read_frequency_response(
            os.path.join(entry["run"], "spec", "ac", "tt_cj_400f_iph_0", "transimpedance.txt"))
        self.assertEqual(entry["bw_mhz"], response.bandwidth(frequencies, values, 1e6) / 1e6)


class StretchRows(unittest.TestCase):
    def test_included_file(self):
        work = tempfile.mkdtemp()
        limits = os.path.join(work, "limits.toml")
        config = os.path.join(work, "config.toml")
        with open(limits, "w") as handle:
            handle.write('[[spec]]\nname = "gain"\nfigure = "ac.gain"\nmin = 1\n\n'
                         '[[spec]]\nname = "goal"\nfigure = "ac.gain"\nmin = 2\nstretch = true\n')
        with open(config, "w") as handle:
            handle.write(f'include = "{limits}"\n\n[[spec]]\nname = "other"\nfigure = "op.x"\nmax = 1\nstretch = true\n')
        try:
            self.assertEqual(datasheet_plots.stretch_rows(config), {"goal", "other"})
        finally:
            shutil.rmtree(work)


if __name__ == "__main__":
    unittest.main()
