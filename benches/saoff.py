"""Post script of benches/saoff.sp: the worst sense-amplifier input offset of the sense row.

Reads saoff.dat from the run folder ($SIGNOFF_DIR), one row an SA:
    index lo_mv hi_mv ok_lo ok_hi
where [lo_mv, hi_mv] is the final bisection bracket of INP - INN at which Q flips, ok_lo = 1 if
the SA gave Q = 1 at the bottom of the search range and ok_hi = 1 if it gave Q = 0 at the top.
Prints, as signoff reads them:
    offset_mv = worst |(lo + hi)/2| of the 16 SAs, mV
    offset_mean_mv, offset_sigma_mv = |mean| (systematic part) and spread of the row, mV
Fails (exit 1) on a missing or garbled file, a count other than 16, an SA that the range did not
bracket (its offset is outside the search range, so no number is known) or a bracket wider than
the resolution the bench promises.
"""
import math
import os
import sys

N_SA = 16
MAX_BRACKET_MV = 0.5  # the bench's 11 steps over 160 mV give 0.08 mV; anything wider is a broken search


class SaoffError(Exception):
    """saoff.dat cannot give an offset."""


def parse(text):
    """Return the 16 offsets in mV, index order, from the text of saoff.dat."""
    rows = {}
    for n, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        f = line.split()
        if len(f) != 5:
            raise SaoffError(f"line {n}: expected 5 fields, got {len(f)}: {line!r}")
        try:
            idx = int(float(f[0]))
            lo, hi, ok_lo, ok_hi = (float(x) for x in f[1:])
        except ValueError:
            raise SaoffError(f"line {n}: not numbers: {line!r}")
        if not all(math.isfinite(x) for x in (lo, hi, ok_lo, ok_hi)):
            raise SaoffError(f"line {n}: not finite: {line!r}")
        if idx in rows:
            raise SaoffError(f"line {n}: SA {idx} listed twice")
        if ok_lo != 1 or ok_hi != 1:
            raise SaoffError(f"SA {idx}: offset outside the search range (ok_lo={ok_lo:g}, ok_hi={ok_hi:g})")
        if not (0 <= hi - lo <= MAX_BRACKET_MV):
            raise SaoffError(f"SA {idx}: bracket [{lo}, {hi}] mV is not a converged search")
        rows[idx] = (lo + hi) / 2
    if sorted(rows) != list(range(N_SA)):
        raise SaoffError(f"expected SAs 0..{N_SA - 1}, got {sorted(rows)}")
    return [rows[i] for i in range(N_SA)]


def summary(offsets):
    """Worst |offset|, mean and sample standard deviation, mV."""
    worst = max(abs(x) for x in offsets)
    mean = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in offsets) / (len(offsets) - 1))
    return worst, mean, sigma


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("saoff.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = os.path.join(run_dir, "saoff.dat")
    try:
        with open(path) as fh:
            offsets = parse(fh.read())
    except (OSError, SaoffError) as e:
        print(f"saoff.py: {path}: {e}", file=sys.stderr)
        return 1
    worst, mean, sigma = summary(offsets)
    for i, x in enumerate(offsets):
        print(f"# sa{i} offset {x:.3f} mV")
    print(f"offset_mv = {worst:.4f}")
    print(f"# mean offset (signed, + means Q = 1 above INP = INN) {mean:.3f} mV")
    print(f"offset_mean_mv = {abs(mean):.4f}")
    print(f"offset_sigma_mv = {sigma:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
