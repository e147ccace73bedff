import contextlib
import io
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import bench_times  # noqa: E402


def make_run(root, bench, run, start, end, names=("run.sp", "run.log")):
    folder = os.path.join(root, "spec", bench, run)
    os.makedirs(folder)
    for name, stamp in zip(names, (start, end)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (stamp, stamp))


class Times(unittest.TestCase):
    def test_known_times(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "ac", "tt", 1000.0, 1002.0)
            make_run(root, "ac", "ss_cold", 1000.0, 1005.0)
            make_run(root, "wake", "tt", 1000.0, 1030.0)
            times, _ = bench_times.run_times(os.path.join(root, "spec"))
        self.assertEqual(sorted(times["ac"]), [2.0, 5.0])
        self.assertEqual(times["wake"], [30.0])

    def test_command_bench(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "model", "tt", 1000.0, 1150.0, ("command.log.cmd", "command.log"))
            make_run(root, "ac", "tt", 1000.0, 1002.0)
            times, _ = bench_times.run_times(os.path.join(root, "spec"))
        self.assertEqual(times["model"], [150.0])
        self.assertEqual(times["ac"], [2.0])

    def test_command_bench_without_log_fails(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "model", "tt", 1000.0, 1150.0, ("command.log.cmd", "command.log"))
            os.remove(os.path.join(root, "spec", "model", "tt", "command.log"))
            with self.assertRaises(ValueError):
                bench_times.run_times(os.path.join(root, "spec"))

    def test_swapped_stamps_fail(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "ac", "tt", 1005.0, 1000.0)
            with self.assertRaises(ValueError):
                bench_times.run_times(os.path.join(root, "spec"))

    def test_missing_folder_fails(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(bench_times.main(["/nonexistent/fienrx"]), 1)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "ac", "tt", 1000.0, 1002.0)
            os.remove(os.path.join(root, "spec", "ac", "tt", "run.log"))
            with self.assertRaises(ValueError):
                bench_times.run_times(os.path.join(root, "spec"))

    def test_run_not_started_is_listed(self):
        with tempfile.TemporaryDirectory() as root:
            make_run(root, "ac", "tt", 1000.0, 1002.0)
            os.makedirs(os.path.join(root, "spec", "macro_ac", "ff_hot"))
            times, not_started = bench_times.run_times(os.path.join(root, "spec"))
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                self.assertEqual(bench_times.main([root]), 0)
        self.assertEqual(times, {"ac": [2.0]})
        self.assertEqual(not_started, ["macro_ac/ff_hot"])
        self.assertIn("not started by signoff: macro_ac/ff_hot", output.getvalue())

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as root:
            os.makedirs(os.path.join(root, "spec"))
            with self.assertRaises(ValueError):
                bench_times.run_times(os.path.join(root, "spec"))


if __name__ == "__main__":
    unittest.main()
