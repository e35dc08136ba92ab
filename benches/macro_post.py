#!/usr/bin/env python3
"""Measurement of the macro bench (benches/macro.sp): reads the waveforms that the deck wrote to
$SIGNOFF_DIR/macro.dat and prints the figures of the rows and of the design review.

    errors       bits of the 32 pattern reads that did not read back as written (a read that never
                 happened reads the previous word), plus wrong bits of the two case reads (write with
                 WE = RE = 1, write cut by EN), plus Q bits that crossed VDD/2 in any cycle that was not
                 a read (from the first read on)
    t_access_ns  worst CLK-rise (50%) to Q (50%) over the bits that toggled in the 32 pattern reads
    ref_error_mv |VREF at the first array SAE - (V0 + V1)/2|, V1 and V0 the replica RBL at SAE_REP in
                 the last SAR step on R1 and on R0
    e_read_pj    supply energy of the macro per pattern read cycle (CLK rise to the next)
  review prints: dv_rep_mv, dv_far_mv (column 15, the far end of RD), dv_gap_pct (R2);
                 vref_settle_lsb, the worst distance of VREF at a SAR sense from the settled level of
                 the code under trial (its ladder tap), in LSB = 0.0135 VDD (R3, R13, R18);
                 c1, c0, trim: the two SAR results, replayed from the code and SA_REP of each
                 sense, and the code loaded at the first access (R16);
                 margin_1_mv, margin_0_mv: the worst of VREF - RBL over the bits read as 1 and of
                 RBL - VREF over the bits read as 0, at SAE, over all 16 columns and all reads;
                 vref_read_v, v1_v, v0_v: VREF at the first array SAE, V1 and V0 of ref_error_mv;
                 rbl0_median_mv, rbl0_worst_mv: VDD less the RBL of the bits read as 0 at SAE over all
                 reads, median and lowest level, v0_mv: VDD - V0, and zero_gap_mv = |V0 - the lowest
                 level| (R37); margin_1_flip_mv, margin_0_flip_mv: the margins of the reads right after
                 a flip, the word of 1s and the word of 0s (R20, R38); vref_spread_lsb: max - min of
                 VREF at SAE over the pattern reads, in LSB (R39).
The schedule comes from scripts/macro_stim.py. Any missing column, unparsed line, missing edge or
empty set of measurements is an error (exit 1): a check that can't run fails."""
import bisect
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import macro_stim as ms  # noqa: E402

NS = 1e-9
RBLS = [f"v(xm.xcol{j}.rbl)" for j in range(ms.COLS)]
TRIMS = [f"v(cal_trim{b})" for b in range(4)]
TAPS = [f"v(xm.xref.t{k})" for k in range(16)]
COLUMNS = (["v(vdd)", "v(clk)"] + [f"v(q{j})" for j in range(ms.COLS)]
           + ["v(xm.sae)", "v(xm.sae_rep)", "v(xm.vref)", "v(xm.rbl_rep)", "i(vddm)", "v(sa_rep)"]
           + RBLS + TRIMS + TAPS)


class MeasureError(Exception):
    pass


def load(path):
    """wrdata with wr_singlescale and wr_vecnames: a header of names, then time and one value each."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as f:
        lines = f.read().splitlines()
    if not lines:
        raise MeasureError("empty waveform file")
    head = lines[0].split()
    missing = [c for c in COLUMNS if c not in head]
    if missing:
        raise MeasureError(f"columns missing: {' '.join(missing)}")
    idx = {c: head.index(c) for c in COLUMNS}
    t = []
    cols = {c: [] for c in COLUMNS}
    for n, line in enumerate(lines[1:], 2):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != len(head):
            raise MeasureError(f"line {n}: {len(parts)} fields, header has {len(head)}")
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            raise MeasureError(f"line {n}: not a number")
        t.append(vals[0])
        for c in COLUMNS:
            cols[c].append(vals[idx[c]])
    if len(t) < 10 or any(b <= a for a, b in zip(t, t[1:])):
        raise MeasureError("time column too short or not increasing")
    return t, cols


def at(t, y, x):
    """Linear interpolation of y(t) at x (t increasing)."""
    if x <= t[0]:
        return y[0]
    if x >= t[-1]:
        return y[-1]
    hi = bisect.bisect_right(t, x)
    lo = hi - 1
    return y[lo] + (y[hi] - y[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def crossings(t, y, level, rising=True, start=0.0, stop=None):
    """Times where y crosses level (rising or falling) within [start, stop)."""
    out = []
    for i in range(max(1, bisect.bisect_left(t, start)), len(t)):
        if stop is not None and t[i - 1] >= stop:
            break
        a, b = y[i - 1], y[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            x = t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
            if x >= start and (stop is None or x < stop):
                out.append(x)
    return out


def word(t, cols, x, half):
    return sum(1 << j for j in range(ms.COLS) if at(t, cols[f"v(q{j})"], x) > half)


def measure(t, cols):
    vdd = sorted(cols["v(vdd)"])[len(t) // 2]
    if vdd < 1.0:
        raise MeasureError(f"supply reads {vdd} V")
    half = vdd / 2
    rises = crossings(t, cols["v(clk)"], half, True)
    falls = crossings(t, cols["v(clk)"], half, False)
    if len(rises) < ms.NCYCLES + 1:
        raise MeasureError(f"{len(rises)} CLK rises, need {ms.NCYCLES + 1}")
    rises = rises[:ms.NCYCLES + 1]

    errors = 0
    taccess = []
    energy = []
    last = None
    for c in ms.SCHEDULE:
        n = c["cycle"]
        r0, r1 = rises[n], rises[n + 1]
        ts = r1 - 0.1 * NS
        if c["op"] == "R":
            before = word(t, cols, r0, half)
            got = word(t, cols, ts, half)
            errors += bin(got ^ c["expect"]).count("1")
            last = got
            if c["tag"] in ("cb_r", "inv_r"):
                for j in range(ms.COLS):
                    if (before ^ got) >> j & 1:
                        x = crossings(t, cols[f"v(q{j})"], half, bool(got >> j & 1), r0, r1)
                        if x:
                            taccess.append(x[0] - r0)
                energy.append(cycle_energy(t, cols, r0, r1))
        elif last is not None:
            for j in range(ms.COLS):
                q = cols[f"v(q{j})"]
                held = last >> j & 1
                if crossings(t, q, half, not held, r0, r1) or (at(t, q, ts) > half) != bool(held):
                    errors += 1
    pattern_reads = sum(1 for c in ms.SCHEDULE if c["tag"] in ("cb_r", "inv_r"))
    if not taccess or len(energy) != pattern_reads:
        raise MeasureError("no Q edge measured in the pattern reads")

    # calibration: the 8 SAR senses between RSTN release and the first access
    t_first = rises[ms.FIRST_ACCESS]
    sense = crossings(t, cols["v(xm.sae_rep)"], half, True, 0.0, t_first)
    if len(sense) != 8:
        raise MeasureError(f"{len(sense)} SAE_REP edges during calibration, expected 8")
    rbl = cols["v(xm.rbl_rep)"]
    v1, v0 = at(t, rbl, sense[3]), at(t, rbl, sense[7])
    lsb = 0.0135 * vdd
    codes, decisions, settle = [], [], []
    for x in sense:
        nf = [f for f in falls if f > x]
        if not nf:
            raise MeasureError("no CLK fall after a SAR sense")
        code = trim_code(t, cols, x, half)
        codes.append(code)
        decisions.append(at(t, cols["v(sa_rep)"], nf[0] - 0.05 * NS) > half)
        tap = at(t, cols[TAPS[code]], x - 0.1 * NS)
        settle.append(abs(at(t, cols["v(xm.vref)"], x) - tap))
    c1 = sar(codes[:4], decisions[:4])
    c0 = sar(codes[4:], decisions[4:])
    trim = trim_code(t, cols, t_first, half)
    # first array read's SAE, and the far column's dV at SAE in reads of a 1 there
    reads = [c for c in ms.SCHEDULE if c["op"] == "R"]
    sae_first = crossings(t, cols["v(xm.sae)"], half, True, rises[reads[0]["cycle"]],
                          rises[reads[0]["cycle"] + 1])
    if not sae_first:
        raise MeasureError("no SAE in the first read")
    vref_read = at(t, cols["v(xm.vref)"], sae_first[0])
    dv_far = []
    for c in reads:
        if c["expect"] >> 15 & 1:
            s = crossings(t, cols["v(xm.sae)"], half, True, rises[c["cycle"]], rises[c["cycle"] + 1])
            if s:
                dv_far.append(vdd - at(t, cols["v(xm.xcol15.rbl)"], s[0]))
    if not dv_far:
        raise MeasureError("no SAE in a read of a 1 in column 15")
    margin1, margin0, level0, vref_pattern = [], [], [], []
    flip = {"ones_r": [], "flip_r": []}
    for c in reads:
        s = crossings(t, cols["v(xm.sae)"], half, True, rises[c["cycle"]], rises[c["cycle"] + 1])
        if not s:
            if c["tag"] in flip:
                raise MeasureError(f"no SAE in the read after a flip ({c['tag']})")
            continue
        vref = at(t, cols["v(xm.vref)"], s[0])
        if c["tag"] in ("cb_r", "inv_r"):
            vref_pattern.append(vref)
        for j in range(ms.COLS):
            v = at(t, cols[RBLS[j]], s[0])
            if c["expect"] >> j & 1:
                margin1.append(vref - v)
            else:
                margin0.append(v - vref)
                level0.append(v)
            if c["tag"] in flip:
                flip[c["tag"]].append(vref - v if c["expect"] >> j & 1 else v - vref)
    if not margin1 or not margin0:
        raise MeasureError("no SAE in the reads for the margins")
    if len(vref_pattern) < 2:
        raise MeasureError("fewer than two pattern reads with an SAE for the VREF spread")
    if len(flip["ones_r"]) != ms.COLS or len(flip["flip_r"]) != ms.COLS:
        raise MeasureError("the reads after a flip are missing from the schedule")
    level0.sort()
    n0 = len(level0)
    median0 = (level0[(n0 - 1) // 2] + level0[n0 // 2]) / 2
    dv_rep = vdd - v1
    return {
        "errors": errors,
        "t_access_ns": max(taccess) / NS,
        "ref_error_mv": abs(vref_read - (v0 + v1) / 2) * 1e3,
        "e_read_pj": sum(energy) / len(energy) * 1e12,
        "dv_rep_mv": dv_rep * 1e3,
        "dv_far_mv": min(dv_far) * 1e3,
        "dv_gap_pct": abs(min(dv_far) - dv_rep) / dv_rep * 100,
        "vref_settle_lsb": max(settle) / lsb,
        "c1": c1,
        "c0": c0,
        "trim": trim,
        "margin_1_mv": min(margin1) * 1e3,
        "margin_0_mv": min(margin0) * 1e3,
        "vref_read_v": vref_read,
        "v1_v": v1,
        "v0_v": v0,
        "rbl0_median_mv": (vdd - median0) * 1e3,
        "rbl0_worst_mv": (vdd - level0[0]) * 1e3,
        "v0_mv": (vdd - v0) * 1e3,
        "zero_gap_mv": abs(v0 - level0[0]) * 1e3,
        "margin_1_flip_mv": min(flip["ones_r"]) * 1e3,
        "margin_0_flip_mv": min(flip["flip_r"]) * 1e3,
        "vref_spread_lsb": (max(vref_pattern) - min(vref_pattern)) / lsb,
    }


def trim_code(t, cols, x, half):
    """TRIM as cal drives it at time x (cal_trim3 the MSB)."""
    return sum(1 << b for b in range(4) if at(t, cols[TRIMS[b]], x) > half)


def sar(codes, decisions):
    """Result of one 4-step SAR: the trial bit of step i is 8 >> i, cleared when SA_REP was 1.
    The trial codes must follow from the earlier decisions, or the replay fails."""
    kept = 0
    for i, (code, high) in enumerate(zip(codes, decisions)):
        mask = 8 >> i
        if code != kept | mask:
            raise MeasureError(f"SAR step {i}: code {code}, expected {kept | mask}")
        kept = code & ~mask if high else code
    return kept


def cycle_energy(t, cols, a, b):
    """Energy drawn from the macro supply source over [a, b): integral of v(vdd) * -i(vddm)."""
    v, i = cols["v(vdd)"], cols["i(vddm)"]
    e = 0.0
    for k in range(max(1, bisect.bisect_left(t, a)), min(len(t), bisect.bisect_right(t, b) + 1)):
        lo, hi = max(t[k - 1], a), min(t[k], b)
        if hi <= lo:
            continue
        pm = -(at(t, v, lo) * at(t, i, lo) + at(t, v, hi) * at(t, i, hi)) / 2
        e += pm * (hi - lo)
    return e


def main(argv):
    d = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not d:
        print("macro_post: no run folder (argument or SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        t, cols = load(os.path.join(d, "macro.dat"))
        fig = measure(t, cols)
    except MeasureError as e:
        print(f"macro_post: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
