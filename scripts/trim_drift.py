#!/usr/bin/env python3
# The ladder is ratiometric (VREF = VDD - (15.5 - k) LSB, LSB = 0.0135 VDD), so the code trimmed at
# point A and used at point B moves B's VREF by (k_A - k_B) LSB_B, one margin up and the other down.
import re
import sys

LSB_RATIO = 0.0135
FIGURES = ("trim", "margin_1_mv", "margin_0_mv", "dv_far_mv", "errors")
LINE = re.compile(r"^(\w+) = (\S+)$")


def figures(folder):
    found = {}
    with open(f"{folder}/post.log") as log:
        for line in log:
            match = LINE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SystemExit(f"trim_drift: {folder}/post.log lacks {', '.join(missing)}")
    return found


def crossed(trim_at, vdd_a, read_at, vdd_b):
    a, b = figures(trim_at), figures(read_at)
    step = (a["trim"] - b["trim"]) * LSB_RATIO * vdd_b * 1e3
    return {
        "trim_code": a["trim"],
        "own_code": b["trim"],
        "own_errors": b["errors"],
        "drift_dv_ratio": b["dv_far_mv"] / 1e3 / vdd_b - a["dv_far_mv"] / 1e3 / vdd_a,
        "margin_1_mv": b["margin_1_mv"] + step,
        "margin_0_mv": b["margin_0_mv"] - step,
    }


def main(argv):
    if len(argv) != 5:
        raise SystemExit("usage: trim_drift.py RUN_A VDD_A RUN_B VDD_B (macro run folders)")
    run_a, vdd_a, run_b, vdd_b = argv[1], float(argv[2]), argv[3], float(argv[4])
    for trim_at, va, read_at, vb in ((run_a, vdd_a, run_b, vdd_b), (run_b, vdd_b, run_a, vdd_a)):
        print(f"trimmed at {trim_at}, read at {read_at}")
        for name, value in crossed(trim_at, va, read_at, vb).items():
            print(f"  {name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
