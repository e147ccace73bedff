import contextlib
import io
import json
import os
import re
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import crossings_table  # noqa: E402

CASES = os.path.join(HERE, "cases")
GOOD = os.path.join(CASES, "crossings_good")
CONFIG = os.path.join(GOOD, "crossings.toml")
COMMIT = re.compile(r"on commit `[0-9a-f]{4,40}`( \+ uncommitted changes)?\.")


def run(run_dir, out):
    stderr = io.StringIO()
    with contextlib.redirect_stderr(stderr):
        status = crossings_table.main(["--config", CONFIG, "--run", run_dir, "--out", out])
    return status, stderr.getvalue()


class Table(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.run_dir = os.path.join(self.folder, "run")
        shutil.copytree(os.path.join(GOOD, "run"), self.run_dir)
        self.values = os.path.join(self.run_dir, "spec", "values.csv")
        self.report = os.path.join(self.run_dir, "report.json")
        self.out = os.path.join(self.folder, "crossings.md")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def expect_failure(self, message):
        with open(self.out, "w") as stream:
            stream.write("old table\n")
        status, stderr = run(self.run_dir, self.out)
        self.assertEqual(status, 1)
        self.assertIn(message, stderr)
        with open(self.out) as stream:
            self.assertEqual(stream.read(), "old table\n")

    def use_values(self, case):
        shutil.copy(os.path.join(CASES, case, "values.csv"), self.values)

    def edit_values(self, old, new):
        with open(self.values) as stream:
            text = stream.read()
        self.assertIn(old, text)
        with open(self.values, "w") as stream:
            stream.write(text.replace(old, new))

    def edit_report(self, change):
        with open(self.report) as stream:
            report = json.load(stream)
        change(report)
        with open(self.report, "w") as stream:
            json.dump(report, stream)

    # KNOWN RUN

    def test_known_table(self):
        status, stderr = run(self.run_dir, self.out)
        self.assertEqual(status, 0, stderr)
        with open(self.out) as stream:
            text = stream.read()
        self.assertRegex(text, COMMIT)
        with open(os.path.join(GOOD, "expected.md")) as stream:
            self.assertEqual(COMMIT.sub("on commit `COMMIT`.", text), stream.read())

    def test_drawn_cell_is_named(self):
        config = os.path.join(self.folder, "drawn.toml")
        with open(CONFIG) as stream:
            text = stream.read()
        with open(config, "w") as stream:
            stream.write(text + '\n[[cell]]\nname = "core"\nlayout = "build/layout/core.mag"\nparasitics = "c"\n')
        with contextlib.redirect_stderr(io.StringIO()):
            status = crossings_table.main(["--config", config, "--run", self.run_dir, "--out", self.out])
        self.assertEqual(status, 0)
        with open(self.out) as stream:
            text = stream.read()
        self.assertIn("comes from the extracted layout of core with the other blocks as schematic", text)
        self.assertNotIn("comes from the schematic netlist", text)

    def test_known_margins(self):
        corners, rows, _, _ = crossings_table.read_config(CONFIG)
        values = crossings_table.read_values(self.values, corners, rows)
        _, statuses = crossings_table.read_report(self.report, rows)
        results = {result["row"]["name"]: result for result in crossings_table.judge(rows, values, statuses)}

        # worst in the middle, first and last, and at the second condition
        worst = {name: (result["worst"]["corner"], result["worst"]["condition"], round(result["worst"]["margin"], 9))
                 for name, result in results.items()}
        self.assertEqual(worst["transimpedance"], ("fast_hot", (), 0.0))
        self.assertEqual(worst["overshoot_25f"], ("slow_cold", (("cj", "25f"),), -2.5))
        self.assertEqual(worst["stability_rgc"], ("slow_cold", (("cj", "400f"),), -1.0))
        self.assertEqual(worst["supply_gain_100m"], ("cross", (), -0.03))

        misses = {name: [(cell["corner"], cell["text"]) for cell in result["misses"]] for name, result in results.items()}
        self.assertEqual(misses, {
            "transimpedance": [],
            "overshoot_25f": [("slow_cold", "12.5")],
            "stability_rgc": [("slow_cold", "44")],
            "supply_gain_100m": [("cross", "0.13")],
        })

    def test_worst_in_either_order(self):
        row = {"name": "bandwidth", "min": 500, "max": None, "unit": "MHz", "corners": ["first", "second"], "conditions": [()]}
        for low, high in (("first", "second"), ("second", "first")):
            values = {
                ("bandwidth", low, ()): {"text": "620", "value": 620.0, "netlist": "schematic"},
                ("bandwidth", high, ()): {"text": "910", "value": 910.0, "netlist": "schematic"},
            }
            result = crossings_table.judge([row], values, {"bandwidth": "pass"})[0]
            self.assertEqual(result["worst"]["corner"], low)
            self.assertEqual(result["worst"]["margin"], 120.0)

    # BROKEN RUNS

    def test_missing_values_fail(self):
        os.remove(self.values)
        self.expect_failure("no values at")

    def test_missing_report_fails(self):
        os.remove(self.report)
        self.expect_failure("no report at")

    def test_missing_corner_fails(self):
        self.use_values("crossings_missing_corner")
        self.expect_failure("no figure for row transimpedance at cross")

    def test_missing_figure_fails(self):
        self.use_values("crossings_missing_figure")
        self.expect_failure("no figure for row stability_rgc at fast_hot cj=400f")

    def test_garbled_line_fails(self):
        self.use_values("crossings_garbled")
        self.expect_failure("values.csv line 6: 3 fields")

    def test_unread_value_fails(self):
        self.edit_values("cross,64,dBohm", "cross,64.0.1,dBohm")
        self.expect_failure("cannot read value '64.0.1'")

    def test_unknown_corner_fails(self):
        self.edit_values("fast_hot,60,", "fast_cold,60,")
        self.expect_failure("unknown corner in 'fast_cold'")

    def test_empty_run_fails(self):
        with open(self.values, "w") as stream:
            stream.write("row,where,value,unit,netlist\n")
        self.expect_failure("the run is empty")

    def test_signoff_error_fails(self):
        self.edit_report(lambda report: report.update(verdict="ERROR"))
        self.expect_failure("verdict ERROR")

    def test_disagreeing_status_fails(self):
        self.edit_report(lambda report: report["checks"]["spec"]["items"][0].update(status="fail"))
        self.expect_failure("row transimpedance: signoff failed it")

    def test_partial_run_is_named(self):
        def only_spec(report):
            report["not_run"] = ["lock", "faults"]
            report["checks"] = {"spec": report["checks"]["spec"]}
        self.edit_report(only_spec)
        status, stderr = run(self.run_dir, self.out)
        self.assertEqual(status, 0, stderr)
        with open(self.out) as stream:
            self.assertIn("The run left out the checks lock, faults, and has the signoff verdict FAIL.", stream.read())

    def test_failed_lock_is_named(self):
        self.edit_report(lambda report: report["checks"]["lock"].update(status="fail"))
        status, stderr = run(self.run_dir, self.out)
        self.assertEqual(status, 0, stderr)
        with open(self.out) as stream:
            self.assertIn("verdict FAIL. Besides the rows below, the lock check failed.", stream.read())

    def test_passed_miss_fails(self):
        self.edit_report(lambda report: report["checks"]["spec"]["items"][1].update(status="pass"))
        self.expect_failure("row overshoot_25f: signoff passed it, but the figure at slow_cold cj=25f misses")


if __name__ == "__main__":
    unittest.main()
