import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import trim_drift  # noqa: E402


def folder(base, name, text):
    path = os.path.join(base, name)
    os.mkdir(path)
    with open(os.path.join(path, "post.log"), "w") as log:
        log.write(text)
    return path


class TrimDrift(unittest.TestCase):
    def setUp(self):
        self.base = tempfile.mkdtemp()
        self.cold = folder(self.base, "cold", "errors = 0\ntrim = 7\nmargin_1_mv = 60\n"
                           "margin_0_mv = 80\ndv_far_mv = 275.4\n")
        self.hot = folder(self.base, "hot", "errors = 0\ntrim = 9\nmargin_1_mv = 70\n"
                          "margin_0_mv = 90\ndv_far_mv = 356.4\n")

    def test_known_answer(self):
        # code 7 used at 1.98 V lowers VREF by 2 LSB = 2 * 0.0135 * 1.98 V = 53.46 mV
        result = trim_drift.crossed(self.cold, 1.62, self.hot, 1.98)
        self.assertAlmostEqual(result["margin_1_mv"], 70 - 53.46, places=6)
        self.assertAlmostEqual(result["margin_0_mv"], 90 + 53.46, places=6)
        self.assertAlmostEqual(result["drift_dv_ratio"], 0.18 - 0.17, places=9)

    def test_reverse_direction(self):
        # code 9 used at 1.62 V raises VREF by 2 LSB = 43.74 mV
        result = trim_drift.crossed(self.hot, 1.98, self.cold, 1.62)
        self.assertAlmostEqual(result["margin_1_mv"], 60 + 43.74, places=6)
        self.assertAlmostEqual(result["margin_0_mv"], 80 - 43.74, places=6)

    def test_missing_figure_fails(self):
        bare = folder(self.base, "bare", "errors = 0\ntrim = 7\n")
        with self.assertRaises(SystemExit):
            trim_drift.crossed(bare, 1.62, self.hot, 1.98)


if __name__ == "__main__":
    unittest.main()
