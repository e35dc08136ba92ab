#!/usr/bin/env python3
"""Measurement of the replica-path trip bench (benches/reptrip.sp): from reptrip.dat in the run
folder, for each TRIM code that the bench holds, the replica RBL level at which the clocked replica
decision flips, against the static VREF of that code, both taken 0.1 ns before SAE_REP, once as the
level falls and once as it rises again.

    trip_error_lsb        the worst |trip level - VREF| over codes and directions, in LSB = 0.0135 VDD
    trip_down_lsb_cK, trip_up_lsb_cK   the signed trips at code K (positive: above VREF)

The trip level is the midpoint of the two steps on either side of the flip. A sweep with no flip,
with more than one, or with a flip at its first or last step is an error (exit 1)."""
import bisect
import os
import sys

NS = 1e-9
COLUMNS = ["v(vdd)", "v(clk)", "v(sae_rep)", "v(sa_rep)", "v(rbl)", "v(vref)",
           "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]


class MeasureError(Exception):
    pass


def load(path):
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
            cols[c].append(vals[head.index(c)])
    if len(t) < 10 or any(b <= a for a, b in zip(t, t[1:])):
        raise MeasureError("time column too short or not increasing")
    return t, cols


def at(t, y, x):
    if x <= t[0]:
        return y[0]
    if x >= t[-1]:
        return y[-1]
    hi = bisect.bisect_right(t, x)
    lo = hi - 1
    return y[lo] + (y[hi] - y[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def rising(t, y, level):
    out = []
    for i in range(1, len(t)):
        if y[i - 1] < level <= y[i]:
            out.append(t[i - 1] + (level - y[i - 1]) * (t[i] - t[i - 1]) / (y[i] - y[i - 1]))
    return out


def trip(steps):
    """steps: (level - vref, decision) in sweep order, the level falling. Returns the trip offset."""
    flips = [i for i in range(1, len(steps)) if steps[i][1] != steps[i - 1][1]]
    if len(flips) != 1:
        raise MeasureError(f"{len(flips)} flips in a sweep, expected 1")
    i = flips[0]
    if steps[i - 1][1] or not steps[i][1]:
        raise MeasureError("the decision flips the wrong way (1 above VREF, 0 below)")
    if i < 2 or i > len(steps) - 2:
        raise MeasureError("flip at the end of the sweep: the trip may lie outside it")
    return (steps[i - 1][0] + steps[i][0]) / 2


def measure(t, cols):
    vdd = sorted(cols["v(vdd)"])[len(t) // 2]
    if vdd < 1.0:
        raise MeasureError(f"supply reads {vdd} V")
    half = vdd / 2
    lsb = 0.0135 * vdd
    senses = rising(t, cols["v(sae_rep)"], half)
    clk_rises = rising(t, cols["v(clk)"], half)
    sweeps = {}
    for x in senses:
        after = [r for r in clk_rises if r > x]
        if not after:
            continue
        before = x - 0.1 * NS
        code = sum(1 << b for b in range(4) if at(t, cols[f"v(trim{b})"], before) > half)
        level = at(t, cols["v(rbl)"], before) - at(t, cols["v(vref)"], before)
        decision = at(t, cols["v(sa_rep)"], after[0] - 0.2 * NS) > half
        sweeps.setdefault(code, []).append((level, decision))
    if len(sweeps) < 2:
        raise MeasureError(f"{len(sweeps)} codes swept, expected 2")
    fig = {}
    for code, steps in sorted(sweeps.items()):
        steps = steps[2:]
        low = min(range(len(steps)), key=lambda i: steps[i][0])
        fig[f"trip_down_lsb_c{code}"] = trip(steps[:low + 1]) / lsb
        fig[f"trip_up_lsb_c{code}"] = trip(steps[low:][::-1]) / lsb
    fig["trip_error_lsb"] = max(abs(v) for v in fig.values())
    return fig


def main(argv):
    d = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not d:
        print("reptrip: no run folder (argument or SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        fig = measure(*load(os.path.join(d, "reptrip.dat")))
    except MeasureError as e:
        print(f"reptrip: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
