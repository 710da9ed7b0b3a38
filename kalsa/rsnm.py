# ==============================================================================
# rsnm.py  Read and hold static noise margins from a cell butterfly
# ==============================================================================
"""Largest inscribed square of the butterfly of one cell, after the rsnm and hsnm benches."""

import os
import sys

import numpy as np

from kalsa import wrdata

# wrdata files of the benches, each with v-sweep, v(xcell.q) and v(xcell.qb)
FORCED_Q_FILE = "rsnm_forced_q.dat"
FORCED_QB_FILE = "rsnm_forced_qb.dat"
HOLD_FORCED_Q_FILE = "hsnm_forced_q.dat"
HOLD_FORCED_QB_FILE = "hsnm_forced_qb.dat"
Q_COLUMN = "v(xcell.q)"
QB_COLUMN = "v(xcell.qb)"
MIN_POINTS = 50

# A sweep must start within this share of the rail from 0 and reach the rail
# within it, or the file is taken as truncated.
SPAN_TOLERANCE = 0.02

# In hold the curves meet at a stable point at the very end of the sweeps, and
# can end a few hundred nanovolts apart without crossing. An end of the common
# range where they lie within this many volts bounds a lobe like a crossing.
MEET_TOLERANCE = 1e-3


class ButterflyError(ValueError):
    """Raised for a missing, truncated or garbled sweep."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_sweep(path, forced):
    """Return (q, qb) arrays of one sweep in which the node `forced` was driven."""
    header, table = wrdata.read_table(path, ButterflyError)
    if Q_COLUMN not in header or QB_COLUMN not in header:
        raise ButterflyError(f"{path}: header {header} lacks {Q_COLUMN} or {QB_COLUMN}")
    bad_rows = np.flatnonzero(~np.all(np.isfinite(table), axis=1))
    if len(bad_rows):
        raise ButterflyError(f"{path}:{bad_rows[0] + 2}: non-finite value")
    if len(table) < MIN_POINTS:
        raise ButterflyError(f"{path}: {len(table)} points, expected at least {MIN_POINTS}")

    q = table[:, header.index(Q_COLUMN)]
    qb = table[:, header.index(QB_COLUMN)]
    driven, answer = (q, qb) if forced == "q" else (qb, q)

    # With the forced node at 0 the answering node sits at the rail.
    rail = answer[0]
    if rail <= 0:
        raise ButterflyError(f"{path}: answering node starts at {rail} V, not at the rail")
    if np.any(np.diff(driven) <= 0):
        raise ButterflyError(f"{path}: forced node does not rise monotonically")
    if driven[0] > SPAN_TOLERANCE * rail or driven[-1] < (1 - SPAN_TOLERANCE) * rail:
        raise ButterflyError(f"{path}: forced node spans {driven[0]:.4g} to {driven[-1]:.4g} V, "
                             f"not 0 to {rail:.4g} V")
    return q, qb


# ------------------------------------------------------------------------------
# Largest squares
# ------------------------------------------------------------------------------

def lobe_squares(curve_a, curve_b):
    """Sides of the largest squares in the lobes between two transfer curves.

    Each curve is a (q, qb) pair of arrays along one sweep. A square with sides
    on the axes fits a lobe when its diagonal, on a line q - qb = c, runs from
    one curve to the other, so its side is the difference in q of the two
    curves along that line. Returns (positive, negative): the largest side in
    the lobes where curve_a lies at higher q and where curve_b does. A lobe is
    bounded by two crossings of the curves, or by a crossing and an end where
    the curves meet; a side with no such lobe gives 0.
    """
    c_a, q_a = _along_diagonals(*curve_a)
    c_b, q_b = _along_diagonals(*curve_b)

    low = max(c_a[0], c_b[0])
    high = min(c_a[-1], c_b[-1])
    if low >= high:
        raise ButterflyError("curves do not overlap")
    grid = np.union1d(c_a, c_b)
    grid = grid[(grid >= low) & (grid <= high)]
    difference = np.interp(grid, c_a, q_a) - np.interp(grid, c_b, q_b)

    sign = np.sign(difference)
    crossings = np.flatnonzero(sign[:-1] * sign[1:] < 0) + 1
    touches = np.flatnonzero(sign == 0)
    ends = np.array([index for index in (0, len(difference) - 1)
                     if abs(difference[index]) <= MEET_TOLERANCE], dtype=int)
    edges = np.unique(np.concatenate([crossings, touches, ends]))

    best = {1.0: 0.0, -1.0: 0.0}
    for start, stop in zip(edges[:-1], edges[1:]):
        piece = difference[start:stop + 1]
        peak = piece[np.argmax(np.abs(piece))]
        if peak != 0:
            side = np.sign(peak)
            best[side] = max(best[side], abs(peak))
    return best[1.0], best[-1.0]


def _along_diagonals(q, qb):
    """Sort one curve by c = q - qb, keeping one q for each c."""
    c = q - qb
    order = np.argsort(c, kind="stable")
    c, q = c[order], q[order]
    keep = np.concatenate([[True], np.diff(c) > 0])
    return c[keep], q[keep]


def butterfly_snm(directory, forced_q_file, forced_qb_file):
    """Smaller lobe square in volts from two sweep files in `directory`."""
    forced_q = read_sweep(os.path.join(directory, forced_q_file), "q")
    forced_qb = read_sweep(os.path.join(directory, forced_qb_file), "qb")
    return min(lobe_squares(forced_q, forced_qb))


def read_snm(directory):
    """Read margin in volts, word line and bitlines at the rail."""
    return butterfly_snm(directory, FORCED_Q_FILE, FORCED_QB_FILE)


def hold_snm(directory):
    """Hold margin in volts, word line low and bitlines at the rail."""
    return butterfly_snm(directory, HOLD_FORCED_Q_FILE, HOLD_FORCED_QB_FILE)


# Condition on the command line, its margin and the figure it prints
MEASURES = {
    "read": (read_snm, "rsnm_mv"),
    "hold": (hold_snm, "hold_snm_mv"),
}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    condition = argv.pop(0) if argv and argv[0] in MEASURES else "read"
    if len(argv) > 1:
        print(f"rsnm: usage: python3 -m kalsa.rsnm [{' | '.join(MEASURES)}] [run folder]",
              file=sys.stderr)
        return 2
    directory = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("rsnm: no run folder (argument or SIGNOFF_DIR)", file=sys.stderr)
        return 2

    measure, figure = MEASURES[condition]
    try:
        margin = measure(directory)
    except ButterflyError as error:
        print(f"rsnm: {error}", file=sys.stderr)
        return 1
    print(f"{figure} = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
