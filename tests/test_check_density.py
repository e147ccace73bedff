import contextlib
import io
import os
import sys
import tempfile
import unittest

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import check_density  # noqa: E402

CASES = os.path.join(HERE, "cases")
OP_LOG = os.path.join(CASES, "density_op.log")


def probe(folder, strap_width=0.8, cuts=3):
    """A cell with cuts via1 cuts in (0, 0)-(2, 1), one more in (4, 0)-(5, 1) and a metal2 strap
    across (0, 3)-(10, 4)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    via1 = layout.layer(68, 44)
    metal2 = layout.layer(69, 20)
    for k in range(cuts):
        x = 200 + 500 * k
        cell.shapes(via1).insert(db.Box(x, 400, x + 150, 550))
    cell.shapes(via1).insert(db.Box(4400, 400, 4550, 550))
    middle = 3500
    half = round(strap_width * 1000 / 2)
    cell.shapes(metal2).insert(db.Box(-1000, middle - half, 12000, middle + half))
    path = os.path.join(folder, "probe.gds")
    layout.write(path)
    return path


def run(*args):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = check_density.main(list(args))
    return status, out.getvalue() + err.getvalue()


class CheckDensity(unittest.TestCase):
    def test_known_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            gds = probe(folder)
            joins = check_density.read_joins(os.path.join(CASES, "density_probe.joins"))
            rows = check_density.check("probe", gds, joins, check_density.read_currents(OP_LOG))
        figures = {name: (measured, current, limit) for name, _, measured, current, limit in rows}
        self.assertEqual(figures["three_via1"][0], 3)
        self.assertAlmostEqual(figures["three_via1"][1], 0.8)
        self.assertAlmostEqual(figures["three_via1"][2], 0.87)
        self.assertEqual(figures["one_via1"][0], 1)
        self.assertAlmostEqual(figures["one_via1"][1], 0.2)
        self.assertAlmostEqual(figures["strap"][0], 0.8, places=6)
        self.assertAlmostEqual(figures["strap"][2], 2.24, places=6)

    def test_passes_within_limits(self):
        with tempfile.TemporaryDirectory() as folder:
            gds = probe(folder)
            status, text = run("--op-log", OP_LOG, "--cell", f"probe={gds},{os.path.join(CASES, 'density_probe.joins')}")
        self.assertEqual(status, 0, text)

    def test_refuses_one_cut(self):
        # 0.8 mA through one via1 is 2.8 times the limit.
        with tempfile.TemporaryDirectory() as folder:
            gds = probe(folder, cuts=1)
            status, text = run("--op-log", OP_LOG, "--cell", f"probe={gds},{os.path.join(CASES, 'density_probe.joins')}")
        self.assertEqual(status, 1)
        self.assertIn("OVER probe.three_via1", text)

    def test_refuses_half_width_strap(self):
        # 2 mA needs 0.71 um of metal2; a 0.4 um strap is refused, a 0.8 um one is not.
        with tempfile.TemporaryDirectory() as folder:
            gds = probe(folder, strap_width=0.4)
            status, text = run("--op-log", OP_LOG, "--cell", f"probe={gds},{os.path.join(CASES, 'density_probe.joins')}")
        self.assertEqual(status, 1)
        self.assertIn("OVER probe.strap", text)
        self.assertNotIn("OVER probe.three_via1", text)

    def test_bad_inputs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            gds = probe(folder)
            for joins in ("density_garbled.joins", "density_unknown_device.joins", "no_such.joins"):
                status, _ = run("--op-log", OP_LOG, "--cell", f"probe={gds},{os.path.join(CASES, joins)}")
                self.assertEqual(status, 2, joins)
            status, _ = run("--op-log", os.path.join(CASES, "density_garbled.joins"), "--cell",
                            f"probe={gds},{os.path.join(CASES, 'density_probe.joins')}")
            self.assertEqual(status, 2)
            status, _ = run("--op-log", OP_LOG, "--cell", f"probe={os.path.join(folder, 'none.gds')},"
                            f"{os.path.join(CASES, 'density_probe.joins')}")
            self.assertEqual(status, 2)
            status, _ = run("--op-log", OP_LOG, "--cell", f"other={gds},{os.path.join(CASES, 'density_probe.joins')}")
            self.assertEqual(status, 2)


if __name__ == "__main__":
    unittest.main()
