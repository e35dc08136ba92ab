"""Tests of benches/butterfly.py, the SNM post script of benches/snm.sp.

Known answers from ideal inverter curves (tests/cases/butterfly, typed out by make_cases.py there),
unequal lobes in both orders, a smooth butterfly against a brute-force square search, and spoilt
inputs that must fail.
"""
import math
import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import butterfly  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "butterfly")
SCRIPT = os.path.join(ROOT, "benches", "butterfly.py")
V = 1.62


def run(case):
    return subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case)],
                          capture_output=True, text=True, check=False)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        if "=" in line and not line.startswith("*"):
            name, value = line.split("=")
            out[name.strip()] = float(value)
    return out


class KnownAnswers(unittest.TestCase):
    def check(self, case, hold, read):
        res = run(case)
        self.assertEqual(res.returncode, 0, res.stderr)
        got = figures(res.stdout)
        self.assertAlmostEqual(got["hold_mv"], hold, delta=0.1)
        self.assertAlmostEqual(got["read_mv"], read, delta=0.1)

    def test_ideal_steps_half_vdd(self):
        # two ideal inverters switching at V/2: the square is V/2 in both lobes
        self.check("step_sym", 810.0, 810.0)

    def test_piecewise_linear(self):
        # VIL = 0.4 V, VIH = 0.6 V, gain 5: square 0.4 V = 648 mV
        self.check("pwl_sym", 648.0, 648.0)

    def test_unequal_lobes_both_orders(self):
        # the worse lobe is the first one in hold and the second one in read, and the reverse
        self.check("step_asym_ab", 648.0, 648.0)
        self.check("step_asym_ba", 648.0, 648.0)
        a = butterfly.case_snm(os.path.join(CASES, "step_asym_ab"), "hold")
        b = butterfly.case_snm(os.path.join(CASES, "step_asym_ab"), "read")
        self.assertAlmostEqual(a[0], 0.810, places=6)
        self.assertAlmostEqual(a[1], 0.648, places=6)
        self.assertAlmostEqual(b[0], 0.648, places=6)
        self.assertAlmostEqual(b[1], 0.810, places=6)

    def test_curve_order_only_swaps_lobes(self):
        f = os.path.join(CASES, "step_asym_ab")
        fq = butterfly.read_curve(os.path.join(f, "hold_fq.dat"))
        fqb = butterfly.read_curve(os.path.join(f, "hold_fqb.dat"))
        p, n = butterfly.lobes(fq, fqb)
        p2, n2 = butterfly.lobes(fqb, fq)
        self.assertAlmostEqual(p, n2, places=9)
        self.assertAlmostEqual(n, p2, places=9)


def tanh_inverter(vm, gain):
    return lambda x: V / 2 * (1 - math.tanh(gain * (x - vm) / V))


def brute_force_lobes(fa, fb, step=0.002):
    """Largest square [x0, x0+s] x [y0, y0+s] between y = fa(x) and x = fb(y), by search.

    Upper-left lobe: the square lies left of curve b (x0 + s <= fb(y) for its y range, i.e. its
    lower-right corner, as fb falls) and below curve a (y0 + s <= fa(x0 + s)), and above/right of
    the other sides. Each lobe's square touches curve b at one corner and curve a at the opposite.
    """
    best_ul = best_lr = 0.0
    n = int(V / step)
    for i in range(n + 1):
        x0 = i * step
        # upper-left lobe: lower-left corner on curve b (x0 = fb(y0)), upper-right under curve a
        # find y0 with fb(y0) = x0 by bisection (fb falls)
        lo, hi = 0.0, V
        for _ in range(60):
            mid = (lo + hi) / 2
            if fb(mid) > x0:
                lo = mid
            else:
                hi = mid
        y0 = lo
        s_lo, s_hi = 0.0, V
        for _ in range(60):
            s = (s_lo + s_hi) / 2
            if y0 + s <= fa(x0 + s):
                s_lo = s
            else:
                s_hi = s
        best_ul = max(best_ul, s_lo)
        # lower-right lobe: lower-left corner on curve a (y0 = fa(x0)), upper-right left of curve b
        y0 = fa(x0)
        s_lo, s_hi = 0.0, V
        for _ in range(60):
            s = (s_lo + s_hi) / 2
            if x0 + s <= fb(y0 + s):
                s_lo = s
            else:
                s_hi = s
        best_lr = max(best_lr, s_lo)
    return best_ul, best_lr


class SmoothButterfly(unittest.TestCase):
    def test_against_brute_force(self):
        fa = tanh_inverter(0.75, 6.0)    # QB = fa(Q)
        fb = tanh_inverter(0.90, 4.0)    # Q = fb(QB): unequal lobes
        n = 1000
        curve_a = [(V * i / n, fa(V * i / n)) for i in range(n + 1)]
        curve_b = [(fb(V * i / n), V * i / n) for i in range(n + 1)]
        got = sorted(butterfly.lobes(curve_a, curve_b))
        want = sorted(brute_force_lobes(fa, fb))
        self.assertGreater(want[1] - want[0], 0.05)   # the lobes really differ
        for g, w in zip(got, want):
            self.assertAlmostEqual(g, w, delta=0.003)


class SpoiltInputs(unittest.TestCase):
    def fails(self, case, words):
        res = run(case)
        self.assertNotEqual(res.returncode, 0)
        self.assertIn(words, res.stderr)
        self.assertNotIn("_mv =", res.stdout)

    def test_garbled_line(self):
        self.fails("garbled", "garbled line")

    def test_empty_curve(self):
        self.fails("empty", "0 points")

    def test_missing_file(self):
        self.fails("missing", "missing curve file")

    def test_nan(self):
        self.fails("nan", "non-finite")

    def test_short_curve(self):
        self.fails("short", "points, at least")

    def test_no_folder(self):
        env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
        res = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                             env=env, check=False)
        self.assertNotEqual(res.returncode, 0)

    def test_rising_curve_refused(self):
        pts = [(V * i / 50, V * i / 50) for i in range(51)]   # c = 0 everywhere: not falling
        with self.assertRaises(butterfly.ButterflyError):
            butterfly.lobes(pts, pts)

    def test_half_sweep_refused(self):
        pts = [(V * i / 100, V) for i in range(51)]           # stops at V/2
        with self.assertRaises(butterfly.ButterflyError):
            butterfly._check_span(pts + [(V / 2 + 0.01, 0.0)], 0, "half")


if __name__ == "__main__":
    unittest.main()
