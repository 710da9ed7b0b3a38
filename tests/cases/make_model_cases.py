# ==============================================================================
# make_model_cases.py  Writes the model's test inputs in tests/cases
# ==============================================================================
"""Writes small cell sweeps for tests/test_model.py.

Usage: python3 tests/cases/make_model_cases.py
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
BIT = np.arange(0.0, 1.01, 0.25)
WORD = np.arange(0.0, 1.01, 0.5)
HEADER = "v-sweep v(bl) v(wl) i(vbl) v(xcell.q) v(xcell.qb)"


def rows():
    """BL inside, WL outside; the cell draws 10 uA per volt of WL, read as negative source current."""
    lines = [HEADER]
    for word in WORD:
        for bit in BIT:
            lines.append(f"{bit:.6e} {bit:.6e} {word:.6e} {-10e-6 * word:.6e} {0.05:.6e} {1.0:.6e}")
    return lines


def main():
    whole = rows()
    (HERE / "model_cell_whole.dat").write_text("\n".join(whole) + "\n")
    (HERE / "model_cell_cut").mkdir(exist_ok=True)
    # Cut in the middle of the last row
    cut = whole[:-1] + [" ".join(whole[-1].split()[:3])]
    (HERE / "model_cell_cut" / "cell_low_0.dat").write_text("\n".join(cut) + "\n")
    (HERE / "model_cell_missing").mkdir(exist_ok=True)
    # No current column
    missing = [" ".join(line.split()[:3] + line.split()[4:]) for line in whole]
    (HERE / "model_cell_missing" / "cell_low_0.dat").write_text("\n".join(missing) + "\n")


if __name__ == "__main__":
    main()
