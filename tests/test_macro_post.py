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


def tap(vdd, k):
    return vdd * (1 - (15.5 - k) * 0.0135)


def calibrate(p):
    """Trial code and SA_REP of each of the 8 SAR cycles, as the cal logic runs them on ideal taps."""
    vdd = p["vdd"]
    steps = []
    for level in (p["v1"], p["v0"]):
        kept = 0
        for i in range(4):
            code = kept | 8 >> i
            high = level < tap(vdd, code)
            steps.append((code, high))
            kept = code & ~(8 >> i) if high else code
        steps.append(kept)
    c1, c0 = steps[4], steps[9]
    return [x for x in steps if isinstance(x, tuple)], (c0 + c1 + 1) >> 1


def build(p):
    """Ideal waveforms: Q moves to the read word at q_delay after CLK rise over 0.1 ns; SAE and
    SAE_REP pulse at sae_ns; the replica RBL is v1 in the R1 steps and v0 in the R0 steps. In the
    SAR cycles TRIM holds the trial code from the CLK fall before, VREF sits settle_lsb above its
    tap until SAE and is kicked down by kick_mv 0.2 ns after it; SA_REP moves at SAE. An RBL reading 1
    is dv_far below VDD in every column unless listed in dv1, one reading 0 is droop0_all below VDD
    unless listed in droop0. VREF in a read cycle is vref unless listed in vref_reads."""
    vdd = p["vdd"]
    lsb = 0.0135 * vdd
    steps, trim = calibrate(p)
    droop = {(c, b): mv for c, b, mv in p.get("droop0", [])}
    dv1 = {(c, b): mv for c, b, mv in p.get("dv1", [])}
    vref_reads = {c: v for c, v in p.get("vref_reads", [])}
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
        # the trial code of cycle n holds from the CLK fall before it to the next fall
        code_cycle = cyc if ph < ms.PERIOD / 2 else cyc + 1
        if code_cycle in cal:
            code = steps[code_cycle - 4][0]
        elif code_cycle > 11:
            code = trim
        else:
            code = 0
        sensed = cyc in cal and ph >= p["sae_ns"]
        last = [st for n, st in zip(cal, steps) if n < cyc or (n == cyc and sensed)]
        vals["v(sa_rep)"] = vdd if last and last[-1][1] else 0.0
        for b in range(4):
            vals[f"v(cal_trim{b})"] = vdd * (code >> b & 1)
        for k in range(16):
            vals[f"v(xm.xref.t{k})"] = tap(vdd, k)
        if cyc in cal or code_cycle in cal:
            vref = tap(vdd, code) + p.get("settle_lsb", 0.0) * lsb
            if cyc in cal and ph >= p["sae_ns"] + 0.2:
                vref -= p.get("kick_mv", 0.0) * 1e-3
        else:
            vref = vref_reads.get(cyc, p["vref"])
        for b in range(ms.COLS):
            if read and c["expect"] >> b & 1:
                vals[f"v(xm.xcol{b}.rbl)"] = vdd - dv1.get((cyc, b), p["dv_far"] * 1e3) * 1e-3
            elif read:
                vals[f"v(xm.xcol{b}.rbl)"] = vdd - droop.get((cyc, b), p.get("droop0_all", 0.0)) * 1e-3
            else:
                vals[f"v(xm.xcol{b}.rbl)"] = vdd
        vals["v(vdd)"] = vdd
        vals["v(clk)"] = clk
        vals["v(xm.sae)"] = pulse if read else 0.0
        vals["v(xm.sae_rep)"] = pulse if cyc in cal else 0.0
        vals["v(xm.vref)"] = vref
        vals["v(xm.rbl_rep)"] = p["v1"] if cyc in range(4, 8) else p["v0"]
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

    def test_sar_replay(self):
        self.assertEqual(mp.sar([8, 4, 2, 1], [True] * 4), 0)
        self.assertEqual(mp.sar([8, 12, 14, 15], [False] * 4), 15)
        self.assertEqual(mp.sar([8, 4, 6, 7], [True, False, False, True]), 6)

    def test_sar_out_of_order_fails(self):
        with self.assertRaises(mp.MeasureError):
            mp.sar([8, 4, 2, 1], [False, True, True, True])

    def test_flip_case_in_schedule(self):
        tags = [c["tag"] for c in ms.SCHEDULE]
        i = tags.index("flip_r")
        self.assertEqual(tags[i - 3:i + 1], ["flip_w1", "ones_r", "flip_w0", "flip_r"])
        w1, r1, w0, r0 = ms.SCHEDULE[i - 3:i + 1]
        self.assertEqual(len({w1["addr"], r1["addr"], w0["addr"], r0["addr"]}), 1)
        self.assertEqual((w1["op"], w1["data"], r1["op"], r1["expect"]), ("W", 0xFFFF, "R", 0xFFFF))
        self.assertEqual((w0["op"], w0["data"], r0["op"], r0["expect"]), ("W", 0, "R", 0))
        self.assertEqual(r0["cycle"], w0["cycle"] + 1)

    def test_pattern_reads_kept(self):
        pattern = [c for c in ms.SCHEDULE if c["tag"] in ("cb_r", "inv_r")]
        self.assertEqual(len(pattern), 32)
        self.assertEqual([c["cycle"] for c in pattern], list(range(30, 46)) + list(range(62, 78)))

    def test_flip_read_without_sae_fails(self):
        for tag in ("flip_r", "ones_r"):
            with self.subTest(tag):
                p = dict(CASES["base"])
                p["skip_read"] = [c["cycle"] for c in ms.SCHEDULE if c["tag"] == tag]
                write(self.d, *build(p))
                with self.assertRaises(mp.MeasureError):
                    mp.measure(*mp.load(os.path.join(self.d, "macro.dat")))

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
