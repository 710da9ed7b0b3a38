# ==============================================================================
# model_plots.py  Datasheet curves of the error model
# ==============================================================================
"""Plots the model bench's split and read-failure curves from one run at ss.

Usage: python3 -m kalsa.model_plots RUN_FOLDER OUT_FOLDER

RUN_FOLDER is the model bench's run folder ($SIGNOFF_DIR), which holds
model_split.dat and read_failure.dat.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kalsa import model  # noqa: E402

PS = 1e-12

# Lowest probability drawn; the model counts draws beyond its grid as fails.
FLOOR = 1e-15


def load(path, columns):
    names, table = model.wrdata.read_table(path, model.ModelError)
    missing = [name for name in columns if name not in names]
    if missing:
        raise model.ModelError(f"{path}: no column for {', '.join(missing)}")
    return {name: table[:, names.index(name)] for name in columns}


def plot_split(run, out):
    data = load(run / "model_split.dat", ["after_wl_s", "model_split_v", "extracted_split_v"])
    after = data["after_wl_s"] / PS
    shown = (after >= -200) & np.isfinite(data["model_split_v"])
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axis.plot(after[shown], data["extracted_split_v"][shown] * 1e3, color="tab:blue", lw=2.2, label="extracted column")
    axis.plot(after[shown], data["model_split_v"][shown] * 1e3, color="tab:orange", lw=1.2, ls="--", label="model")
    for delay in model.INSTANTS_PS:
        axis.axvline(delay, color="0.6", lw=0.8, ls=":")
    axis.set_xlabel("time after WL 50% (ps)")
    axis.set_ylabel("split BLB - BL (mV)")
    axis.set_title("Bitline split at ss, VDDA 1.32 V, VDDS 1.71 V, 0 C", fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "model_split_ss.png")
    plt.close(figure)


def plot_failure(run, out):
    data = load(run / "read_failure.dat", ["vdda_v", "failure_probability"])
    rails, probability = data["vdda_v"], np.clip(data["failure_probability"], FLOOR, 1.0)
    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axis.axvspan(model.SUPPLY_LOW, 1.5, color="tab:green", alpha=0.12, label="supply range")
    axis.semilogy(rails, probability, "o-", color="tab:red", ms=4, label="model")
    axis.axhline(model.FAILURE_TARGET, color="0.4", lw=0.8, ls="--", label="1e-6 a bit")
    axis.set_xlabel("VDDA (V)")
    axis.set_ylabel("read-failure probability a bit")
    axis.set_ylim(FLOOR / 10, 2.0)
    axis.set_title("Read failure at ss, 0 C, VDDS 1.71 V (model)", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(loc="upper right", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "read_failure_ss.png")
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    run, out = Path(argv[1]), Path(argv[2])
    try:
        plot_split(run, out)
        plot_failure(run, out)
    except model.ModelError as error:
        print(f"model_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
