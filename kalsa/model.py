# ==============================================================================
# model.py  Bitline split and read-failure model of the column
# ==============================================================================
"""Error model of the KALSA column, run as the command bench model.

Usage: python3 -m kalsa.model

Every parameter comes from block runs made here at the corner that signoff
sets in the environment. The model integrates the two bitlines of a read of a
stored 0,

    (C_BL + C_c) dV_BL/dt - C_c dV_BLB/dt = -I_low(V_BL, V_WL(t)) + I_push,BL(t) - I_kick,BL(t)
    (C_BLB + C_c) dV_BLB/dt - C_c dV_BL/dt = -I_high(V_BLB, V_WL(t)) + I_push,BLB(t) - I_kick,BLB(t)

with each line's own motion at the precharge release added, and compares the
split V_BLB - V_BL with a read of the extracted column. A read fails when the
split at sense enable, with the cell's current spread, is below the latch
offset plus noise.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kalsa import wrdata

NS = 1e-9
PS = 1e-12
FF = 1e-15
UA = 1e-6


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Bench timing
# ------------------------------------------------------------------------------
# One P-A-S read. Model time zero is the start of A, where PCHB rises and WLB
# falls at their sources.

PRECHARGE_NS  = 1.0
PERIOD_NS     = 2.0
EDGE_NS       = 0.05
SENSE_TAIL_NS = 1.0
STEP_PS       = 10
PROBE_ADDRESS = 15
CELLS         = 16
SOURCE_OHMS   = 100
DOUT_LOAD_FF  = 20

# Split comparison instants after WL 50%, and the sense-enable instant.
INSTANTS_PS = (100, 200, 400)

# Read-failure sweep of the array rail, and its target.
RAILS          = tuple(round(0.70 + 0.05 * step, 2) for step in range(17))
SUPPLY_LOW     = 1.32
FAILURE_TARGET = 1e-6

# Bitline current step and its voltage window for C(V).
STEP_UA       = 30.0
STEP_START_NS = 0.7
STEP_STOP_NS  = 2.2

# Cell table grid, volts.
TABLE_BIT  = (-0.15, 1.65, 0.025)
TABLE_WORD = (0.0, 1.65, 0.025)
HIGH_SWING = 0.4

# Mismatch draws of the cell and of the latch, each its own instance.
CELL_SAMPLES  = 24
LATCH_SAMPLES = 8
SEARCH_STEPS  = 10
SEARCH_SPAN   = 0.2

# Latch noise band.
NOISE_BAND = (1e6, 1e11)

# Integration step of the model.
MODEL_STEP_S = 0.5 * PS


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass
class CellTable:
    """Read current of one cell storing 0 against bitline and word-line voltage.

    low is the current drawn from BL (the stored-0 side) against V_BL, with BLB
    at the rail; high the current drawn from BLB against V_BLB, with BL at the
    rail. Both are positive when the cell discharges the line and are indexed
    [word, bit].
    """

    word: np.ndarray
    bit_low: np.ndarray
    low: np.ndarray
    bit_high: np.ndarray
    high: np.ndarray

    def __post_init__(self):
        for name in ("word", "bit_low", "bit_high"):
            axis = getattr(self, name)
            if axis.ndim != 1 or len(axis) < 2 or not np.all(np.diff(axis) > 0):
                raise ModelError(f"cell table: the {name} axis does not rise")
        for name, axis in (("low", self.bit_low), ("high", self.bit_high)):
            shape = (len(self.word), len(axis))
            if getattr(self, name).shape != shape:
                raise ModelError(f"cell table: {name} is {getattr(self, name).shape}, not {shape}")
            if not np.all(np.isfinite(getattr(self, name))):
                raise ModelError(f"cell table: {name} holds a value that is not finite")

    def draw_low(self, volts, word):
        return bilinear(self.low, self.bit_low, self.word, volts, word)

    def draw_high(self, volts, word):
        return bilinear(self.high, self.bit_high, self.word, volts, word)


def bilinear(table, bit_axis, word_axis, bit, word):
    """Table value at arrays of points, clamped to the grid edges."""
    bit = np.clip(bit, bit_axis[0], bit_axis[-1])
    word = np.clip(word, word_axis[0], word_axis[-1])
    column = np.clip(np.searchsorted(bit_axis, bit) - 1, 0, len(bit_axis) - 2)
    row = np.clip(np.searchsorted(word_axis, word) - 1, 0, len(word_axis) - 2)
    across = (bit - bit_axis[column]) / (bit_axis[column + 1] - bit_axis[column])
    up = (word - word_axis[row]) / (word_axis[row + 1] - word_axis[row])
    return ((1 - up) * ((1 - across) * table[row, column] + across * table[row, column + 1])
            + up * ((1 - across) * table[row + 1, column] + across * table[row + 1, column + 1]))


@dataclass
class Curve:
    """A sampled function of time or voltage with rising abscissa."""

    x: np.ndarray
    y: np.ndarray

    def __post_init__(self):
        self.x = np.asarray(self.x, dtype=float)
        self.y = np.asarray(self.y, dtype=float)
        if self.x.shape != self.y.shape or len(self.x) < 2:
            raise ModelError("curve: needs two or more points of equal length")
        if not np.all(np.diff(self.x) > 0):
            raise ModelError("curve: abscissa does not rise")
        if not np.all(np.isfinite(self.y)):
            raise ModelError("curve: a value is not finite")

    def __call__(self, x):
        return np.interp(x, self.x, self.y)


def constant(value, start=-1.0, stop=1.0):
    return Curve(np.array([start, stop]), np.array([value, value]))


@dataclass
class Bitlines:
    """Everything the split integration needs for one rail."""

    cell: CellTable
    word_line: Curve               # V_WL against model time
    cap_low: Curve                 # C_BL against V_BL
    cap_high: Curve                # C_BLB against V_BLB
    coupling: Curve                # C_c against V_BL
    start_s: float                 # integration start, model time
    start_low: float               # V_BL at start
    start_high: float              # V_BLB at start
    word_coupling: float = 0.0     # C_WL, farads, on each bitline
    release_low: Curve = field(default_factory=lambda: constant(0.0))    # BL after PCHB rises alone
    release_high: Curve = field(default_factory=lambda: constant(0.0))   # BLB after PCHB rises alone
    kick_low: Curve = field(default_factory=lambda: constant(0.0))
    kick_high: Curve = field(default_factory=lambda: constant(0.0))
    push_low: Curve = None         # word-line current into BL beyond the DC table, replaces C_WL
    push_high: Curve = None        # the same into BLB


# ------------------------------------------------------------------------------
# Split integration
# ------------------------------------------------------------------------------

def integrate(lines, stop_s, scale=1.0, step_s=MODEL_STEP_S):
    """Time, V_BL and V_BLB from start to stop (Heun steps).

    scale multiplies the stored-0 side's cell current; an array of scales
    integrates one read for each, side by side.
    """
    if stop_s <= lines.start_s:
        raise ModelError("split integration stops before it starts")
    scale = np.atleast_1d(np.asarray(scale, dtype=float))
    steps = int(math.ceil((stop_s - lines.start_s) / step_s))
    time = lines.start_s + step_s * np.arange(steps + 1)
    low = np.empty((steps + 1, len(scale)))
    high = np.empty((steps + 1, len(scale)))
    low[0], high[0] = lines.start_low, lines.start_high
    word_slope = Curve(lines.word_line.x, np.gradient(lines.word_line.y, lines.word_line.x))
    # The precharge release is added as the lines' own motion, measured with no cell current.
    low_slope = np.gradient(lines.release_low.y, lines.release_low.x)
    high_slope = np.gradient(lines.release_high.y, lines.release_high.x)

    def release_low(t):
        return np.interp(t, lines.release_low.x, low_slope, left=0.0, right=0.0)

    def release_high(t):
        return np.interp(t, lines.release_high.x, high_slope, left=0.0, right=0.0)

    def pushes(t):
        if lines.push_low is None:
            push = lines.word_coupling * word_slope(t)
            return push, push
        return (np.interp(t, lines.push_low.x, lines.push_low.y, left=0.0, right=0.0),
                np.interp(t, lines.push_high.x, lines.push_high.y, left=0.0, right=0.0))

    def rates(t, v_low, v_high):
        word = lines.word_line(t)
        push_low, push_high = pushes(t)
        draw_low = scale * lines.cell.draw_low(v_low, word) + lines.kick_low(t)
        draw_high = lines.cell.draw_high(v_high, word) + lines.kick_high(t)
        c_low, c_high, c_c = lines.cap_low(v_low), lines.cap_high(v_high), lines.coupling(v_low)
        drive_low, drive_high = push_low - draw_low, push_high - draw_high
        # 2x2 solve of the coupled bitline charges
        a, b, d = c_low + c_c, -c_c, c_high + c_c
        det = a * d - b * b
        return ((d * drive_low - b * drive_high) / det + release_low(t),
                (a * drive_high - b * drive_low) / det + release_high(t))

    for n in range(steps):
        t = time[n]
        k1_low, k1_high = rates(t, low[n], high[n])
        guess_low, guess_high = low[n] + step_s * k1_low, high[n] + step_s * k1_high
        k2_low, k2_high = rates(t + step_s, guess_low, guess_high)
        low[n + 1] = low[n] + 0.5 * step_s * (k1_low + k2_low)
        high[n + 1] = high[n] + 0.5 * step_s * (k1_high + k2_high)
    if len(scale) == 1:
        return time, low[:, 0], high[:, 0]
    return time, low, high


# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------

def crossing(time, wave, level, direction, start=-np.inf, stop=np.inf):
    """First time in [start, stop] at which wave crosses level."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    for index in inside[:-1]:
        before, after = wave[index] - level, wave[index + 1] - level
        if (direction == "rise" and before < 0 <= after) or (direction == "fall" and before > 0 >= after):
            return time[index] + before / (before - after) * (time[index + 1] - time[index])
    raise ModelError(f"no {direction} through {level:.3f} V between {start / NS:.3f} and {stop / NS:.3f} ns")


def split_errors(model_split, extracted_split):
    """Error of the model's split in percent of the extracted split, per instant.

    Each argument maps an instant's name to a split in volts.
    """
    if set(model_split) != set(extracted_split) or not model_split:
        raise ModelError("model and extracted splits are not given at the same instants")
    errors = {}
    for name, extracted in extracted_split.items():
        if not np.isfinite(extracted) or extracted <= 0:
            raise ModelError(f"extracted split at {name} is {extracted * 1e3:.3g} mV, not a positive split")
        errors[name] = 100.0 * abs(model_split[name] - extracted) / extracted
    return errors


def worst_error(errors):
    """The largest error and its instant."""
    if not errors:
        raise ModelError("no split error to judge")
    name = max(errors, key=lambda key: errors[key])
    return errors[name], name


def normal_tail(x):
    """P(N(0,1) > x)."""
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def failure_probability(split_of_draw, draws, latch_sigma):
    """Read-failure probability a bit.

    split_of_draw holds the split at sense enable for each cell-current draw
    z in draws (standard normal). A read fails when the latch offset plus
    noise, normal with latch_sigma, exceeds the split.
    """
    draws = np.asarray(draws, dtype=float)
    split = np.asarray(split_of_draw, dtype=float)
    if draws.shape != split.shape or len(draws) < 3 or not np.all(np.diff(draws) > 0):
        raise ModelError("failure probability: draws must rise and match the splits")
    if latch_sigma <= 0:
        raise ModelError("failure probability: latch sigma must be positive")
    density = np.exp(-0.5 * draws ** 2) / math.sqrt(2.0 * math.pi)
    miss = np.array([normal_tail(value / latch_sigma) for value in split])
    # Draws weaker than the grid count as fails, stronger ones as the last.
    return float(np.trapezoid(density * miss, draws) + normal_tail(-draws[0]) + normal_tail(draws[-1]) * miss[-1])


def lowest_rail(rails, probabilities, target=FAILURE_TARGET):
    """Lowest rail from which every higher rail stays under target.

    The crossing is interpolated in log probability. Returns (volts, exact),
    where exact is False when even the lowest rail is under target.
    """
    rails = np.asarray(rails, dtype=float)
    probabilities = np.asarray(probabilities, dtype=float)
    if rails.shape != probabilities.shape or len(rails) < 2:
        raise ModelError("rail sweep: rails and probabilities differ in length")
    order = np.argsort(rails)
    rails, probabilities = rails[order], probabilities[order]
    if np.any(np.diff(rails) <= 0) or not np.all(np.isfinite(probabilities)):
        raise ModelError("rail sweep: repeated rail or probability not finite")
    if probabilities[-1] >= target:
        raise ModelError(f"read-failure probability {probabilities[-1]:.3g} at {rails[-1]:.2f} V, "
                         f"not under {target:g} anywhere in the sweep")
    failing = np.nonzero(probabilities >= target)[0]
    if len(failing) == 0:
        return float(rails[0]), False
    above = failing[-1]
    floor = 1e-300
    low_log = math.log10(max(probabilities[above], floor))
    high_log = math.log10(max(probabilities[above + 1], floor))
    share = (low_log - math.log10(target)) / (low_log - high_log)
    return float(rails[above] + share * (rails[above + 1] - rails[above])), True


# ------------------------------------------------------------------------------
# Block measures
# ------------------------------------------------------------------------------

def sweep_grid(bit, word, current, q=None, qb=None):
    """Bit axis, word axis and current[word, bit] of a two-source DC sweep, bit inside."""
    bit, word, current = np.asarray(bit), np.asarray(word), np.asarray(current)
    bit_axis = np.unique(np.round(bit, 6))
    word_axis = np.unique(np.round(word, 6))
    shape = (len(word_axis), len(bit_axis))
    if len(bit) != shape[0] * shape[1] or len(current) != len(bit):
        raise ModelError(f"cell sweep holds {len(bit)} points, not {shape[0]} x {shape[1]}")
    if not np.allclose(bit.reshape(shape), bit_axis[None, :], atol=1e-6):
        raise ModelError("cell sweep: points are not in bit-inside order")
    if q is not None and np.any(np.asarray(q) >= np.asarray(qb)):
        raise ModelError("cell sweep: the cell lost its stored 0 at some point")
    return bit_axis, word_axis, current.reshape(shape)


def table_from_sweeps(low_sweep, high_sweep):
    """A CellTable from the BL sweep and the BLB sweep, each (bit, word, current[, q, qb])."""
    bit_low, word_low, low = sweep_grid(*low_sweep)
    bit_high, word_high, high = sweep_grid(*high_sweep)
    if word_low.shape != word_high.shape or not np.allclose(word_low, word_high):
        raise ModelError("cell sweeps: the two word-line axes differ")
    return CellTable(word_low, bit_low, low, bit_high, high)


def capacitance_from_step(time, volts, current, window):
    """C(V) of a line discharged by a known current: C = I / (-dV/dt).

    Returns a Curve against rising voltage over the window (low, high), on a
    20 mV grid.
    """
    time, volts, current = map(np.asarray, (time, volts, current))
    slope = np.gradient(volts, time)
    used = (volts > window[0]) & (volts < window[1]) & (current > 0.5 * np.max(current)) & (slope < 0)
    if np.count_nonzero(used) < 5:
        raise ModelError("bitline step: too few samples inside the voltage window")
    cap = current[used] / -slope[used]
    level = volts[used]
    grid = np.arange(window[0], window[1], 0.02)
    order = np.argsort(level)
    level, cap = level[order], cap[order]
    if grid[0] < level[0] - 0.05 or grid[-1] > level[-1] + 0.05:
        raise ModelError(f"bitline step covers {level[0]:.2f} to {level[-1]:.2f} V, "
                         f"not {window[0]:.2f} to {window[1]:.2f} V")
    smooth = np.array([np.median(cap[np.abs(level - v) < 0.04]) if np.any(np.abs(level - v) < 0.04)
                       else np.interp(v, level, cap) for v in grid])
    return Curve(grid, smooth)


def coupling_from_ramp(time, driven, held_current, window):
    """C_c(V) between a ramped line and a held one: C_c = -dQ_held / dV_driven.

    held_current is the current that the holding source delivers into its line.
    """
    time, driven, held_current = map(np.asarray, (time, driven, held_current))
    slope = np.gradient(driven, time)
    used = (driven > window[0]) & (driven < window[1]) & (slope < -0.1 * np.max(np.abs(slope)))
    if np.count_nonzero(used) < 5:
        raise ModelError("coupling ramp: too few samples inside the voltage window")
    cap = held_current[used] / -slope[used]
    level = driven[used]
    order = np.argsort(level)
    grid = np.arange(window[0], window[1], 0.02)
    level, cap = level[order], cap[order]
    smooth = np.array([np.median(cap[np.abs(level - v) < 0.04]) if np.any(np.abs(level - v) < 0.04)
                       else np.interp(v, level, cap) for v in grid])
    return Curve(grid, smooth)


# ------------------------------------------------------------------------------
# Environment and netlist
# ------------------------------------------------------------------------------

@dataclass
class Setting:
    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    vdds: float
    temp: float


def setting_from_environment(environ=os.environ):
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
              "SIGNOFF_VDDS", "SIGNOFF_TEMP"]
    missing = [name for name in needed if not environ.get(name)]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)}")
    try:
        vdd, vdds, temp = (float(environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VDDS", "SIGNOFF_TEMP"))
    except ValueError:
        raise ModelError("SIGNOFF_VDD, SIGNOFF_VDDS or SIGNOFF_TEMP is not a number") from None
    return Setting(Path(environ["SIGNOFF_DIR"]), Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]),
                   environ["SIGNOFF_CORNER"], vdd, vdds, temp)


def subcircuit(text, name):
    """The lines of one .subckt in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", joined)
    if not match:
        raise ModelError(f"the netlist holds no .subckt {name}")
    return match.group(0)


def is_extracted(column):
    """An extracted column is flat: its cells are transistors, not kalsa_bitcell instances."""
    return not re.search(r"(?im)^x\S*\s.*\bkalsa_bitcell\s*$", column)


def with_bitline_ports(column):
    """The column with BL and BLB added as ports, for the bitline block runs."""
    lines = column.split("\n")
    words = lines[0].split()
    if not re.search(r"(?im)\bbl\b", "\n".join(lines[1:])) or not re.search(r"(?im)\bblb\b", "\n".join(lines[1:])):
        raise ModelError("the column netlist has no net bl or blb")
    lines[0] = " ".join([words[0], "kalsa_column_bitlines"] + words[2:] + ["bl", "blb"])
    lines[-1] = ".ends kalsa_column_bitlines"
    return "\n".join(lines) + "\n"


def wire_capacitance(column, net):
    """Sum of the capacitors on one net of the column, farads."""
    total = 0.0
    for name, first, second, value in re.findall(r"(?im)^(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)", column):
        if net.lower() in (first.lower(), second.lower()) and first.lower() != second.lower():
            total += spice_number(value)
    return total


def wire_coupling(column, first_net, second_net):
    """Sum of the capacitors between two nets of the column, farads."""
    pair = {first_net.lower(), second_net.lower()}
    return sum(spice_number(value) for _name, first, second, value
               in re.findall(r"(?im)^(c\S*)\s+(\S+)\s+(\S+)\s+(\S+)", column)
               if {first.lower(), second.lower()} == pair)


def spice_number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\w*", word.lower())
    if not match:
        raise ModelError(f"not a SPICE number: {word}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def cell_node(extracted, address, node):
    return f"xcol.xc{address}_{node}" if extracted else f"xcol.xc{address}.{node}"


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|singular matrix|can't find model|unknown subckt|undefined parameter|"
                    r"too (few|many) parameters for subcircuit|unable to open")


def simulate(setting, name, text):
    """Runs one deck in the run folder; returns the log text."""
    deck = setting.folder / f"{name}.sp"
    log = setting.folder / f"{name}.log"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=setting.folder, capture_output=True, text=True,
                              timeout=1800)
    except FileNotFoundError:
        raise ModelError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice ran past 30 minutes") from None
    log.write_text(done.stdout + done.stderr)
    found = ERRORS.search(done.stdout + done.stderr)
    if done.returncode != 0 or found:
        reason = found.group(0) if found else f"exit status {done.returncode}"
        raise ModelError(f"{name}: ngspice failed ({reason.strip()}); see {log}")
    return done.stdout


def read_columns(path, needed):
    names, table = wrdata.read_table(path, ModelError)
    data = {name.lower(): table[:, index] for index, name in enumerate(names)}
    missing = [name for name in needed if name not in data]
    if missing:
        raise ModelError(f"{path}: no column for {', '.join(missing)}")
    if len(table) < 2:
        raise ModelError(f"{path}: fewer than two rows")
    return data


def echoed(log, name):
    match = re.search(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if not match:
        raise ModelError(f"the log holds no {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise ModelError(f"{name} is {match.group(1)}, not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def head(setting, title):
    return [title, f".include {setting.header}", f".include {setting.netlist}"]


def rails_for(setting):
    return sorted(set(RAILS) | {round(setting.vdd, 3)})


def cell_deck(setting):
    """BL swept with BLB at the rail, then BLB swept with BL at the rail, at each rail."""
    lines = head(setting, "KALSA model cell read current against bitline and word line")
    lines += ["Vcell vcell 0 {vdd}", "Vwl wl 0 0", "Vbl bl 0 {vdd}", "Vblb blb 0 {vdd}",
              "Xcell bl blb wl vcell 0 kalsa_bitcell",
              ".nodeset v(xcell.q)=0 v(xcell.qb)={vdd}",
              ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, rail in enumerate(rails_for(setting)):
        top_bit = min(TABLE_BIT[1], rail + 0.15)
        top_word = min(TABLE_WORD[1], rail + 0.05)
        word = f"vwl {TABLE_WORD[0]} {top_word:.3f} {TABLE_WORD[2]}"
        # A BLB swept lower would write the cell (at sf, 0.70 V, from 0.33 V).
        high_floor = rail - min(HIGH_SWING, 0.35 * rail)
        lines += [f"alter vcell dc = {rail}", f"alter vblb dc = {rail}",
                  f"dc vbl {TABLE_BIT[0]} {top_bit:.3f} {TABLE_BIT[2]} {word}",
                  f"wrdata cell_low_{index}.dat v(bl) v(wl) i(vbl) v(xcell.q) v(xcell.qb)",
                  f"alter vbl dc = {rail}",
                  f"dc vblb {high_floor:.3f} {top_bit:.3f} {TABLE_BIT[2]} {word}",
                  f"wrdata cell_high_{index}.dat v(blb) v(wl) i(vblb) v(xcell.q) v(xcell.qb)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def spread_deck(setting):
    lines = head(setting, "KALSA model cell read current spread")
    lines += ["* Mismatch on, one draw for each instance.", ".param MC_MM_SWITCH=1", "Vcell vcell 0 {vdd}"]
    nodes = []
    for sample in range(1, CELL_SAMPLES + 1):
        lines += [f"Vs{sample} vcell b{sample} 0", f"Xs{sample} b{sample} vcell vcell vcell 0 kalsa_bitcell"]
        nodes += [f"v(xs{sample}.q)=0", f"v(xs{sample}.qb)={{vdd}}"]
    lines.append(".nodeset " + " ".join(nodes))
    low, high = RAILS[0], RAILS[-1]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"dc vcell {low} {high} 0.05",
              "wrdata spread.dat " + " ".join(f"i(vs{sample})" for sample in range(1, CELL_SAMPLES + 1)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_deck(setting):
    """Coupling of BL onto a held BLB through the latch, then one fire for kickback and SAEH."""
    sense = PERIOD_NS
    lines = head(setting, "KALSA model latch coupling, kickback and enable delay")
    lines += ["VDDA vdda 0 {vdd}", "VDDS vdds 0 {vdds}",
              f"Vsae sae_src 0 PWL(0 0 {sense}n 0 {sense + EDGE_NS}n {{vdd}})",
              f"Rsae sae_src sae_in {SOURCE_OHMS}",
              "Xbuf sae_in 0 0 vdda vdda sae sky130_fd_sc_hd__buf_2",
              "Xshift sae saeh vdda vdds 0 kalsa_lshift",
              "Xlatch bl blb saeh out outb vdds 0 kalsa_latch",
              "Vl bl 0 PWL(0 {vdd} 0.3n {vdd} 1.3n 0)",
              "Vr blb 0 {vdd}",
              "Xrb out 0 dout vdda 0 kalsa_rbuf", "Xrbb outb 0 doutb vdda 0 kalsa_rbuf",
              f"Cdout dout 0 {DOUT_LOAD_FF}f", f"Cdoutb doutb 0 {DOUT_LOAD_FF}f",
              f".tran 2p {sense + SENSE_TAIL_NS}n",
              ".control", "set wr_singlescale", "set wr_vecnames", "save v(bl) v(saeh) i(vl) i(vr)", "run",
              "linearize v(bl) v(saeh) i(vl) i(vr)", "wrdata latch.dat v(bl) v(saeh) i(vl) i(vr)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_deck(setting):
    """Bisection of the offset of several latch draws side by side, as in the offset bench."""
    samples = range(1, LATCH_SAMPLES + 1)
    lines = head(setting, "KALSA model latch offset draws")
    lines += ["* Mismatch on, one draw for each instance.", ".param MC_MM_SWITCH=1",
              ".param " + " ".join(f"dv{k}=0" for k in samples),
              "Vvdda vdda 0 {vdd}", "Vvdds vdds 0 {vdds}", "Vsrc src 0 pulse(0 {vdd} 0.4n 50p 50p 1n 4n)"]
    for k in samples:
        lines += [f"Xbuf{k} src 0 0 vdda vdda sae{k} sky130_fd_sc_hd__buf_2",
                  f"Xshift{k} sae{k} saeh{k} vdda vdds 0 kalsa_lshift",
                  f"Xlatch{k} bl{k} blb{k} saeh{k} out{k} outb{k} vdds 0 kalsa_latch",
                  f"Vbl{k} bl{k}_src 0 {{vdd + min(dv{k}, 0)}}", f"Vblb{k} blb{k}_src 0 {{vdd - max(dv{k}, 0)}}",
                  f"Rbl{k} bl{k}_src bl{k} 10k", f"Rblb{k} blb{k}_src blb{k} 10k",
                  f"Cbl{k} bl{k} 0 18f", f"Cblb{k} blb{k} 0 18f",
                  f"Xrbuf{k} outb{k} 0 doutb{k} vdda 0 kalsa_rbuf", f"Xrbufb{k} out{k} 0 dout{k} vdda 0 kalsa_rbuf",
                  f"Cdout{k} dout{k} 0 20f", f"Cdoutb{k} doutb{k} 0 20f"]
    lines += [".control", "save " + " ".join(f"v(out{k}) v(outb{k})" for k in samples)]
    # Search state lives in the const plot, made before the first run.
    for k in samples:
        lines += [f"let low{k} = {-SEARCH_SPAN}", f"let high{k} = {SEARCH_SPAN}", f"let mid{k} = 0",
                  f"let lowok{k} = 0", f"let highok{k} = 0"]

    def run(values):
        return [f"alterparam dv{k} = {value}" for k, value in zip(samples, values)] + [
            "reset", "tran 5p 1.4n", "let last = length(v(out1)) - 1"]

    lines += run([-SEARCH_SPAN] * LATCH_SAMPLES)
    lines += [f"let const.lowok{k} = v(out{k})[last] lt v(outb{k})[last]" for k in samples]
    lines += run([SEARCH_SPAN] * LATCH_SAMPLES)
    lines += [f"let const.highok{k} = v(outb{k})[last] lt v(out{k})[last]" for k in samples]
    lines.append(f"repeat {SEARCH_STEPS}")
    lines += [f"let const.mid{k} = (low{k} + high{k})/2" for k in samples]
    lines += run([f"$&mid{k}" for k in samples])
    for k in samples:
        lines += [f"if v(out{k})[last] lt v(outb{k})[last]", f"let const.low{k} = mid{k}", "else",
                  f"let const.high{k} = mid{k}", "end"]
    lines.append("end")
    for k in samples:
        lines += [f"let offset{k} = -1000*(low{k} + high{k})/2",
                  f'echo "ends{k} = $&lowok{k} $&highok{k}"', f'echo "offset{k} = $&offset{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(setting):
    lines = head(setting, "KALSA model latch input noise, tail on and outputs held")
    lines += ["* An estimate: ngspice has no periodic noise, so the latch is held at",
              "* the start of its decision with the outputs at VDDS.",
              "Vs vdds 0 {vdds}", "Vsa saeh 0 {vdds}", "Vo out 0 {vdds}", "Vob outb 0 {vdds}",
              "Vbl bl 0 dc {vdd} ac 1", "Vblb blb 0 {vdd}",
              "Xlatch bl blb saeh out outb vdds 0 kalsa_latch",
              ".control",
              f"noise v(xlatch.inner_bl,xlatch.inner_blb) vbl dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
              "let output_rms = onoise_total",
              'echo "output_rms = $&output_rms"',
              "setplot noise1",
              "let gain = onoise_spectrum[0]/inoise_spectrum[0]",
              'echo "gain = $&gain"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def harness_lines(setting, column, probe_lines, word_line, sense, release=True):
    """Supplies, phase buffers, the column and the other columns' word-line load."""
    start = PRECHARGE_NS
    lines = ["VDDA vdda 0 {vdd}", "VDDW vddw 0 {vdd}", "VDDS vdds 0 {vdds}", "VBUF vbuf 0 {vdd}"]
    if release:
        lines.append(f"Vpch pch_src 0 PWL(0 0 {start}n 0 {start + EDGE_NS}n {{vdd}})")
    else:
        lines.append("Vpch pch_src 0 0")
    if word_line:
        stop = start + PERIOD_NS
        lines.append(f"Vwl wl_src 0 PWL(0 {{vdd}} {start}n {{vdd}} {start + EDGE_NS}n 0 "
                     f"{stop}n 0 {stop + EDGE_NS}n {{vdd}})")
    else:
        lines.append("Vwl wl_src 0 {vdd}")
    if sense:
        sense_start = start + PERIOD_NS
        lines.append(f"Vsae sae_src 0 PWL(0 0 {sense_start}n 0 {sense_start + EDGE_NS}n {{vdd}})")
    else:
        lines.append("Vsae sae_src 0 0")
    for phase, pin in (("pch", "pchb"), ("wl", f"wlb{PROBE_ADDRESS}"), ("sae", "sae")):
        lines += [f"R{phase} {phase}_src {phase}_in {SOURCE_OHMS}",
                  f"XB{phase} {phase}_in 0 0 vbuf vbuf {pin} sky130_fd_sc_hd__buf_2"]
    word_inputs = " ".join("vbuf" if address != PROBE_ADDRESS else f"wlb{address}" for address in range(CELLS))
    word_lines = " ".join(f"wl{address}" for address in range(CELLS))
    lines.append(f"Xcol pchb {word_inputs} {word_lines} 0 0 sae 0 dout doutb vdda vddw vdds 0 {column}")
    lines += [f"XWLL{address} wl{address} vdda 0 kalsa_wlload" for address in range(CELLS)]
    lines += [f"CDOUT dout 0 {DOUT_LOAD_FF}f", f"CDOUTB doutb 0 {DOUT_LOAD_FF}f"]
    lines += probe_lines
    return lines


def stored_state(extracted):
    """Checkerboard with the probe cell holding 0."""
    lines = []
    for address in range(CELLS):
        bit = (address % 2) ^ 1
        high, low = ("q", "qb") if bit else ("qb", "q")
        lines.append(f".ic v({cell_node(extracted, address, high)})={{vdd}} v({cell_node(extracted, address, low)})=0")
    return lines


def column_run(lines, stop_ns, saved, out):
    return lines + [f".tran {STEP_PS}p {stop_ns}n", ".control", "set wr_singlescale", "set wr_vecnames",
                    "save " + " ".join(saved), "run", "linearize " + " ".join(saved),
                    f"wrdata {out} " + " ".join(saved), ".endc", ".end"]


def bitline_deck(setting, probed, extracted):
    """Common-mode current step on both bitlines of the column, word lines off."""
    start, stop = PRECHARGE_NS + STEP_START_NS, PRECHARGE_NS + STEP_STOP_NS
    envelope = f"PWL(0 0 {start}n 0 {start + 0.02}n 1 {stop}n 1 {stop + 0.02}n 0)"
    probes = [f"Venv env 0 {envelope}",
              "* Each sink fades out near 0 V, so the line is never driven below ground.",
              "Vmbl bl bl_sink 0", "Vmblb blb blb_sink 0",
              f"Bbl bl_sink 0 I = {STEP_UA}u * v(env) / (1 + exp(-v(bl_sink)/0.01))",
              f"Bblb blb_sink 0 I = {STEP_UA}u * v(env) / (1 + exp(-v(blb_sink)/0.01))"]
    lines = head(setting, "KALSA model bitline capacitance step") + [f".include {probed}"]
    lines += harness_lines(setting, "bl blb kalsa_column_bitlines", probes, word_line=False, sense=False)
    lines += stored_state(extracted) + [".ic v(bl)={vdd} v(blb)={vdd}"]
    return "\n".join(column_run(lines, stop + 0.1, ["v(bl)", "v(blb)", "i(vmbl)", "i(vmblb)"],
                                "bitline.dat")) + "\n"


def word_line_deck(setting, probed, extracted):
    """The word line of the probe address into its drawn load, bitlines held at VDDA."""
    probes = ["Vhbl bl 0 {vdd}", "Vhblb blb 0 {vdd}"]
    lines = head(setting, "KALSA model word line into its drawn load") + [f".include {probed}"]
    # The precharge stays on, so the held lines carry no release current.
    lines += harness_lines(setting, "bl blb kalsa_column_bitlines", probes, word_line=True, sense=False,
                           release=False)
    lines += stored_state(extracted)
    stop = PRECHARGE_NS + PERIOD_NS + 0.6
    return "\n".join(column_run(lines, stop, [f"v(wl{PROBE_ADDRESS})", "i(vhbl)", "i(vhblb)"], "wordline.dat")) + "\n"


def word_rails_deck(setting, wire_ff, driver_wire_ff):
    """Driver, kit buffer, one cell and the other columns' load, at every rail of the sweep."""
    start, stop = PRECHARGE_NS, PRECHARGE_NS + PERIOD_NS
    lines = head(setting, "KALSA model word line at each array rail")
    lines += ["VDDA vdda 0 {vdd}",
              f"Vwl wl_src 0 PWL(0 {{vdd}} {start}n {{vdd}} {start + EDGE_NS}n 0 {stop}n 0 {stop + EDGE_NS}n {{vdd}})",
              f"Rwl wl_src wl_in {SOURCE_OHMS}",
              "XBwl wl_in 0 0 vdda vdda wlb sky130_fd_sc_hd__buf_2",
              "Xdrv wlb wl vdda 0 kalsa_wldrv",
              "Xcell vdda vdda wl vdda 0 kalsa_bitcell",
              "Xload wl vdda 0 kalsa_wlload",
              f"Cwire wl 0 {wire_ff:.4g}f", f"Cdrive wlb 0 {driver_wire_ff:.4g}f",
              ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, rail in enumerate(rails_for(setting)):
        lines += [f"alterparam vdd = {rail}", "reset", f"tran {STEP_PS}p {stop + 0.8}n",
                  f"linearize v(wl)", f"wrdata word_{index}.dat v(wl)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_deck(setting, extracted):
    """One read of the stored 0 at the probe address on the column as signoff gives it."""
    lines = head(setting, "KALSA model reference read of the column")
    lines += harness_lines(setting, "kalsa_column", [], word_line=True, sense=True)
    lines += stored_state(extracted) + [".ic v(xcol.bl)={vdd} v(xcol.blb)={vdd}"]
    stop = PRECHARGE_NS + 2 * PERIOD_NS + SENSE_TAIL_NS
    saved = [f"v(wl{PROBE_ADDRESS})", "v(xcol.bl)", "v(xcol.blb)", "v(xcol.saeh)"]
    return "\n".join(column_run(lines, stop, saved, "read.dat")) + "\n"


# ------------------------------------------------------------------------------
# Block results
# ------------------------------------------------------------------------------

SWEEP_NAMES = {"low": ("v(bl)", "i(vbl)"), "high": ("v(blb)", "i(vblb)")}


def read_cell_sweep(path, side):
    """(bit, word, drawn current, q, qb) of one side's sweep file."""
    bit, current = SWEEP_NAMES[side]
    data = read_columns(path, [bit, "v(wl)", current, "v(xcell.q)", "v(xcell.qb)"])
    # The sources deliver the cell current, so ngspice reads it negative.
    return data[bit], data["v(wl)"], -data[current], data["v(xcell.q)"], data["v(xcell.qb)"]


def cell_tables(setting):
    tables = {}
    for index, rail in enumerate(rails_for(setting)):
        tables[rail] = table_from_sweeps(read_cell_sweep(setting.folder / f"cell_low_{index}.dat", "low"),
                                         read_cell_sweep(setting.folder / f"cell_high_{index}.dat", "high"))
    return tables


def spread_of_current(setting):
    """Sigma of ln(read current) against rail, from the mismatch draws."""
    names = [f"i(vs{sample})" for sample in range(1, CELL_SAMPLES + 1)]
    names_, table = wrdata.read_table(setting.folder / "spread.dat", ModelError)
    data = {name.lower(): table[:, index] for index, name in enumerate(names_)}
    missing = [name for name in names if name not in data]
    if missing:
        raise ModelError(f"spread.dat: no column for {', '.join(missing)}")
    rails = data[names_[0].lower()]
    currents = np.column_stack([data[name] for name in names])
    if np.any(currents <= 0):
        raise ModelError("spread.dat: a cell draws no read current")
    return Curve(rails, np.std(np.log(currents), axis=1, ddof=1))


def latch_results(setting):
    data = read_columns(setting.folder / "latch.dat", ["time", "v(bl)", "v(saeh)", "i(vl)", "i(vr)"])
    time = data["time"]
    sense = crossing(time, data["v(saeh)"], setting.vdds / 2, "rise", PERIOD_NS * NS)
    ramp = time < PERIOD_NS * NS
    # The holding sources deliver charge into the lines: positive is -i.
    coupling = coupling_from_ramp(time[ramp], data["v(bl)"][ramp], -data["i(vr)"][ramp], (0.0, setting.vdd))
    after = time >= PERIOD_NS * NS
    kick_time = np.concatenate([[time[0]], [PERIOD_NS * NS - 1 * PS], time[after]])
    kick_low = np.concatenate([[0.0, 0.0], -data["i(vl)"][after]])
    kick_high = np.concatenate([[0.0, 0.0], -data["i(vr)"][after]])
    return sense, coupling, Curve(kick_time, kick_low), Curve(kick_time, kick_high)


def offset_sigma(log):
    offsets = []
    for k in range(1, LATCH_SAMPLES + 1):
        match = re.search(rf"(?m)^ends{k}\s*=\s*(\S+)\s+(\S+)", log)
        if not match or float(match.group(1)) != 1 or float(match.group(2)) != 1:
            raise ModelError(f"latch draw {k}: the offset search ends do not decide")
        offsets.append(echoed(log, f"offset{k}"))
    return float(np.std(offsets, ddof=1)), offsets


def noise_rms(log):
    gain = abs(echoed(log, "gain"))
    if gain <= 0:
        raise ModelError("latch noise: zero gain")
    return echoed(log, "output_rms") / gain


def bitline_results(setting):
    """Release of both lines as PCHB rises, and each line's C(V) from the current step."""
    data = read_columns(setting.folder / "bitline.dat", ["time", "v(bl)", "v(blb)", "i(vmbl)", "i(vmblb)"])
    time = data["time"] - PRECHARGE_NS * NS
    before = (time >= 0) & (time < (STEP_START_NS - 0.05) * NS)
    # Held flat at the ends, so the release adds no slope outside its run.
    ends = [time[before][0] - STEP_PS * PS, STEP_START_NS * NS]
    release_low = Curve(np.concatenate([[ends[0]], time[before], [ends[1]]]),
                        np.concatenate([[data["v(bl)"][before][0]], data["v(bl)"][before], [data["v(bl)"][before][-1]]]))
    release_high = Curve(np.concatenate([[ends[0]], time[before], [ends[1]]]),
                         np.concatenate([[data["v(blb)"][before][0]], data["v(blb)"][before],
                                         [data["v(blb)"][before][-1]]]))
    top = min(release_low.y[-1], release_high.y[-1]) - 0.03
    cap_low = capacitance_from_step(time, data["v(bl)"], data["i(vmbl)"], (0.03, top))
    cap_high = capacitance_from_step(time, data["v(blb)"], data["i(vmblb)"], (0.03, top))
    return release_low, release_high, cap_low, cap_high


def word_line_results(setting, table):
    """Word line into its drawn load, its coupling to BLB, and the lines' currents beyond the DC table.

    Both bitlines are held at VDDA. What each draws beyond the cell table at
    VDDA is the word line's own push (overlap, channel charge and the drawn
    cell's inner nodes), and the model adds it to each line.
    """
    data = read_columns(setting.folder / "wordline.dat", ["time", f"v(wl{PROBE_ADDRESS})", "i(vhbl)", "i(vhblb)"])
    time = data["time"] - PRECHARGE_NS * NS
    word = data[f"v(wl{PROBE_ADDRESS})"]
    rise = (time > 0) & (time < PERIOD_NS * NS)
    settled = float(np.max(word[rise]))
    if settled < 0.9 * setting.vdd:
        raise ModelError(f"word line reaches only {settled:.3f} V")

    # Charge that the rising edge pushes into the held BLB, less the steady
    # current that the opened pass gate carries once the edge is over.
    first = crossing(time, word, 0.05 * settled, "rise", 0, PERIOD_NS * NS)
    last = crossing(time, word, 0.95 * settled, "rise", 0, PERIOD_NS * NS)
    edge = (time >= first) & (time <= last)
    steady = (time >= last + 0.2 * NS) & (time <= last + 0.5 * NS)
    if np.count_nonzero(edge) < 3 or np.count_nonzero(steady) < 3:
        raise ModelError("word line: too few samples on its edge or after it")
    charge = float(np.trapezoid(data["i(vhblb)"][edge], time[edge])) - float(np.mean(data["i(vhblb)"][steady])) * (last - first)
    coupling = charge / (float(np.interp(last, time, word)) - float(np.interp(first, time, word)))

    held = np.full_like(word, setting.vdd)
    # The holding sources deliver the drawn current, read negative.
    push_low = Curve(time, table.draw_low(held, word) + data["i(vhbl)"])
    push_high = Curve(time, table.draw_high(held, word) + data["i(vhblb)"])
    return Curve(time, word), coupling, push_low, push_high


def word_rail_curves(setting):
    curves = {}
    for index, rail in enumerate(rails_for(setting)):
        data = read_columns(setting.folder / f"word_{index}.dat", ["time", "v(wl)"])
        curves[rail] = Curve(data["time"] - PRECHARGE_NS * NS, data["v(wl)"])
    return curves


def extracted_read(setting):
    saved = ["time", f"v(wl{PROBE_ADDRESS})", "v(xcol.bl)", "v(xcol.blb)", "v(xcol.saeh)"]
    data = read_columns(setting.folder / "read.dat", saved)
    time = data["time"] - PRECHARGE_NS * NS
    split = data["v(xcol.blb)"] - data["v(xcol.bl)"]
    word = crossing(time, data[f"v(wl{PROBE_ADDRESS})"], setting.vdd / 2, "rise", 0, PERIOD_NS * NS)
    sense = crossing(time, data["v(xcol.saeh)"], setting.vdds / 2, "rise", PERIOD_NS * NS, 2 * PERIOD_NS * NS)
    return time, split, word, sense


def instants(word, sense):
    named = {f"{delay} ps": word + delay * PS for delay in INSTANTS_PS}
    named["sense enable"] = sense
    return named


# ------------------------------------------------------------------------------
# Read-failure sweep
# ------------------------------------------------------------------------------

DRAWS = np.linspace(-7.0, 7.0, 57)


def split_at(lines, when_s, sigma, step_s=1 * PS):
    """Split at one instant for each cell-current draw."""
    scales = np.exp(sigma * DRAWS)
    _time, low, high = integrate(lines, when_s, scales, step_s)
    return high[-1] - low[-1]


def rail_lines(base, table, word_line, rail, vdd):
    """The corner's bitline parameters moved to another rail; the release scales with the rail."""
    share = rail / vdd
    release_low = Curve(base.release_low.x, rail + (base.release_low.y - vdd) * share)
    release_high = Curve(base.release_high.x, rail + (base.release_high.y - vdd) * share)
    return Bitlines(table, word_line, base.cap_low, base.cap_high, base.coupling, base.start_s,
                    float(release_low.y[0]), float(release_high.y[0]), base.word_coupling,
                    release_low=release_low, release_high=release_high)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run_bench(setting):
    netlist = setting.netlist.read_text()
    column = subcircuit(netlist, "kalsa_column")
    extracted = is_extracted(column)
    probed = setting.folder / "column_bitlines.spice"
    probed.write_text(with_bitline_ports(column))
    simulate(setting, "cell", cell_deck(setting))
    simulate(setting, "spread", spread_deck(setting))
    simulate(setting, "latch", latch_deck(setting))
    simulate(setting, "offset", offset_deck(setting))
    simulate(setting, "noise", noise_deck(setting))
    simulate(setting, "bitline", bitline_deck(setting, probed, extracted))
    simulate(setting, "wordline", word_line_deck(setting, probed, extracted))
    simulate(setting, "read", read_deck(setting, extracted))
    if setting.corner == "ss":
        simulate(setting, "word", word_rails_deck(setting, wire_capacitance(column, f"wl{PROBE_ADDRESS}") / FF,
                                                  wire_capacitance(column, f"wlb{PROBE_ADDRESS}") / FF))
    return evaluate(setting, column, extracted)


def corner_lines(setting, column):
    """The model's parameters at the corner's own rail."""
    tables = cell_tables(setting)
    sense, latch_coupling, kick_low, kick_high = latch_results(setting)
    release_low, release_high, cap_low, cap_high = bitline_results(setting)
    table = tables[round(setting.vdd, 3)]
    word_line, word_coupling, push_low, push_high = word_line_results(setting, table)
    wire = wire_coupling(column, "bl", "blb")
    coupling = Curve(latch_coupling.x, latch_coupling.y + wire)
    lines = Bitlines(table, word_line, cap_low, cap_high, coupling, 0.0,
                     float(release_low.y[0]), float(release_high.y[0]), word_coupling,
                     release_low=release_low, release_high=release_high, kick_low=kick_low, kick_high=kick_high,
                     push_low=push_low, push_high=push_high)
    return lines, tables, sense, wire


def evaluate(setting, column, extracted):
    report = [f"column netlist: {'extracted' if extracted else 'schematic'}"]
    lines, tables, sense, wire = corner_lines(setting, column)
    offset, _draws = offset_sigma((setting.folder / "offset.log").read_text())
    noise = noise_rms((setting.folder / "noise.log").read_text())

    # Model against the extracted read
    stop = sense + 0.3 * NS
    time, low, high = integrate(lines, stop)
    model_split = high - low
    model_word = crossing(lines.word_line.x, lines.word_line.y, setting.vdd / 2, "rise", 0, PERIOD_NS * NS)
    read_time, read_split, read_word, read_sense = extracted_read(setting)
    model_at = {name: float(np.interp(when, time, model_split)) for name, when in instants(model_word, sense).items()}
    read_at = {name: float(np.interp(when, read_time, read_split))
               for name, when in instants(read_word, read_sense).items()}
    errors = split_errors(model_at, read_at)
    worst, where = worst_error(errors)

    shown = (read_time >= 0) & (read_time <= stop)
    after = read_time[shown] - read_word
    np.savetxt(setting.folder / "model_split.dat",
               np.column_stack([after, np.interp(after + model_word, time, model_split, left=np.nan, right=np.nan),
                                read_split[shown]]),
               header="after_wl_s model_split_v extracted_split_v", comments="")

    figures = {"split_error_pct": worst}
    for name in errors:
        key = name.replace(" ps", "ps").replace(" ", "_")
        figures[f"model_split_{key}_mv"] = model_at[name] * 1e3
        figures[f"extracted_split_{key}_mv"] = read_at[name] * 1e3
    figures.update({"cbl_ff": lines.cap_low(setting.vdd / 2) / FF, "cblb_ff": lines.cap_high(setting.vdd / 2) / FF,
                    "coupling_ff": lines.coupling(setting.vdd / 2) / FF, "wire_coupling_ff": wire / FF,
                    "word_coupling_ff": lines.word_coupling / FF,
                    "cell_ua": float(lines.cell.draw_low(setting.vdd, setting.vdd)) / UA,
                    "offset_sigma_mv": offset, "noise_mv": noise * 1e3,
                    "sense_ns": (sense - model_word) / NS, "extracted_sense_ns": (read_sense - read_word) / NS})
    report.append(f"largest split error {worst:.2f}% at {where} after WL 50% "
                  f"(model {model_at[where] * 1e3:.1f} mV, extracted {read_at[where] * 1e3:.1f} mV)")
    report.append(f"latch offset sigma {offset:.2f} mV from {LATCH_SAMPLES} mismatch instances searched by bisection; "
                  f"latch noise {noise * 1e3:.2f} mV rms is an estimate from .noise at the start of the decision")
    report.append("cell current: DC tables of kalsa_bitcell at each rail; spread from "
                  f"{CELL_SAMPLES} mismatch instances at the run's seed")
    report.append("bitline capacitance: common-mode current step on the column's bitlines, "
                  "plus the column's BL-BLB capacitors and the latch's coupling from its own run")
    report.append("word line: the column's driver into its drawn load with both bitlines held at VDDA")

    if setting.corner == "ss":
        spread = spread_of_current(setting)
        words = word_rail_curves(setting)
        latch_sigma = math.hypot(offset * 1e-3, noise)
        rails, probabilities = [], []
        for rail in RAILS:
            moved = rail_lines(lines, tables[rail], words[rail], rail, setting.vdd)
            # Sense enable is taken at the corner's own time at every rail.
            splits = split_at(moved, sense, float(spread(rail)))
            rails.append(rail)
            probabilities.append(failure_probability(splits, DRAWS, latch_sigma))
        vmin, exact = lowest_rail(rails, probabilities)
        np.savetxt(setting.folder / "read_failure.dat", np.column_stack([rails, probabilities]),
                   header="vdda_v failure_probability", comments="")
        figures["vmin_v"] = vmin
        below = [rail for rail in RAILS if rail < SUPPLY_LOW]
        report.append(f"read-failure sweep: rails {below[0]:.2f} to {below[-1]:.2f} V lie below the supply range "
                      f"(VDDA under {SUPPLY_LOW} V) and are extrapolated from block runs at those rails")
        if not exact:
            report.append(f"read-failure probability is under {FAILURE_TARGET:g} already at {RAILS[0]:.2f} V")
    return figures, report


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        setting = setting_from_environment()
        figures, report = run_bench(setting)
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for line in report:
        print(f"model: {line}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
