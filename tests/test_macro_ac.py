import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import macro_ac  # noqa: E402
import model_fit  # noqa: E402

CASES = os.path.join(HERE, "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Nodesets(unittest.TestCase):
    def test_known_state(self):
        lines = macro_ac.nodesets(read("macro_state.ic")).splitlines()
        self.assertEqual(lines, [
            ".nodeset v(xdut.clamp)=4.65826e-09",
            ".nodeset v(xdut.xsequencer_xcount[4]__dff_pp0__a_639_47)=1.8",
            ".nodeset v(out)=-0.0125",
        ])

    def test_garbled_state_fails(self):
        with self.assertRaises(model_fit.FitError):
            macro_ac.nodesets(read("macro_state_garbled.ic"))

    def test_empty_or_nan_state_fails(self):
        with self.assertRaises(model_fit.FitError):
            macro_ac.nodesets("* Intermediate Transient Solution\n")
        with self.assertRaises(model_fit.FitError):
            macro_ac.nodesets(".ic v(out) = nan\n")

    def test_missing_environment_fails(self):
        saved = {name: os.environ.pop(name, None) for name in ("SIGNOFF_CJ", "SIGNOFF_VDD")}
        try:
            self.assertEqual(macro_ac.main(["--out", os.path.join(HERE, "..", "build", "test_macro_ac")]), 1)
        finally:
            for name, value in saved.items():
                if value is not None:
                    os.environ[name] = value


if __name__ == "__main__":
    unittest.main()
