import contextlib
import io
import json
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import macro_wake_table  # noqa: E402

CONFIG = """kind = "models"
kit = "sky130"

[library]
cells = ["fienrx"]

[[cell]]
name = "fienrx"
netlist = "build/extracted/fienrx.spice"

[[bench]]
name = "wake"
deck = "benches/wake.sp"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

[[spec]]
name = "wake_ready"
figure = "wake.ready_ns"
max = 200
unit = "ns"

[[spec]]
name = "wake_ready_after_settle"
figure = "wake.ready_after_settle_ns"
min = 5
unit = "ns"

[[spec]]
name = "wake_pulse_ready_low"
figure = "wake.pulse_ready_low"
min = 1
"""

VALUES = """row,where,value,unit,netlist
wake_ready,tt,169.94,ns,configured
wake_ready,ss_hot,170.2,ns,configured
wake_ready_after_settle,tt,28.8,ns,configured
wake_ready_after_settle,ss_hot,3.5,ns,configured
wake_pulse_ready_low,tt,1.0,,configured
wake_pulse_ready_low,ss_hot,1,,configured
"""

REPORT = {
    "verdict": "FAIL",
    "not_run": [],
    "checks": {
        "lock": {"status": "pass", "items": []},
        "spec": {"status": "fail", "items": [
            {"name": "wake_ready", "status": "pass"},
            {"name": "wake_ready_after_settle", "status": "fail"},
            {"name": "wake_pulse_ready_low", "status": "pass"},
        ]},
    },
}


class Table(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.config = os.path.join(self.folder, "macro_wake.toml")
        self.run_dir = os.path.join(self.folder, "run")
        self.values = os.path.join(self.run_dir, "spec", "values.csv")
        self.out = os.path.join(self.folder, "macro-wake.md")
        os.makedirs(os.path.dirname(self.values))
        self.write(self.config, CONFIG)
        self.write(self.values, VALUES)
        self.write(os.path.join(self.run_dir, "report.json"), json.dumps(REPORT))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, path, text):
        with open(path, "w") as stream:
            stream.write(text)

    def run_table(self):
        stderr = io.StringIO()
        with contextlib.redirect_stderr(stderr):
            status = macro_wake_table.main(["--config", self.config, "--run", self.run_dir, "--out", self.out])
        return status, stderr.getvalue()

    def expect_failure(self, message):
        self.write(self.out, "old table\n")
        status, stderr = self.run_table()
        self.assertEqual(status, 1)
        self.assertIn(message, stderr)
        with open(self.out) as stream:
            self.assertEqual(stream.read(), "old table\n")

    # KNOWN RUN

    def test_known_table(self):
        status, stderr = self.run_table()
        self.assertEqual(status, 0, stderr)
        with open(self.out) as stream:
            lines = stream.read().splitlines()
        self.assertIn("| Row | Limit | tt | ss_hot |", lines)
        self.assertIn("|---|---|---|---|", lines)
        self.assertIn("| wake_ready | at most 200 ns | 169.9 | 170.2 |", lines)
        self.assertIn("| wake_ready_after_settle | at least 5 ns | 28.8 | **3.5** |", lines)
        self.assertIn("| wake_pulse_ready_low | at least 1 | 1 | 1 |", lines)
        self.assertIn("- wake_ready_after_settle at ss_hot: 3.5 ns against at least 5 ns", lines)
        self.assertIn("The whole run has the signoff verdict FAIL.", lines)
        self.assertIn("at the corners tt, ss_hot, and one figure misses its limit", lines[2])

    # BROKEN RUNS

    def test_missing_values_fail(self):
        os.remove(self.values)
        self.expect_failure("no values at")

    def test_missing_corner_fails(self):
        self.write(self.values, VALUES.replace("wake_ready,ss_hot,170.2,ns,configured\n", ""))
        self.expect_failure("no figure for row wake_ready at ss_hot")

    def test_garbled_value_fails(self):
        self.write(self.values, VALUES.replace("169.94,ns", "169.9.1,ns"))
        self.expect_failure("cannot read value '169.9.1'")

    def test_garbled_line_fails(self):
        self.write(self.values, VALUES.replace("wake_ready,tt,169.94,ns,configured", "wake_ready,tt,169.94"))
        self.expect_failure("values.csv line 2: 3 fields")

    def test_signoff_error_fails(self):
        self.write(os.path.join(self.run_dir, "report.json"), json.dumps(dict(REPORT, verdict="ERROR")))
        self.expect_failure("verdict ERROR")

    def test_passed_miss_fails(self):
        self.write(self.values, VALUES.replace("wake_ready,tt,169.94", "wake_ready,tt,201.3"))
        self.expect_failure("row wake_ready: signoff passed it, but the figure at tt misses")

    def test_other_cells_fail(self):
        self.write(self.config, CONFIG.replace('cells = ["fienrx"]', 'cells = ["core", "fienrx"]'))
        self.expect_failure("the table needs the whole macro fienrx alone")


if __name__ == "__main__":
    unittest.main()
