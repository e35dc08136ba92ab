"""Tests of benches/reptrip.py on ideal waveforms of the replica-path trip bench: each cycle the
replica RBL sits at a known level, SAE_REP pulses and SA_REP takes the decision of a comparator
with a known trip, with or without memory of its last decision."""
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import reptrip as rt  # noqa: E402

NS = 1e-9
VDD = 1.8
LSB = 0.0135 * VDD


def stair(k):
    return 0.8 - 0.1 * k if k < 17 else -0.8 + 0.1 * (k - 17)


def build(trip_lsb, hysteresis_lsb=0.0, codes=(3, 12), swap_sign=False, dead=None):
    """Two blocks of 37 cycles as the bench runs them; the comparator says 1 below its trip, which
    moves hysteresis_lsb towards the last decision."""
    head = ["time"] + rt.COLUMNS
    rows = []
    step = 0.05
    last = False
    decision = False
    for block, code in enumerate(codes):
        vref = VDD * (1 - (15.5 - code) * 0.0135) - 0.004
        for n in range(37):
            k = max(0, n - 2)
            level = vref + stair(k) * LSB
            shift = hysteresis_lsb if last else -hysteresis_lsb
            decision = (level - vref) / LSB < trip_lsb[block] + shift
            if dead and dead[0] < (level - vref) / LSB < dead[1]:
                decision = False
            if swap_sign:
                decision = not decision
            start = (block * 37 + n) * 10.0
            for i in range(int(10.0 / step)):
                ph = i * step
                tn = start + ph
                clk = VDD if 5.0 <= ph < 10.0 else 0.0
                sae = VDD if 5.9 <= ph < 9.9 else 0.0
                held = decision if ph >= 6.2 else last
                vals = {"v(vdd)": VDD, "v(clk)": clk, "v(sae_rep)": sae,
                        "v(sa_rep)": VDD if held else 0.0,
                        "v(rbl)": level if ph < 6.0 else level - 0.1, "v(vref)": vref if ph < 6.0 else vref - 0.08}
                for b in range(4):
                    vals[f"v(trim{b})"] = VDD * (code >> b & 1)
                rows.append([tn * NS] + [vals[h] for h in rt.COLUMNS])
            last = decision
    return head, rows


def write(d, head, rows):
    with open(os.path.join(d, "reptrip.dat"), "w") as f:
        f.write(" ".join(head) + "\n")
        for r in rows:
            f.write(" ".join(f"{v:.9e}" for v in r) + "\n")


class RepTrip(unittest.TestCase):
    def setUp(self):
        self.d = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.d)

    def figures(self, *args, **kw):
        write(self.d, *build(*args, **kw))
        return rt.measure(*rt.load(os.path.join(self.d, "reptrip.dat")))

    def test_known_trip(self):
        fig = self.figures((0.27, -0.43))
        self.assertAlmostEqual(fig["trip_down_lsb_c3"], 0.25, delta=0.01)
        self.assertAlmostEqual(fig["trip_up_lsb_c3"], 0.25, delta=0.01)
        self.assertAlmostEqual(fig["trip_down_lsb_c12"], -0.45, delta=0.01)
        self.assertAlmostEqual(fig["trip_error_lsb"], 0.45, delta=0.01)

    def test_worst_in_either_order(self):
        fig = self.figures((-0.62, 0.03))
        self.assertAlmostEqual(fig["trip_error_lsb"], 0.65, delta=0.01)
        fig = self.figures((0.03, -0.62))
        self.assertAlmostEqual(fig["trip_error_lsb"], 0.65, delta=0.01)

    def test_hysteresis_shows(self):
        fig = self.figures((0.0, 0.0), hysteresis_lsb=0.32)
        self.assertAlmostEqual(fig["trip_down_lsb_c3"], -0.35, delta=0.01)
        self.assertAlmostEqual(fig["trip_up_lsb_c3"], 0.35, delta=0.01)
        self.assertAlmostEqual(fig["trip_error_lsb"], 0.35, delta=0.01)

    def test_trip_outside_sweep_fails(self):
        with self.assertRaises(rt.MeasureError):
            self.figures((1.0, 0.0))

    def test_dead_zone_fails(self):
        with self.assertRaises(rt.MeasureError):
            self.figures((0.05, 0.05), dead=(-0.45, -0.25))

    def test_inverted_decision_fails(self):
        with self.assertRaises(rt.MeasureError):
            self.figures((0.0, 0.0), swap_sign=True)

    def test_one_code_fails(self):
        with self.assertRaises(rt.MeasureError):
            self.figures((0.0, 0.0), codes=(3, 3))

    def test_missing_file_fails(self):
        with self.assertRaises(rt.MeasureError):
            rt.load(os.path.join(self.d, "reptrip.dat"))

    def test_garbled_fails(self):
        head, rows = build((0.0, 0.0))
        write(self.d, head, rows)
        with open(os.path.join(self.d, "reptrip.dat"), "a") as f:
            f.write("1e-6 zz\n")
        with self.assertRaises(rt.MeasureError):
            rt.load(os.path.join(self.d, "reptrip.dat"))


if __name__ == "__main__":
    unittest.main()
