# ==============================================================================
# dualrail.py  Dual-rail against three-quarter-rail sensing sweep
# ==============================================================================
"""Runs the dual-rail comparison benches through signoff sim and reduces them.

Usage: python3 -m kalsa.dualrail [--out DIR] [--png PNG] [--samples N]
                                 [--points V,V,...] [--reduce-only]
"""

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/kalsa.toml"
CORNERS = ("tt", "ss")
SAMPLES = 20
POINTS = (0.6, 0.8, 1.05, 1.2, 1.4)
LEVELS = (1.0, 0.75)
CORES = 2

# At ss only the working point of each scheme runs: the bitlines at VDDA
# (1.32 V) for the dual-rail latch, and at 0.75 VDDA for the latch on VDDA.
SLOW_POINTS = {"vdds": 1.32, "vdda": 0.99}

LATCH_BENCHES = {
    "vdds": "dualrail_latch_vdds",
    "vdda": "dualrail_latch_vdda",
}
BITLINE_BENCH = "dualrail_bitline"
SENSE_BENCHES = {
    "vdds": "sense",
    "vdda": "dualrail_sense_vdda",
}

LATCH_FIGURES = ("ends_decided", "decided_100mv")
BITLINE_FIGURES = ("precharge_mv", "bl_start_mv", "split_mv", "bl_end_mv", "pre_fc",
                   "pre_fj", "pre_linear_fj", "short_mv", "restored")
SENSE_FIGURES = {
    "vdds": ("errors", "energy_fj", "vdda_fj", "vdds_fj", "enable_fj", "shift_fj",
             "latch_fj", "rbuf_fj", "delay_ps"),
    "vdda": ("errors", "small_split_errors", "energy_fj", "enable_fj", "latch_fj",
             "rbuf_fj", "delay_ps"),
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"^([a-z]+)_cm_([0-9.]+)_sample_([0-9]+)$")
LEVEL_FOLDER = re.compile(r"^([a-z]+)_level_([0-9.]+)$")


class DualRailError(Exception):
    pass


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def parse_log(path, names):
    """Figures printed as 'name = value' in one run's log, for the names asked."""
    path = Path(path)
    if not path.is_file():
        raise DualRailError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise DualRailError(f"{path}: {name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise DualRailError(f"{path}: {name} = {text} is not finite")
        if name in found and found[name] != value:
            raise DualRailError(f"{path}: {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DualRailError(f"{path}: no {', '.join(missing)}")
    return found


def latch_sample(path):
    """One sample of a latch bench: offset when the search ends decided, delays when
    the 100 mV split decided."""
    sample = parse_log(path, LATCH_FIGURES)
    if sample["ends_decided"]:
        sample.update(parse_log(path, ("offset_mv",)))
    if sample["decided_100mv"]:
        sample.update(parse_log(path, ("delay_ps", "latch_ps")))
    return sample


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

def sigma(values):
    """Sample standard deviation, as signoff's sigma statistic."""
    if len(values) < 2:
        raise DualRailError("a sigma needs two samples or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def reduce_point(samples):
    """Offset sigma, mean delays and the slowest sample of one common mode."""
    if not samples:
        raise DualRailError("no samples")
    offsets = [sample["offset_mv"] for sample in samples if sample["ends_decided"]]
    decided = [sample for sample in samples if sample["decided_100mv"]]
    point = {
        "samples": len(samples),
        "offset_samples": len(offsets),
        "decided": len(decided),
        "offset_mean_mv": None,
        "offset_sigma_mv": None,
        "delay_mean_ps": None,
        "delay_worst_ps": None,
        "latch_mean_ps": None,
        "latch_worst_ps": None,
    }
    if len(offsets) == len(samples):
        point["offset_mean_mv"] = sum(offsets) / len(offsets)
        point["offset_sigma_mv"] = sigma(offsets)
    if len(decided) == len(samples):
        delays = [sample["delay_ps"] for sample in decided]
        latches = [sample["latch_ps"] for sample in decided]
        point["delay_mean_ps"] = sum(delays) / len(delays)
        point["delay_worst_ps"] = max(delays)
        point["latch_mean_ps"] = sum(latches) / len(latches)
        point["latch_worst_ps"] = max(latches)
    return point


def collect_latch(spec_dir, points, samples, corner="tt"):
    """Every sample of one latch bench, by common mode; a missing run is an error."""
    spec_dir = Path(spec_dir)
    if not spec_dir.is_dir():
        raise DualRailError(f"{spec_dir}: no runs")
    found = {}
    for folder in sorted(spec_dir.iterdir()):
        match = SAMPLE_FOLDER.match(folder.name)
        if match and match.group(1) == corner:
            found.setdefault(float(match.group(2)), {})[int(match.group(3))] = folder
    result = {}
    for point in points:
        runs = found.get(float(point), {})
        if sorted(runs) != list(range(1, samples + 1)):
            raise DualRailError(f"{spec_dir}: cm = {point} has samples {sorted(runs)}, "
                                f"not 1 to {samples}")
        result[point] = reduce_point([latch_sample(runs[k] / "run.log")
                                      for k in sorted(runs)])
    return result


def collect_bitline(spec_dir, levels, corner="tt"):
    spec_dir = Path(spec_dir)
    found = {}
    if spec_dir.is_dir():
        for folder in spec_dir.iterdir():
            match = LEVEL_FOLDER.match(folder.name)
            if match and match.group(1) == corner:
                found[float(match.group(2))] = folder
    result = {}
    for level in levels:
        if float(level) not in found:
            raise DualRailError(f"{spec_dir}: no run at level = {level}")
        result[level] = bitline_run(found[float(level)] / "run.log")
    return result


def bitline_run(path):
    """Bitline figures, with the restore time where BL came back to its level."""
    figures = parse_log(path, BITLINE_FIGURES)
    figures["restore_ps"] = None
    if figures["restored"]:
        figures.update(parse_log(path, ("restore_ps",)))
    return figures


def collect_sense(spec_dir, names, corner="tt"):
    folder = Path(spec_dir) / corner
    figures = parse_log(folder / "run.log", names)
    if figures["errors"]:
        raise DualRailError(f"{folder}: {figures['errors']:.0f} wrong 100 mV decisions")
    return figures


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def signoff_sim(bench, out, corner, extra):
    # The level shifter and the kit buffers have layouts of their own, and the
    # comparison holds every block to its schematic.
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic",
               "-j", str(CORES), "--out", str(out)] + extra
    print("$ " + " ".join(command), flush=True)
    completed = subprocess.run(command)
    if completed.returncode != 0:
        raise DualRailError(f"signoff sim {bench} exited with {completed.returncode}")


def sweep_points(corner, rail, points):
    return list(points) if corner == "tt" else [SLOW_POINTS[rail]]


def run_all(out, points, samples):
    at_levels = ",".join(str(level) for level in LEVELS)
    for corner in CORNERS:
        folder = out / corner
        for rail, bench in LATCH_BENCHES.items():
            at_points = ",".join(str(point) for point in sweep_points(corner, rail, points))
            signoff_sim(bench, folder / bench, corner,
                        ["--samples", str(samples), "--at", f"cm={at_points}"])
        signoff_sim(BITLINE_BENCH, folder / BITLINE_BENCH, corner,
                    ["--at", f"level={at_levels}"])
        for bench in SENSE_BENCHES.values():
            signoff_sim(bench, folder / bench, corner, [])


def reduce_corner(out, corner, points, samples):
    folder = out / corner
    latch = {rail: collect_latch(folder / bench / "spec" / bench,
                                 sweep_points(corner, rail, points), samples, corner)
             for rail, bench in LATCH_BENCHES.items()}
    bitline = collect_bitline(folder / BITLINE_BENCH / "spec" / BITLINE_BENCH, LEVELS, corner)
    sense = {rail: collect_sense(folder / bench / "spec" / bench, SENSE_FIGURES[rail], corner)
             for rail, bench in SENSE_BENCHES.items()}
    return latch, bitline, sense


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def text(value, digits=1):
    return "-" if value is None else f"{value:.{digits}f}"


def write_latch_csv(path, results):
    columns = ["corner", "rail", "cm_v", "samples", "offset_samples", "decided",
               "offset_mean_mv", "offset_sigma_mv", "delay_mean_ps", "delay_worst_ps",
               "latch_mean_ps", "latch_worst_ps"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for corner, (latch, _bitline, _sense) in results.items():
            for rail, points in latch.items():
                for cm, point in points.items():
                    writer.writerow([corner, rail, cm] + [point[name] for name in columns[3:]])


def report(corner, latch, bitline, sense):
    lines = [f"latch, {corner}, schematic, by input common mode"]
    lines.append(f"{'rail':6}{'cm (V)':>8}{'n':>4}{'decided':>9}{'sigma (mV)':>12}"
                 f"{'mean (mV)':>11}{'delay (ps)':>12}{'worst':>8}{'latch (ps)':>12}")
    for rail, points in latch.items():
        for cm, point in points.items():
            lines.append(f"{rail:6}{cm:8.2f}{point['samples']:4d}{point['decided']:9d}"
                         f"{text(point['offset_sigma_mv'], 2):>12}"
                         f"{text(point['offset_mean_mv'], 2):>11}"
                         f"{text(point['delay_mean_ps']):>12}"
                         f"{text(point['delay_worst_ps']):>8}"
                         f"{text(point['latch_mean_ps']):>12}")
    lines.append(f"bitline, {corner}, schematic, per read")
    for level, figures in bitline.items():
        lines.append(f"  level {level:4.2f}: " + ", ".join(
            f"{name} = {text(figures[name], 2)}" for name in BITLINE_FIGURES + ("restore_ps",)))
    lines.append(f"sense path, {corner}, schematic, per sense")
    for rail, figures in sense.items():
        lines.append(f"  latch on {rail}: " + ", ".join(
            f"{name} = {figures[name]:.2f}" for name in SENSE_FIGURES[rail]))
    return "\n".join(lines)


def plot(latch, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    labels = {"vdds": "latch on VDDS, 1.8 V", "vdda": "latch on VDDA, 1.4 V"}
    colours = {"vdds": "tab:red", "vdda": "tab:blue"}
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=100)
    for rail, points in latch.items():
        colour = colours[rail]
        cms = [cm for cm, point in points.items() if point["offset_sigma_mv"] is not None]
        left.plot(cms, [points[cm]["offset_sigma_mv"] for cm in cms], "-",
                  color=colour, linewidth=1.2, label=labels[rail])
        for cm in cms:
            # Hollow where no sample decided a 100 mV split within 2 ns.
            hollow = points[cm]["delay_mean_ps"] is None
            left.plot([cm], [points[cm]["offset_sigma_mv"]], "o", color=colour, markersize=4,
                      markerfacecolor="white" if hollow else colour)
        cms = [cm for cm, point in points.items() if point["delay_mean_ps"] is not None]
        right.plot(cms, [points[cm]["delay_mean_ps"] for cm in cms], "o-", color=colour,
                   linewidth=1.2, markersize=4, label=labels[rail])
    for axis in (left, right):
        axis.axvline(1.05, color="tab:gray", linewidth=0.8, linestyle="--")
        axis.axvline(1.4, color="tab:gray", linewidth=0.8, linestyle=":")
        axis.set_xlabel("bitline common mode (V)")
        axis.set_xlim(0.55, 1.45)
        axis.grid(True, linewidth=0.3)
        axis.text(1.04, 0.03, "0.75 VDDA", transform=axis.get_xaxis_transform(),
                  fontsize=7, ha="right", va="bottom")
    left.set_ylabel("offset sigma, 20 seeds (mV)")
    right.set_ylabel("SAE to restored output (ps)")
    right.set_ylim(bottom=0)
    left.legend(fontsize=7, loc="upper center")
    figure.suptitle("Sense latch at tt, schematic (hollow: no 100 mV decision within 2 ns)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="kalsa.dualrail")
    parser.add_argument("--out", default="build/dualrail")
    parser.add_argument("--png", default=None)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--points", default=",".join(str(point) for point in POINTS))
    parser.add_argument("--reduce-only", action="store_true")
    options = parser.parse_args(argv[1:])
    out = Path(options.out)
    try:
        points = [float(point) for point in options.points.split(",")]
    except ValueError:
        parser.error(f"--points {options.points} is not a list of volts")
    if options.samples < 2:
        parser.error("--samples must be 2 or more")
    try:
        if not options.reduce_only:
            run_all(out, points, options.samples)
        results = {corner: reduce_corner(out, corner, points, options.samples)
                   for corner in CORNERS}
    except DualRailError as error:
        print(f"dualrail: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    write_latch_csv(out / "latch.csv", results)
    summary = "\n".join(report(corner, *figures) for corner, figures in results.items())
    (out / "summary.txt").write_text(summary + "\n")
    print(summary)
    if options.png:
        plot(results["tt"][0], options.png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
