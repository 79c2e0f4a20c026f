#!/usr/bin/env python3
"""Read static noise margin of one bitcell sample from its butterfly curves."""

import os
import sys

import numpy as np

FORCED_Q = "snm_q.dat"
FORCED_QB = "snm_qb.dat"
Q_NAME = "v(xcell.q)"
QB_NAME = "v(xcell.qb)"

# Differences below this are taken as a touch of the two curves, not a lobe.
TOUCH_V = 1e-4


class CurveError(Exception):
    pass


def progress(text):
    print("snm: " + text, file=sys.stderr, flush=True)


def read_curve(path):
    """Return (q, qb) arrays from an ngspice wrdata file with vector names."""
    if not os.path.isfile(path):
        raise CurveError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise CurveError(f"{path} holds no curve")

    header = [name.lower() for name in lines[0]]
    if Q_NAME not in header or QB_NAME not in header:
        raise CurveError(f"{path} has no {Q_NAME} and {QB_NAME} columns")
    q_column = header.index(Q_NAME)
    qb_column = header.index(QB_NAME)

    try:
        table = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise CurveError(f"{path} is garbled: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise CurveError(f"{path} is garbled: rows and header differ in length")
    if not np.all(np.isfinite(table)):
        raise CurveError(f"{path} holds values that are not finite")

    progress(f"read {len(table)} points from {path}")
    return table[:, q_column], table[:, qb_column]


def diagonal_position(q, qb, path):
    """Return the curve's offset qb - q and its q, sorted by offset.

    A falling transfer curve meets every line of slope +1 once, so the
    offset along the curve must be strictly monotone.
    """
    offset = qb - q
    steps = np.diff(offset)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise CurveError(f"{path} is not a falling transfer curve")
    order = np.argsort(offset)
    return offset[order], q[order]


def sign_runs(gap):
    """Split the gap into runs of one sign, ignoring touches."""
    runs = []
    for index, value in enumerate(gap):
        if abs(value) < TOUCH_V:
            continue
        sign = 1 if value > 0 else -1
        if runs and runs[-1][0] == sign:
            runs[-1][1].append(index)
        else:
            runs.append((sign, [index]))
    return runs


def lobes(forced_q, forced_qb):
    """Return the sides of the largest squares in the two lobes (volts).

    The square in a lobe has its lower-left corner on one curve and its
    upper-right corner on the other, so its side is the largest horizontal
    gap between the curves measured along lines of slope +1.
    """
    offset_a, q_a = diagonal_position(*forced_q, FORCED_Q)
    offset_b, q_b = diagonal_position(*forced_qb, FORCED_QB)

    low = max(offset_a[0], offset_b[0])
    high = min(offset_a[-1], offset_b[-1])
    if not high > low:
        raise CurveError("the two curves share no diagonal range")

    # Sample at every vertex of either curve so piecewise-linear curves are exact
    grid = np.concatenate((offset_a, offset_b, np.linspace(low, high, 4001)))
    grid = np.unique(grid[(grid >= low) & (grid <= high)])
    gap = np.interp(grid, offset_a, q_a) - np.interp(grid, offset_b, q_b)

    # Drop the tails beyond the stable points. Near the low-q corner the
    # q-forced curve lies left of the other (negative gap), and near the
    # high-q corner right of it (positive gap), so a leading positive run
    # and a trailing negative run are tails, never lobes.
    runs = sign_runs(gap)
    if runs and runs[0][0] > 0:
        runs = runs[1:]
    if runs and runs[-1][0] < 0:
        runs = runs[:-1]
    if [sign for sign, _ in runs] != [-1, 1]:
        raise CurveError("the curves enclose no two lobes: no bistable read state")

    high_q = float(np.max(-gap[runs[0][1]]))
    low_q = float(np.max(gap[runs[1][1]]))
    return low_q, high_q


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        forced_q = read_curve(os.path.join(folder, FORCED_Q))
        forced_qb = read_curve(os.path.join(folder, FORCED_QB))
        low_q, high_q = lobes(forced_q, forced_qb)
    except CurveError as error:
        print(f"snm: error: {error}", file=sys.stderr)
        return 1

    progress(f"lobe of stored 0 {low_q * 1e3:.2f} mV, of stored 1 {high_q * 1e3:.2f} mV")
    print(f"snm_mv = {min(low_q, high_q) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
