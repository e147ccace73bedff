import contextlib
import io
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import node_caps  # noqa: E402

SMALL = os.path.join(HERE, "cases", "node_caps_small.spice")
GARBLED = os.path.join(HERE, "cases", "node_caps_garbled.spice")


def run(*args):
    with contextlib.redirect_stderr(io.StringIO()):
        return node_caps.main(list(args))


class NodeCaps(unittest.TestCase):
    def test_known_totals(self):
        with open(SMALL) as handle:
            totals = node_caps.node_capacitance(handle.read(), ["in", "x", "y"])
        self.assertAlmostEqual(totals["x"] * 1e15, 15.5, places=9)
        self.assertAlmostEqual(totals["in"] * 1e15, 4.5, places=9)
        self.assertAlmostEqual(totals["y"] * 1e15, 21.0, places=9)

    def test_written_include(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "wire.sp")
            self.assertEqual(run(SMALL, "--node", "x=x", "--node", "y=ybench", "-o", out), 0)
            lines = [line.split() for line in open(out) if not line.startswith("*")]
        self.assertEqual(lines, [["Cwire_x", "x", "0", "15.5f"], ["Cwire_ybench", "ybench", "0", "21f"]])

    def test_ratio_printed(self):
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            self.assertEqual(run(SMALL, "--ratio", "in=y"), 0)
        self.assertEqual(out.getvalue().split(), ["wiring", "in/y", "=", "0.214", "(4.5", "fF", "over", "21.0", "fF)"])

    def test_ratio_with_include(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "wire.sp")
            with contextlib.redirect_stdout(io.StringIO()):
                self.assertEqual(run(SMALL, "--node", "x=x", "--ratio", "x=y", "-o", out), 0)
            self.assertTrue(os.path.isfile(out))

    def test_ratio_of_unknown_node_fails(self):
        self.assertEqual(run(SMALL, "--ratio", "g1r=g1"), 1)

    def test_bad_ratio_argument_fails(self):
        self.assertEqual(run(SMALL, "--ratio", "inr"), 1)

    def test_node_without_output_fails(self):
        self.assertEqual(run(SMALL, "--node", "x=x"), 1)

    def test_nothing_asked_fails(self):
        self.assertEqual(run(SMALL), 1)

    def test_suffixes(self):
        self.assertAlmostEqual(node_caps.value("2p"), 2e-12)
        self.assertAlmostEqual(node_caps.value("2.5e-15"), 2.5e-15)
        self.assertAlmostEqual(node_caps.value("3F"), 3e-15)
        self.assertAlmostEqual(node_caps.value("1meg"), 1e6)

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(run(GARBLED, "--node", "x=x", "-o", os.path.join(folder, "w.sp")), 1)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(run(os.path.join(folder, "none.spice"), "--node", "x=x", "-o",
                                 os.path.join(folder, "w.sp")), 1)

    def test_unknown_node_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(run(SMALL, "--node", "g1=g1", "-o", os.path.join(folder, "w.sp")), 1)

    def test_bad_node_argument_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(run(SMALL, "--node", "x", "-o", os.path.join(folder, "w.sp")), 1)

    def test_netlist_without_capacitors_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            empty = os.path.join(folder, "empty.spice")
            with open(empty, "w") as handle:
                handle.write(".subckt core in x vss\nR1 in x 1k\n.ends\n")
            self.assertEqual(run(empty, "--node", "x=x", "-o", os.path.join(folder, "w.sp")), 1)


if __name__ == "__main__":
    unittest.main()
