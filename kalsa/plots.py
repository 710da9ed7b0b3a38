# ==============================================================================
# plots.py  Datasheet curves from column bench waveforms
# ==============================================================================
"""Plots a read of the column from a read bench's waveform file.

Usage: python3 -m kalsa.plots READ_DAT OUT_PNG TITLE
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from kalsa import figures  # noqa: E402
from kalsa import sequence as seq  # noqa: E402

NS = 1e-9

TRACES = [
    (f"v(wl{seq.PROBE_ADDRESS})", "WL", "tab:gray"),
    ("v(xcol.bl)", "BL", "tab:blue"),
    ("v(xcol.blb)", "BLB", "tab:cyan"),
    ("v(xcol.saeh)", "SAEH (VDDS)", "tab:orange"),
    ("v(dout)", "DOUT", "tab:red"),
    ("v(doutb)", "DOUTB", "tab:purple"),
]


# The read of a stored 0, after the probe cell was written.
READ_SHOWN = 1


def plot_read(data_path, out_path, title):
    _compute, needed = figures.BENCHES["read"]
    data = figures.load(data_path, needed)
    time = data["time"] / NS
    # The phases reach the column late, after the sequencer's clock-to-output.
    shown = ((time >= seq.start_ns(READ_SHOWN) + seq.PHASE_LAG_NS)
             & (time <= seq.end_ns(READ_SHOWN) + seq.PHASE_LAG_NS + seq.PERIOD_NS))
    figure, axis = plt.subplots(figsize=(7.0, 3.6), dpi=100)
    for name, label, colour in TRACES:
        axis.plot(time[shown], data[name][shown], label=label, color=colour, linewidth=1.2)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (V)")
    axis.set_title(title, fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=3, loc="lower left")
    figure.tight_layout()
    figure.savefig(out_path)
    plt.close(figure)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        plot_read(argv[1], argv[2], argv[3])
    except figures.FigureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
