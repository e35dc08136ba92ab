"""Tests of benches/macro_post.py on ideal waveforms built from the bench's schedule
(cases in tests/cases/macro_cases.json) and on broken inputs, which must fail."""
import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import macro_post as mp  # noqa: E402
import macro_stim as ms  # noqa: E402

CASES = json.load(open(os.path.join(ROOT, "tests", "cases", "macro_cases.json")))
NS = 1e-9


def build(p):
    """Ideal waveforms: Q moves to the read word at q_delay after CLK rise over 0.1 ns; SAE and
    SAE_REP pulse at sae_ns; the replica RBL is v1 in the R1 steps and v0 in the R0 steps."""
    vdd = p["vdd"]
    flips = {(c, b) for c, b in p.get("flip", [])}
    skips = set(p.get("skip_read", []))
    glitch = {(c, b) for c, b in p.get("glitch", [])}
    slow = {(c, b): d for c, b, d in p.get("slow", [])}
    sched = {c["cycle"]: c for c in ms.SCHEDULE}
    cal = range(4, 12)   # the 8 SAR reads: cycles 4..7 on R1, 8..11 on R0
    step = 0.05
    n = int(ms.T_STOP / step) + 1
    head = ["time"] + mp.COLUMNS
    rows = []
    q = 0
    qprev = 0
    for k in range(n):
        tn = k * step
        cyc = int((tn - ms.RISE0) // ms.PERIOD)
        ph = tn - ms.RISE0 - cyc * ms.PERIOD if cyc >= 0 else -1
        clk = vdd if 0 <= ph < ms.PERIOD / 2 else 0.0
        c = sched.get(cyc)
        vals = {}
        word_now = q
        if c and c["op"] == "R" and cyc not in skips and ph >= 0:
            want = c["expect"]
            for b in range(ms.COLS):
                if (cyc, b) in flips:
                    want ^= 1 << b
            bits = []
            for b in range(ms.COLS):
                d = slow.get((cyc, b), p["q_delay_ns"])
                old, new = qprev >> b & 1, want >> b & 1
                if ph < d:
                    bits.append(old * vdd)
                elif ph < d + 0.1:
                    bits.append((old + (new - old) * (ph - d) / 0.1) * vdd)
                else:
                    bits.append(new * vdd)
            for b in range(ms.COLS):
                vals[f"v(q{b})"] = bits[b]
            if ph >= ms.PERIOD - step:
                q = want
        else:
            for b in range(ms.COLS):
                lv = (q >> b & 1) * vdd
                if (cyc, b) in glitch and 3.0 <= ph < 4.0:
                    lv = vdd - lv
                vals[f"v(q{b})"] = lv
        if ph >= ms.PERIOD - step:
            qprev = q
        pulse = vdd if 0 <= ph and p["sae_ns"] <= ph < p["sae_ns"] + 1.0 else 0.0
        read = c is not None and c["op"] == "R" and cyc not in skips
        vals["v(vdd)"] = vdd
        vals["v(clk)"] = clk
        vals["v(xm.sae)"] = pulse if read else 0.0
        vals["v(xm.sae_rep)"] = pulse if cyc in cal else 0.0
        vals["v(xm.vref)"] = p["vref"]
        vals["v(xm.xrep.rbl)"] = p["v1"] if cyc in range(4, 8) else p["v0"]
        vals["v(xm.xcol15.rbl)"] = vdd - p["dv_far"] if read else vdd
        vals["i(vddm)"] = -p["i_ma"] * 1e-3
        rows.append([tn * NS] + [vals[h] for h in mp.COLUMNS])
    return head, rows


def write(d, head, rows):
    with open(os.path.join(d, "macro.dat"), "w") as f:
        f.write(" ".join(head) + "\n")
        for r in rows:
            f.write(" ".join(f"{v:.9e}" for v in r) + "\n")


class MacroPost(unittest.TestCase):
    def setUp(self):
        self.d = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.d)

    def run_case(self, case):
        p = dict(CASES["base"])
        p.update(case["change"])
        write(self.d, *build(p))
        t, cols = mp.load(os.path.join(self.d, "macro.dat"))
        return mp.measure(t, cols)

    def test_cases(self):
        for case in CASES["cases"]:
            with self.subTest(case["name"]):
                fig = self.run_case(case)
                for k, v in case["expect"].items():
                    self.assertAlmostEqual(fig[k], v, delta=max(0.02 * abs(v), 0.06), msg=k)

    def test_missing_file_fails(self):
        r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "macro_post.py"), self.d],
                           capture_output=True, text=True)
        self.assertNotEqual(r.returncode, 0)

    def test_garbled_fails(self):
        shutil.copy(os.path.join(ROOT, "tests", "cases", "macro_garbled.dat"),
                    os.path.join(self.d, "macro.dat"))
        with self.assertRaises(mp.MeasureError):
            mp.load(os.path.join(self.d, "macro.dat"))

    def test_missing_column_fails(self):
        head, rows = build(dict(CASES["base"]))
        i = head.index("v(xm.vref)")
        write(self.d, head[:i] + head[i + 1:], [r[:i] + r[i + 1:] for r in rows])
        with self.assertRaises(mp.MeasureError):
            mp.load(os.path.join(self.d, "macro.dat"))

    def test_no_calibration_fails(self):
        head, rows = build(dict(CASES["base"]))
        i = head.index("v(xm.sae_rep)")
        for r in rows:
            r[i] = 0.0
        write(self.d, head, rows)
        with self.assertRaises(mp.MeasureError):
            mp.measure(*mp.load(os.path.join(self.d, "macro.dat")))


if __name__ == "__main__":
    unittest.main()
