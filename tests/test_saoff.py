"""Tests of benches/saoff.py, the worst-offset extraction of the saoff bench."""
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import saoff  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "saoff")


def read(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def run_script(run_dir):
    env = dict(os.environ, SIGNOFF_DIR=run_dir)
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "saoff.py")],
                          env=env, capture_output=True, text=True)


class TestParse(unittest.TestCase):
    def test_known_answer_negative_worst(self):
        off = saoff.parse(read("neg_worst.dat"))
        self.assertEqual(len(off), 16)
        self.assertAlmostEqual(off[3], -12.5, places=6)   # midpoint of the bracket, sign kept
        worst, mean, sigma = saoff.summary(off)
        self.assertAlmostEqual(worst, 12.5, places=6)     # abs of the negative one, not 11.0

    def test_known_answer_positive_worst_other_order(self):
        worst, mean, sigma = saoff.summary(saoff.parse(read("pos_worst.dat")))
        self.assertAlmostEqual(worst, 12.5, places=6)

    def test_mean_and_sigma(self):
        off = [1.0] * 8 + [3.0] * 8
        worst, mean, sigma = saoff.summary(off)
        self.assertAlmostEqual(mean, 2.0)
        self.assertAlmostEqual(sigma, (16 / 15) ** 0.5, places=9)

    def test_unbracketed_fails(self):
        with self.assertRaises(saoff.SaoffError):
            saoff.parse(read("unbracketed.dat"))

    def test_short_file_fails(self):
        with self.assertRaises(saoff.SaoffError):
            saoff.parse(read("short.dat"))

    def test_garbled_fails(self):
        with self.assertRaises(saoff.SaoffError):
            saoff.parse(read("garbled.dat"))

    def test_unconverged_bracket_fails(self):
        with self.assertRaises(saoff.SaoffError):
            saoff.parse(read("wide.dat"))

    def test_empty_fails(self):
        with self.assertRaises(saoff.SaoffError):
            saoff.parse("")


class TestScript(unittest.TestCase):
    def test_prints_worst(self):
        with tempfile.TemporaryDirectory() as d:
            with open(os.path.join(d, "saoff.dat"), "w") as fh:
                fh.write(read("neg_worst.dat"))
            r = run_script(d)
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertIn("offset_mv = 12.5000", r.stdout)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as d:
            r = run_script(d)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("offset_mv =", r.stdout)

    def test_missing_env_fails(self):
        env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
        r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "saoff.py")],
                           env=env, capture_output=True, text=True)
        self.assertNotEqual(r.returncode, 0)


if __name__ == "__main__":
    unittest.main()
