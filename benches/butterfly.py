#!/usr/bin/env python3
"""butterfly -- static noise margin from the two halves of a latch's butterfly.

Post script of benches/snm.sp. Reads, from the run folder ($SIGNOFF_DIR or the first argument),
the DC sweeps that the deck wrote with wrdata (set wr_singlescale, wr_vecnames):
    <case>_fq.dat   Q forced 0..vdd, QB recorded   columns: sweep, v(q), v(qb)
    <case>_fqb.dat  QB forced 0..vdd, Q recorded   columns: sweep, v(q), v(qb)
for case = hold and read, and prints
    hold_mv = <SNM in mV>
    read_mv = <SNM in mV>
SNM is the side of the largest square that fits in the smaller lobe of the butterfly.

Method (Seevinck's 45-degree construction): both curves fall monotonically in the (Q, QB) plane.
Along a line QB = Q + c, each curve is met once (c = QB - Q is strictly monotonic along a falling
curve), at Q = xa(c) and Q = xb(c). A square with axis-parallel sides whose lower-left and
upper-right corners lie on the two curves has its other corners inside the lobe, so the largest
square of a lobe has side max(xb(c) - xa(c)) over the c where that difference keeps the lobe's sign.
Between samples the curves are taken as straight segments, so xa and xb are piecewise linear in c
and the maximum sits at one of the two curves' sample points in c: the search is exact for the
sampled curves. The lobes are d > 0 and d < 0 with d = xb - xa; a lobe that does not exist (a
monostable cell) gives 0.

Any missing file, garbled line, short or empty curve, non-finite value, or a sweep that does not
span its range raises ButterflyError and the script exits non-zero: a check that can't run fails.
"""
import bisect
import math
import os
import sys

MIN_POINTS = 20


class ButterflyError(Exception):
    """Input that can't give a noise margin."""


def read_curve(path):
    """Read a wrdata file; return a list of (q, qb) points in file order."""
    if not os.path.isfile(path):
        raise ButterflyError(f"missing curve file {path}")
    points = []
    with open(path, encoding="ascii", errors="strict") as fh:
        for lineno, line in enumerate(fh, 1):
            fields = line.split()
            if not fields:
                continue
            if lineno == 1 and not _is_number(fields[0]):
                continue  # the wr_vecnames header
            if len(fields) != 3:
                raise ButterflyError(f"{path}:{lineno}: expected 3 columns, got {len(fields)}")
            try:
                _, q, qb = (float(f) for f in fields)
            except ValueError as exc:
                raise ButterflyError(f"{path}:{lineno}: garbled line: {line.strip()!r}") from exc
            if not (math.isfinite(q) and math.isfinite(qb)):
                raise ButterflyError(f"{path}:{lineno}: non-finite value")
            points.append((q, qb))
    if len(points) < MIN_POINTS:
        raise ButterflyError(f"{path}: {len(points)} points, at least {MIN_POINTS} needed")
    return points


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _check_span(points, forced, name):
    """The forced node must rise from near 0 to the top that the recorded node reaches (vdd)."""
    vals = [p[forced] for p in points]
    top = max(max(vals), max(p[1 - forced] for p in points))
    if top <= 0:
        raise ButterflyError(f"{name}: no node rises above 0")
    if vals[0] > 0.02 * top or vals[-1] < 0.98 * top:
        raise ButterflyError(f"{name}: forced node does not sweep 0..top")
    if any(b < a for a, b in zip(vals, vals[1:])):
        raise ButterflyError(f"{name}: forced node is not a rising sweep")


def _x_of_c(points):
    """Return sorted c = qb - q and the matching q, for interpolation; c must be one-to-one."""
    pairs = sorted((qb - q, q) for q, qb in points)
    cs = [p[0] for p in pairs]
    xs = [p[1] for p in pairs]
    for a, b in zip(cs, cs[1:]):
        if b <= a:
            raise ButterflyError("curve is not strictly falling (c = QB - Q repeats)")
    return cs, xs


def _interp(c, cs, xs):
    i = bisect.bisect_left(cs, c)
    if i < len(cs) and cs[i] == c:
        return xs[i]
    if i == 0 or i == len(cs):
        raise ValueError("outside the curve")
    c0, c1 = cs[i - 1], cs[i]
    return xs[i - 1] + (xs[i] - xs[i - 1]) * (c - c0) / (c1 - c0)


def lobes(curve_a, curve_b):
    """Largest inscribed square of each lobe of the butterfly made by two falling curves.

    curve_a, curve_b: lists of (q, qb) points. Returns (lobe_pos, lobe_neg): the side of the
    largest square in the lobe where curve_b lies right of curve_a along the 45-degree lines, and
    in the other lobe, in the curves' unit. Order of the curves only swaps the two values.
    """
    ca, xa = _x_of_c(curve_a)
    cb, xb = _x_of_c(curve_b)
    lo = max(ca[0], cb[0])
    hi = min(ca[-1], cb[-1])
    if hi <= lo:
        raise ButterflyError("the two curves share no 45-degree line")
    grid = sorted({c for c in ca + cb if lo <= c <= hi})
    pos = neg = 0.0
    for c in grid:
        d = _interp(c, cb, xb) - _interp(c, ca, xa)
        pos = max(pos, d)
        neg = max(neg, -d)
    return pos, neg


def snm(curve_a, curve_b):
    """Static noise margin: the smaller lobe's square."""
    return min(lobes(curve_a, curve_b))


def case_snm(folder, case):
    fq_path = os.path.join(folder, f"{case}_fq.dat")
    fqb_path = os.path.join(folder, f"{case}_fqb.dat")
    fq = read_curve(fq_path)
    fqb = read_curve(fqb_path)
    _check_span(fq, 0, fq_path)
    _check_span(fqb, 1, fqb_path)
    return lobes(fq, fqb)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("butterfly: no run folder (argument or $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        results = {case: case_snm(folder, case) for case in ("hold", "read")}
    except ButterflyError as exc:
        print(f"butterfly: {exc}", file=sys.stderr)
        return 1
    for case, (pos, neg) in results.items():
        print(f"* {case} lobes: {pos * 1000:.1f} mV and {neg * 1000:.1f} mV")
    for case, (pos, neg) in results.items():
        print(f"{case}_mv = {min(pos, neg) * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
