#!/usr/bin/env python3
"""Read SNM of each cell flavour from the butterfly curves that benches/snm.sp writes."""

import math
import os
import sys

import numpy as np

FLAVOURS = ("svt", "lvtpg", "lvt")


class CurveError(Exception):
    pass


def read_curves(path, node):
    """Return the sweep and one column a flavour from a wrdata table with vector names."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: no such file; did the deck run?")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if not lines:
        raise CurveError(f"{path}: empty")

    header = lines[0]
    wanted = [f"v(x{flavour}.{node})" for flavour in FLAVOURS]
    missing = [name for name in wanted if name not in header]
    if header[0] != "v-sweep" or missing:
        raise CurveError(f"{path}: header {header} lacks v-sweep or {missing}")

    try:
        table = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise CurveError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < 20:
        raise CurveError(f"{path}: expected at least 20 rows of {len(header)} numbers")
    if not np.all(np.isfinite(table)):
        raise CurveError(f"{path}: non-finite value")

    sweep = table[:, 0]
    if np.any(np.diff(sweep) <= 0):
        raise CurveError(f"{path}: sweep is not rising")
    return sweep, {flavour: table[:, header.index(f"v(x{flavour}.{node})")] for flavour in FLAVOURS}


def static_noise_margin(q_swept, qb_of_q, qb_swept, q_of_qb):
    """Side of the largest square in the smaller butterfly lobe, in volts.

    The first curve is qb against a forced q, the second q against a forced qb. Both are mapped
    onto lines of slope +1 (w = (qb - q)/sqrt 2); the distance between the curves along each such
    line is a square's diagonal, positive in the upper lobe (high w) and negative in the lower one.
    """
    root = math.sqrt(2.0)

    # forward curve, points (q, qb)
    w_forward = (qb_of_q - q_swept) / root
    s_forward = (qb_of_q + q_swept) / root

    # reverse curve, points (q, qb) with qb swept
    w_reverse = (qb_swept - q_of_qb) / root
    s_reverse = (qb_swept + q_of_qb) / root

    # w falls along the forward curve and rises along the reverse one
    if np.any(np.diff(w_forward) >= 0) or np.any(np.diff(w_reverse) <= 0):
        raise CurveError("a half-cell curve rises with its own input; not an inverter")
    w_forward, s_forward = w_forward[::-1], s_forward[::-1]

    low = max(w_forward[0], w_reverse[0])
    high = min(w_forward[-1], w_reverse[-1])
    if high <= low:
        raise CurveError("the two curves share no diagonal range")
    grid = np.linspace(low, high, 4001)
    gap = np.interp(grid, w_forward, s_forward) - np.interp(grid, w_reverse, s_reverse)

    # The larger lobe always exists, and the other one lies on the far side of its widest point.
    # A lost lobe gives minus the largest square between its crossed curves, so the margin passes
    # through zero as the lobe closes.
    upper, lower = gap.max(), (-gap).max()
    if lower >= upper:
        upper = gap[np.argmax(-gap):].max()
    else:
        lower = (-gap)[:np.argmax(gap) + 1].max()
    return min(upper, lower) / root


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("snm.py: SIGNOFF_DIR is not set")
    try:
        q_swept, forward = read_curves(os.path.join(folder, "snm_forward.txt"), "qb")
        qb_swept, reverse = read_curves(os.path.join(folder, "snm_reverse.txt"), "q")
        margins = {
            flavour: static_noise_margin(q_swept, forward[flavour], qb_swept, reverse[flavour])
            for flavour in FLAVOURS
        }
    except CurveError as error:
        sys.exit(f"snm.py: {error}")
    for flavour in FLAVOURS:
        print(f"snm_{flavour}_mv = {1000 * margins[flavour]:.2f}")


if __name__ == "__main__":
    main()
