#!/usr/bin/env python3
"""The macro bench's cycle schedule, and the PWL stimulus benches/macro_stim.inc typed out from it.

One source of truth for benches/macro.sp and for its measurement, benches/macro_post.py, which
imports SCHEDULE and the timing below."""
import os
import sys

PERIOD = 10.0      # ns, 100 MHz
RISE0 = 5.0        # ns, first CLK rise; CLK falls at RISE0 + PERIOD/2 + n*PERIOD
EDGE = 0.1         # ns, 10-90-ish ramp of the ideal sources before the bench's transistor drivers
# An access cycle's A, WE, RE and D hold their value only from SETUP before its rising edge to HOLD
# after it; outside that window every bit shows the complement of the next window's value, so each
# bit moves at exactly the setup and the hold edge (design review R1 and R9). EN and RSTN are modes.
SETUP = 0.7        # ns before CLK rise
HOLD = 0.3         # ns after CLK rise
RSTN_RISE = 22.0   # ns: RSTN released while CLK is high, cal starts counting EN-high cycles
FIRST_ACCESS = 14  # cycle: after RSTN release, 2 cycles of EN, 4 + 4 SAR steps, load, 2 spare
ROWS, COLS = 16, 16


def cb(r):
    """Checkerboard word of row r: bit j = (r + j) mod 2."""
    return sum(1 << j for j in range(COLS) if (r + j) % 2 == 1)


def schedule():
    """List of cycles from FIRST_ACCESS on: dict(op, addr, data, expect, en_low, tag).
    op: 'W' write, 'R' read, 'WR' (WE = RE = 1: the write wins and Q holds), 'N' idle.
    en_low: EN is low during this cycle (falling just after the previous write's rising edge)."""
    s = []
    for r in range(ROWS):
        s.append(dict(op="W", addr=r, data=cb(r), tag="cb_w"))
    for r in range(ROWS):
        s.append(dict(op="R", addr=r, expect=cb(r), tag="cb_r"))
    for r in range(ROWS):
        s.append(dict(op="W", addr=r, data=cb(r) ^ 0xFFFF, tag="inv_w"))
    for r in range(ROWS):
        s.append(dict(op="R", addr=r, expect=cb(r) ^ 0xFFFF, tag="inv_r"))
    # reads right after a flip: row 5 written to all 1s and read, the worst data for the 1 side and the
    # window, then written to all 0s and read in the next cycle (design review R20, R37)
    s.append(dict(op="W", addr=5, data=0xFFFF, tag="flip_w1"))
    s.append(dict(op="R", addr=5, expect=0xFFFF, tag="ones_r"))
    s.append(dict(op="W", addr=5, data=0x0000, tag="flip_w0"))
    s.append(dict(op="R", addr=5, expect=0x0000, tag="flip_r"))
    # Q held through a cycle with WE = RE = 1 (write wins) and an idle cycle (review R4, second review 4)
    s.append(dict(op="WR", addr=3, data=0x1234, tag="we_re"))
    s.append(dict(op="N", tag="idle"))
    s.append(dict(op="R", addr=3, expect=0x1234, tag="we_re_r"))
    # EN falls at the hold edge of a write: the captured write completes (second review, case 1)
    s.append(dict(op="W", addr=9, data=0xC3A5, en_fall_after=True, tag="en_w"))
    s.append(dict(op="N", en_low=True, tag="standby"))
    s.append(dict(op="N", en_low=True, tag="standby"))
    s.append(dict(op="N", tag="wake"))   # EN rises at this cycle's setup edge
    s.append(dict(op="N", tag="wake"))
    s.append(dict(op="N", tag="wake"))
    s.append(dict(op="R", addr=9, expect=0xC3A5, tag="en_r"))
    for i, c in enumerate(s):
        c["cycle"] = FIRST_ACCESS + i
        c.setdefault("addr", 0)
        c.setdefault("data", 0)
        c.setdefault("en_low", False)
        c.setdefault("en_fall_after", False)
    return s


SCHEDULE = schedule()
NCYCLES = SCHEDULE[-1]["cycle"] + 1
T_STOP = RISE0 + NCYCLES * PERIOD + 0.5   # the last cycle ends at the next rising edge, which the
                                           # run must include as the bench's driver sees it


def rise(n):
    return RISE0 + n * PERIOD


def pins(c):
    """Pin levels (0/1) of one access window."""
    we = c["op"] in ("W", "WR")
    re = c["op"] in ("R", "WR")
    lv = {"WE": int(we), "RE": int(re)}
    for k in range(4):
        lv[f"A{k}"] = (c["addr"] >> k) & 1
    for j in range(COLS):
        lv[f"D{j}"] = (c["data"] >> j) & 1
    return lv


def pwl_points():
    """Breakpoints (t_ns, level 0/1) of every ideal input source."""
    names = ["WE", "RE"] + [f"A{k}" for k in range(4)] + [f"D{j}" for j in range(COLS)]
    pts = {n: [] for n in names}
    windows = [(c, pins(c)) for c in SCHEDULE]
    for n in names:
        first = windows[0][1][n]
        level = 0  # idle and cal cycles: WE = RE = 0, A = D = 0
        seq = [(0.0, level)]

        def go(t, v):
            nonlocal level
            if v != level:
                seq.append((t, level))
                seq.append((t + EDGE, v))
                level = v
        # before the first access window: complement of its value from the previous hold edge
        go(rise(FIRST_ACCESS - 1) + HOLD, 1 - first)
        for i, (c, lv) in enumerate(windows):
            r = rise(c["cycle"])
            go(r - SETUP - EDGE, lv[n])
            nxt = windows[i + 1][1][n] if i + 1 < len(windows) else lv[n]
            go(r + HOLD, 1 - nxt)
        pts[n] = seq
    # EN: high from the start; low from the hold edge of the marked write to the setup edge of the
    # first cycle after the en_low cycles
    en = [(0.0, 1)]
    for i, c in enumerate(SCHEDULE):
        if c["en_fall_after"]:
            t = rise(c["cycle"]) + HOLD
            en += [(t, 1), (t + EDGE, 0)]
        if c["en_low"] and not (i + 1 < len(SCHEDULE) and SCHEDULE[i + 1]["en_low"]):
            t = rise(c["cycle"] + 1) - SETUP - EDGE
            en += [(t, 0), (t + EDGE, 1)]
    pts["EN"] = en
    # CLK: low until RISE0, then 50% duty
    clk = [(0.0, 0)]
    for n in range(NCYCLES + 1):
        r = rise(n)
        clk += [(r - EDGE / 2, 0), (r + EDGE / 2, 1),
                (r + PERIOD / 2 - EDGE / 2, 1), (r + PERIOD / 2 + EDGE / 2, 0)]
    pts["CLK"] = clk
    pts["RSTN"] = [(0.0, 0), (RSTN_RISE, 0), (RSTN_RISE + EDGE, 1)]
    return pts


def include_text():
    out = ["* macro_stim: ideal input levels of the macro bench, generated by scripts/macro_stim.py (make gen)\n",
           f"* {NCYCLES} cycles of {PERIOD} ns, accesses from cycle {FIRST_ACCESS}, stop at {T_STOP} ns\n"]
    for n, seq in pwl_points().items():
        body = " ".join(f"{t:.4f}n {{{v}*vdd}}" if v else f"{t:.4f}n 0" for t, v in seq)
        out.append(f"Vs_{n} s_{n} 0 pwl({body})\n")
    out.append(f".param tstop={T_STOP}n\n")
    return "".join(out)


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(root, "benches", "macro_stim.inc"), "w") as f:
        f.write(include_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
