#!/usr/bin/env python3
"""Types out the butterfly test cases beside it (run once; its output is committed with it).

Each case folder holds hold_fq.dat, hold_fqb.dat, read_fq.dat, read_fqb.dat in the layout that
benches/snm.sp writes (header, then sweep, v(q), v(qb)), from ideal inverter curves whose largest
inscribed squares are known exactly. V = 1.62 V, 100 steps (16.2 mV), so every threshold below is a
sample point and the answer is exact for the sampled curves.
  step_sym      both inverters ideal steps at V/2:            lobes V/2, V/2      -> SNM 810 mV
  pwl_sym       both piecewise linear, VIL 0.4 V, VIH 0.6 V, gain 5: lobes 0.4 V  -> SNM 648 mV
  step_asym_ab  A steps at 0.5 V, B at 0.6 V: lobes min(0.5,0.4) V, min(0.5,0.6) V -> 648 mV, hold
                read has A at 0.6 V, B at 0.5 V: lobes 0.5 V and 0.4 V, the other lobe -> 648 mV
  step_asym_ba  as step_asym_ab with the two curves' thresholds swapped (worst lobe on the other side)
  garbled, empty, missing, nan, short: step_sym with one file spoilt (must fail)
"""
import os

V = 1.62
N = 100
HERE = os.path.dirname(os.path.abspath(__file__))


def step(t):
    return lambda x: V if x < t * V - 1e-12 else 0.0


def step_points(t, n=N):
    """Falling step at t*V, with both ends of the vertical edge as samples."""
    pts = []
    for i in range(n + 1):
        x = V * i / n
        if abs(x - t * V) < 1e-9:
            pts.append((x, V))
            pts.append((x, 0.0))
        else:
            pts.append((x, V if x < t * V else 0.0))
    return pts


def pwl_points(vil, vih, n=N):
    pts = []
    for i in range(n + 1):
        x = V * i / n
        if x <= vil * V:
            y = V
        elif x >= vih * V:
            y = 0.0
        else:
            y = V * (vih * V - x) / ((vih - vil) * V)
        pts.append((x, y))
    return pts


def write(folder, name, pts, forced):
    """forced = 'q': points are (q, qb); 'qb': points are (qb, q) as swept, stored as q, qb."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name), "w") as fh:
        fh.write(" v-sweep           v(xcell.q)        v(xcell.qb)\n")
        for s, other in pts:
            q, qb = (s, other) if forced == "q" else (other, s)
            fh.write(f" {s:.7e} {q:.7e} {qb:.7e}\n")


def case(name, hold, read):
    folder = os.path.join(HERE, name)
    for tag, (a, b) in (("hold", hold), ("read", read)):
        write(folder, f"{tag}_fq.dat", a, "q")
        write(folder, f"{tag}_fqb.dat", b, "qb")
    return folder


def main():
    sym = (step_points(0.5), step_points(0.5))
    case("step_sym", sym, sym)
    pwl = (pwl_points(0.4, 0.6), pwl_points(0.4, 0.6))
    case("pwl_sym", pwl, pwl)
    case("step_asym_ab", (step_points(0.5), step_points(0.6)), (step_points(0.6), step_points(0.5)))
    case("step_asym_ba", (step_points(0.6), step_points(0.5)), (step_points(0.5), step_points(0.6)))
    f = case("garbled", sym, sym)
    with open(os.path.join(f, "hold_fq.dat"), "r+") as fh:
        lines = fh.readlines()
        lines[50] = " 6.0750e-01 6.07?0e-01 1.6200e+00\n"
        fh.seek(0)
        fh.writelines(lines)
        fh.truncate()
    f = case("empty", sym, sym)
    open(os.path.join(f, "read_fqb.dat"), "w").close()
    f = case("missing", sym, sym)
    os.remove(os.path.join(f, "read_fq.dat"))
    f = case("nan", sym, sym)
    with open(os.path.join(f, "hold_fqb.dat"), "r+") as fh:
        lines = fh.readlines()
        lines[20] = lines[20].split()[0] + "  nan  " + lines[20].split()[2] + "\n"
        fh.seek(0)
        fh.writelines(lines)
        fh.truncate()
    f = case("short", sym, sym)
    with open(os.path.join(f, "read_fq.dat"), "r+") as fh:
        lines = fh.readlines()[:6]
        fh.seek(0)
        fh.writelines(lines)
        fh.truncate()


if __name__ == "__main__":
    main()
