import contextlib
import io
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import prbs_pwl  # noqa: E402


class Sequence(unittest.TestCase):
    def test_period_and_balance(self):
        bits = prbs_pwl.prbs7(254)
        self.assertEqual(bits[:127], bits[127:])
        self.assertEqual(sum(bits[:127]), 64)

    def test_known_start(self):
        # x^7 + x^6 + 1 from all ones: seven ones, then six zeros and a one
        self.assertEqual(prbs_pwl.prbs7(14), [1] * 7 + [0] * 6 + [1])

    def test_longest_runs(self):
        text = "".join(str(bit) for bit in prbs_pwl.prbs7(127) * 2)
        self.assertIn("1" * 7, text)
        self.assertNotIn("1" * 8, text)
        self.assertIn("0" * 6, text)
        self.assertNotIn("0" * 7, text)


class Waveform(unittest.TestCase):
    def test_one_is_high_and_edges_follow_the_bit(self):
        points = prbs_pwl.pwl_points([1, 0], start=1e-9, period=1e-9, edge=1e-10, high=2.0)
        self.assertEqual(points[0], (0.0, 0.0))
        self.assertEqual(points[1], (1e-9, 0.0))
        self.assertAlmostEqual(points[2][0], 1.1e-9)
        self.assertEqual(points[2][1], 2.0)
        self.assertEqual(points[3], (2e-9, 2.0))
        self.assertAlmostEqual(points[4][0], 2.1e-9)
        self.assertEqual(points[4][1], 0.0)

    def test_times_rise(self):
        points = prbs_pwl.pwl_points(prbs_pwl.prbs7(127), 3e-7, 1e-9, 5e-11, 4e-5)
        times = [time for time, _ in points]
        self.assertTrue(all(later > earlier for earlier, later in zip(times, times[1:])))

    def test_sources_agree(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            self.assertEqual(prbs_pwl.main(["--start", "3e-7", "--bits", "20"]), 0)
        text = output.getvalue()
        self.assertIn("Ij vdd junction pwl(", text)
        self.assertIn("Vpattern pattern 0 pwl(", text)
        self.assertEqual(text.count(" 4e-05"), text.split("Vpattern")[1].count(" 1"))

    def test_idle_at_the_mean(self):
        points = prbs_pwl.pwl_points([1, 1, 0], start=1e-9, period=1e-9, edge=1e-10, high=3.0, idle=2.0)
        self.assertEqual(points[0], (0.0, 2.0))
        self.assertEqual(points[1], (1e-9, 2.0))
        self.assertEqual(points[2][1], 3.0)
        self.assertEqual(points[-1][1], 2.0)
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            self.assertEqual(prbs_pwl.main(["--start", "2e-8", "--idle", "mean"]), 0)
        first = output.getvalue().split("Ij vdd junction pwl(")[1].split()[1:3]
        self.assertEqual(first, ["0", "2.01575e-05"])


class BadInput(unittest.TestCase):
    def rejects(self, argv):
        with contextlib.redirect_stderr(io.StringIO()):
            with self.assertRaises(SystemExit) as caught:
                prbs_pwl.main(argv)
        self.assertNotEqual(caught.exception.code, 0)

    def test_missing_start(self):
        self.rejects([])

    def test_garbled_number(self):
        self.rejects(["--start", "3e-7x"])

    def test_negative_time(self):
        self.rejects(["--start", "-1e-9"])

    def test_no_bits(self):
        self.rejects(["--start", "1e-9", "--bits", "0"])

    def test_unknown_idle(self):
        self.rejects(["--start", "1e-9", "--idle", "high"])

    def test_edge_too_long(self):
        self.rejects(["--start", "1e-9", "--edge", "6e-10"])


if __name__ == "__main__":
    unittest.main()
