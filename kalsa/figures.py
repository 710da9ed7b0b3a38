# ==============================================================================
# figures.py  Column bench figures from written waveforms
# ==============================================================================
"""Prints the figures of one column bench from its waveform file.

Usage: python3 -m kalsa.figures BENCH [DATAFILE]

The data file defaults to BENCH.dat in $SIGNOFF_DIR. It is ngspice wrdata
output written with wr_singlescale and wr_vecnames.
"""

import os
import sys
from pathlib import Path

import numpy as np

from kalsa import sequence as seq
from kalsa import wrdata

NS = 1e-9

# A restored output counts as a clean 0 or 1 only past these shares of VDDA.
LOW_SHARE = 0.2
HIGH_SHARE = 0.8

# Outputs are sampled this long before the end of the sense cycle.
SAMPLE_BEFORE_NS = 0.1


class FigureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def load(path, needed):
    names, table = wrdata.read_table(path, FigureError)
    if len(table) < 2:
        raise FigureError(f"{path}: fewer than two data rows")
    if names[0] != "time":
        raise FigureError(f"{path}: first line is not a vector-name header")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise FigureError(f"{path}: time does not increase")
    data = {name.lower(): table[:, column] for column, name in enumerate(names)}
    for name in needed:
        if name not in data and extracted_name(name) in data:
            data[name] = data[extracted_name(name)]
    missing = [name for name in needed if name not in data]
    if missing:
        raise FigureError(f"{path}: no column for {', '.join(missing)}")
    return data


def extracted_name(name):
    """A probe's name in the flat extracted column: v(xcol.xc15.q) is v(xcol.xc15_q)."""
    if "(" not in name or not name.endswith(")"):
        return name
    kind, path = name[:-1].split("(", 1)
    parts = path.split(".")
    if len(parts) < 3:
        return name
    return f"{kind}({parts[0]}.{'_'.join(parts[1:])})"


def covers(data, until_s):
    if data["time"][-1] < until_s:
        raise FigureError(f"waveform ends at {data['time'][-1] / NS:.3f} ns, "
                          f"before {until_s / NS:.3f} ns")


def value_at(data, name, time_s):
    covers(data, time_s)
    return float(np.interp(time_s, data["time"], data[name]))


def crossing(data, name, level, direction, start_s, stop_s):
    """First time in [start, stop] at which the vector crosses level."""
    time, wave = data["time"], data[name]
    inside = np.nonzero((time >= start_s) & (time <= stop_s))[0]
    if len(inside) < 2:
        raise FigureError(f"{name}: no samples between {start_s / NS:.3f} and {stop_s / NS:.3f} ns")
    for index in inside[:-1]:
        before, after = wave[index] - level, wave[index + 1] - level
        rising = before < 0 <= after
        falling = before > 0 >= after
        if (direction == "rise" and rising) or (direction == "fall" and falling):
            share = before / (before - after)
            return time[index] + share * (time[index + 1] - time[index])
    raise FigureError(f"{name} does not {direction} through {level:.3f} V "
                      f"between {start_s / NS:.3f} and {stop_s / NS:.3f} ns")


def supply(data, name):
    level = float(np.median(data[name]))
    if level <= 0:
        raise FigureError(f"{name} is not a positive supply")
    return level


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def falling_output(bit):
    """DOUT falls for a stored 0, DOUTB for a stored 1."""
    return ("v(dout)", "v(doutb)") if bit == 0 else ("v(doutb)", "v(dout)")


# The sequencer gives out a read's data on the edge one cycle after the one
# that ends S, whether or not P goes on. The data is sampled this long after
# the edge that ends S, once the next edge's clock-to-output and bridge edge
# are over.
REGISTERED_AFTER_NS = seq.PERIOD_NS + max(seq.SEQUENCER_DELAY_NS["rdata"]) + 0.5


def count_reads(data, operations, initial, vdda, vdds):
    """Reads right at the restored outputs, and registered right with rerr low."""
    correct, registered = 0, 0
    for index, _address, bit in seq.expected_reads(operations, initial):
        when = (seq.end_ns(index) - SAMPLE_BEFORE_NS) * NS
        low, high = falling_output(bit)
        if value_at(data, low, when) < LOW_SHARE * vdda and value_at(data, high, when) > HIGH_SHARE * vdda:
            correct += 1

        after = (seq.end_ns(index) + REGISTERED_AFTER_NS) * NS
        rdata = value_at(data, "v(rdata_seq)", after) > vdds / 2
        rerr = value_at(data, "v(rerr_seq)", after) > vdds / 2
        if rdata == bool(bit) and not rerr:
            registered += 1
    return {"bits_read_correctly": correct, "rdata_correct": registered}


def function_figures(data):
    operations, initial = seq.function_programme()
    return count_reads(data, operations, initial, supply(data, "v(vdda)"), supply(data, "v(vdds)"))


def lagged(edge_ns):
    """A window edge in seconds, the phase lag after its clock edge."""
    return (edge_ns + seq.PHASE_LAG_NS) * NS


def word_line_rise(data, index, vdda, share=0.5):
    """WL at a share of VDDA, rising, for the probe cell in operation index.

    The word line opens WORD_LINE_OPENS_NS into A, so its window is moved on
    by as much.
    """
    return crossing(data, f"v(wl{seq.PROBE_ADDRESS})", share * vdda, "rise",
                    lagged(seq.access_phase_ns(index)),
                    lagged(seq.sense_phase_ns(index) + seq.WORD_LINE_OPENS_NS))


# Precharge release is taken at PCHB 90% and the word line's opening at 10%.
PRECHARGE_OFF_SHARE = 0.9
WORD_LINE_ON_SHARE = 0.1


def precharge_gap(data, index, vdda):
    """Time from PCHB at 90% to the probe word line at 10%, in operation index."""
    release = crossing(data, "v(pchb)", PRECHARGE_OFF_SHARE * vdda, "rise",
                       lagged(seq.access_phase_ns(index)), lagged(seq.sense_phase_ns(index)))
    opening = word_line_rise(data, index, vdda, WORD_LINE_ON_SHARE)
    return opening - release


def clock_edge(data, index, vdds):
    """The rising clock edge that opens A in operation index, at half VDDS."""
    opens = seq.access_phase_ns(index)
    return crossing(data, "v(clk_src)", vdds / 2, "rise", (opens - seq.PERIOD_NS / 2) * NS,
                    (opens + seq.PERIOD_NS / 2) * NS)


def read_figures(data):
    operations, initial = seq.read_programme()
    vdda = supply(data, "v(vdda)")
    vdds = supply(data, "v(vdds)")
    accesses, splits, senses, latencies = [], [], [], []
    for index, _address, bit in seq.expected_reads(operations, initial):
        end = seq.end_ns(index) * NS
        word_line = word_line_rise(data, index, vdda)
        low, high = falling_output(bit)
        output = crossing(data, low, vdda / 2, "fall", word_line, lagged(seq.end_ns(index)))
        if value_at(data, high, end - SAMPLE_BEFORE_NS * NS) < HIGH_SHARE * vdda:
            raise FigureError(f"read of {bit} at {index}: {high} fell as well")
        accesses.append((output - word_line) / NS)
        sense = crossing(data, "v(sae)", vdda / 2, "rise", lagged(seq.sense_phase_ns(index)),
                         lagged(seq.end_ns(index)))
        senses.append((output - sense) / NS)

        enable = crossing(data, "v(xcol.saeh)", vdds / 2, "rise", lagged(seq.sense_phase_ns(index)),
                          lagged(seq.end_ns(index)))
        bitline = value_at(data, "v(xcol.bl)", enable)
        complement = value_at(data, "v(xcol.blb)", enable)
        # The bitline on the side of the stored 0 is the one that discharges.
        split = complement - bitline if bit == 0 else bitline - complement
        splits.append(split * 1e3)
        latencies.append((output - clock_edge(data, index, vdds)) / NS)
    if not accesses:
        raise FigureError("the read programme holds no read")
    gaps = [precharge_gap(data, index, vdda) / NS for index in range(len(operations))]
    return {"access_ns": max(accesses), "split_mv": min(splits), "sense_ns": max(senses),
            "pch_wl_gap_ns": min(gaps), "clock_to_dout_ns": max(latencies)}


def write_figures(data):
    operations, _initial = seq.write_programme()
    vdda = supply(data, "v(vdda)")
    cell = f"xcol.xc{seq.PROBE_ADDRESS}"
    times = []
    for index, operation in enumerate(operations):
        word_line = word_line_rise(data, index, vdda)
        difference = {"time": data["time"], "d": data[f"v({cell}.q)"] - data[f"v({cell}.qb)"]}
        direction = "rise" if operation.data else "fall"
        flip = crossing(difference, "d", 0.0, direction, word_line, lagged(seq.end_ns(index)))
        times.append((flip - word_line) / NS)
    return {"write_ns": max(times)}


def window(data, name, start_s, stop_s):
    """Time and the named vector over [start, stop], which the run must cover."""
    covers(data, stop_s)
    time = data["time"]
    inside = (time >= start_s) & (time <= stop_s)
    return time[inside], data[name][inside]


def charge(data, name, start_s, stop_s):
    """Charge delivered by a supply source over a window, in coulombs."""
    time, current = window(data, name, start_s, stop_s)
    # ngspice counts source current into the positive node, so a supply
    # delivering charge reads negative.
    return -float(np.trapezoid(current, time))


def inflow(data, name, start_s, stop_s):
    """Charge carried into an input pin over a window, counting inflow only."""
    time, current = window(data, name, start_s, stop_s)
    return float(np.trapezoid(np.clip(current, 0.0, None), time))


RAILS = {"vdda": ("v(vdda)", "i(vdda)"), "vddw": ("v(vddw)", "i(vddw)"), "vdds": ("v(vdds)", "i(vdds)")}

# The probe word line's driver input, through a 0 V source in the harness.
WLB_CURRENT = f"i(vwlb{seq.PROBE_ADDRESS})"


def read_energy(data, start_s, stop_s):
    """Energy and charge of each counted supply over a window, both rails,
    the word-line drivers and the charge into WLB."""
    charges = {rail: charge(data, amps, start_s, stop_s) for rail, (_volts, amps) in RAILS.items()}
    charges["wlb"] = inflow(data, WLB_CURRENT, start_s, stop_s)
    energy = sum(supply(data, volts) * charges[rail] for rail, (volts, _amps) in RAILS.items())
    # The buffer that drives WLB sits on the array rail.
    energy += supply(data, "v(vdda)") * charges["wlb"]
    return energy, charges


def energy_windows():
    """Windows that hold the whole of one read: a single read across the idle
    slot after it, and a read that follows a read up to the next A edge."""
    operations, _initial = seq.energy_programme()
    kinds = [operation.kind for operation in operations]
    single, back_to_back = [], []
    for index in seq.SINGLE_READS:
        if kinds[index - 1:index + 2] != ["write", "read", "idle"]:
            raise FigureError(f"operation {index} is not a read between a write and an idle slot")
        single.append((lagged(seq.access_phase_ns(index)), lagged(seq.access_phase_ns(index + 2))))
    for index in seq.BACK_TO_BACK_READS:
        if kinds[index - 1:index + 1] != ["read", "read"]:
            raise FigureError(f"operation {index} is not a read that follows a read")
        back_to_back.append((lagged(seq.access_phase_ns(index)),
                             lagged(seq.access_phase_ns(index + 1))))
    return single, back_to_back


def energy_figures(data):
    single, back_to_back = energy_windows()
    singles = [read_energy(data, start, stop) for start, stop in single]
    followers = [read_energy(data, start, stop) for start, stop in back_to_back]
    energy, charges = max(singles + followers, key=lambda read: read[0])
    values = {"read_pj": energy * 1e12,
              "single_read_pj": max(read[0] for read in singles) * 1e12,
              "back_to_back_read_pj": max(read[0] for read in followers) * 1e12}
    values.update({f"{rail}_fc": coulombs * 1e15 for rail, coulombs in charges.items()})
    return values


def leakage_figures(data):
    stop = seq.IDLE_NS * NS
    covers(data, stop)
    time = data["time"]
    settled = (time >= stop / 2) & (time <= stop)
    current = -(data["i(vdda)"] + data["i(vddw)"] + data["i(vdds)"])
    return {"standby_na": float(np.mean(current[settled])) * 1e9}


# ------------------------------------------------------------------------------
# Sleep and power-up
# ------------------------------------------------------------------------------
# The array rail moves in these runs, so its full level is the run's highest.

WORD_LINES = [f"v(wl{address})" for address in range(seq.CELLS)]
ARRAY_CURRENTS = ("i(vdda)", "i(vddw)")


def top(data, name):
    level = float(np.max(data[name]))
    if level <= 0:
        raise FigureError(f"{name} is never a positive supply")
    return level


def word_line_peak_pct(data, start_s, stop_s, vdda):
    """Highest of the sixteen word lines over a window, as a share of VDDA."""
    peak = max(float(np.max(window(data, name, start_s, stop_s)[1])) for name in WORD_LINES)
    return 100 * peak / vdda


def drawn_current(data, start_s, stop_s, sources):
    """Time and the current drawn from the named sources together over a window."""
    total = {"time": data["time"], "i": -sum(data[name] for name in sources)}
    time, current = window(total, "i", start_s, stop_s)
    if len(time) < 2:
        raise FigureError(f"no samples between {start_s / NS:.3f} and {stop_s / NS:.3f} ns")
    return time, current


def array_current(data, start_s, stop_s, sources=ARRAY_CURRENTS):
    """Mean current drawn from the named sources over a window, in amperes."""
    return float(np.mean(drawn_current(data, start_s, stop_s, sources)[1]))


def peak_share_pct(data, names, start_s, stop_s):
    """Highest of the named vectors over a window, each sample a share of
    VDDA at the same instant."""
    _time, rail = window(data, "v(vdda)", start_s, stop_s)
    if len(rail) < 2:
        raise FigureError(f"no samples between {start_s / NS:.3f} and {stop_s / NS:.3f} ns")
    if np.min(rail) <= 0:
        raise FigureError(f"VDDA is not up between {start_s / NS:.3f} and {stop_s / NS:.3f} ns")
    return 100 * max(float(np.max(window(data, name, start_s, stop_s)[1] / rail)) for name in names)


# Every supply that stays up in sleep: the column's array rail and word-line
# rail, the interface cells, and the return shifters' array side.
RETENTION_SUPPLIES = {"vdda": "i(vdda)", "vddw": "i(vddw)", "vbuf": "i(vbuf)", "vret": "i(vret)"}


def retention_figures(data):
    """Retention current of every supply held at V_RET over the last quarter
    of the hold, and its change from the third quarter as a share of it.

    At 0 C nodes left floating in sleep are still coming back from below
    ground at the end of the hold, and the current can come out negative. It is printed
    with its sign, so that a row against a lone maximum fails on it.
    """
    hold_end = seq.sleep_event_ns("vdda_up") * NS
    quarter = seq.RETENTION_HOLD_NS / 4 * NS
    sources = tuple(RETENTION_SUPPLIES.values())
    third = array_current(data, hold_end - 2 * quarter, hold_end - quarter, sources)
    last = array_current(data, hold_end - quarter, hold_end, sources)
    if last == 0:
        raise FigureError("no current over the last quarter of the hold")
    values = {"retention_na": last * 1e9,
              "retention_settled_pct": 100 * abs(third - last) / abs(last)}
    for rail, name in RETENTION_SUPPLIES.items():
        values[f"retention_{rail}_na"] = array_current(data, hold_end - quarter, hold_end, (name,)) * 1e9
    return values


def sleep_figures(data):
    operations, initial = seq.sleep_programme()
    vdda, vdds = top(data, "v(vdda)"), top(data, "v(vdds)")
    values = count_reads(data, operations, initial, vdda, vdds)
    asleep = seq.sleep_event_ns("slp_rise") * NS
    awake = seq.sleep_event_ns("reset_release") * NS
    values["wordline_peak_pct"] = peak_share_pct(data, WORD_LINES, asleep, awake)
    values.update(retention_figures(data))
    return values


# VDDA counts as up from 90% of its rail. Below about 0.5 V the kit cells'
# hvt pull-ups cannot hold WLB at the rail and every word-line driver is a
# subthreshold divider, so the ramp's own peak is printed apart in mV.
RAIL_UP_SHARE = 0.9

ENABLES = ("v(we)", "v(sae)")


def blocked_write_window():
    """From A of the write made while SLP is high, phase lag included, to the
    fall of SLP. The sleep harness's phases lag their edges by up to 1.25 ns
    at ff, so the window runs past the end of S2 to the fall of SLP, two
    nanoseconds after it."""
    operations, _initial = seq.power_up_programme()
    blocked = len(operations) - 1
    if operations[blocked].kind != "write":
        raise FigureError("the power-up programme does not end with a write")
    return lagged(seq.access_phase_ns(blocked)), seq.POWER_UP_EVENTS_NS["slp_fall"] * NS


# The blocked write's current is averaged over this long, so that a fight of
# the write driver with the precharge (tens of microamperes for nanoseconds)
# stands out and the sequencer's edges, which couple a microampere into the
# rails for some tens of picoseconds either way, do not.
AVERAGE_NS = 1.0


def peak_current(data, start_s, stop_s, sources=ARRAY_CURRENTS):
    """Highest current drawn from the named sources together, averaged over
    any AVERAGE_NS inside a window, in amperes."""
    time, current = drawn_current(data, start_s, stop_s, sources)
    span = AVERAGE_NS * NS
    if time[-1] - time[0] < span:
        raise FigureError(f"fewer than {AVERAGE_NS:g} ns of samples between {start_s / NS:.3f} "
                          f"and {stop_s / NS:.3f} ns")
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    starts = time[time <= time[-1] - span]
    return float(np.max((np.interp(starts + span, time, charge) - np.interp(starts, time, charge)) / span))


def power_up_figures(data):
    events = seq.POWER_UP_EVENTS_NS
    vdda = top(data, "v(vdda)")
    up = crossing(data, "v(vdda)", RAIL_UP_SHARE * vdda, "rise", 0.0, events["static_from"] * NS)
    # The run's last sample may fall a rounding short of its stop time.
    stop = (seq.POWER_UP_NS - seq.EDGE_NS) * NS
    ramp_peak = word_line_peak_pct(data, 0.0, up, vdda) * vdda * 10
    blocked_from, blocked_to = blocked_write_window()
    return {"wordline_peak_pct": word_line_peak_pct(data, up, stop, vdda),
            "ramp_wordline_mv": ramp_peak,
            "static_ua": array_current(data, events["static_from"] * NS,
                                       events["static_to"] * NS) * 1e6,
            "blocked_enable_peak_pct": peak_share_pct(data, ENABLES, blocked_from, blocked_to),
            "blocked_write_ua": peak_current(data, blocked_from, blocked_to) * 1e6}


FUNCTION_VECTORS = ["v(vdda)", "v(vdds)", "v(dout)", "v(doutb)", "v(rdata_seq)", "v(rerr_seq)"]

BENCHES = {
    "function": (function_figures, FUNCTION_VECTORS),
    "function_fast": (function_figures, FUNCTION_VECTORS),
    "read": (read_figures, ["v(vdda)", "v(vdds)", f"v(wl{seq.PROBE_ADDRESS})", "v(sae)", "v(dout)",
                            "v(doutb)", "v(xcol.bl)", "v(xcol.blb)", "v(xcol.saeh)", "v(pchb)",
                            "v(clk_src)"]),
    "write": (write_figures, ["v(vdda)", f"v(wl{seq.PROBE_ADDRESS})",
                              f"v(xcol.xc{seq.PROBE_ADDRESS}.q)", f"v(xcol.xc{seq.PROBE_ADDRESS}.qb)"]),
    "energy": (energy_figures, ["v(vdda)", "v(vddw)", "v(vdds)", "i(vdda)", "i(vddw)", "i(vdds)",
                                WLB_CURRENT]),
    "leakage": (leakage_figures, ["i(vdda)", "i(vddw)", "i(vdds)"]),
    "sleep": (sleep_figures, FUNCTION_VECTORS + WORD_LINES + list(RETENTION_SUPPLIES.values())),
    "power_up": (power_up_figures, ["v(vdda)"] + list(ENABLES) + WORD_LINES + list(ARRAY_CURRENTS)),
}


def figures(bench, path):
    if bench not in BENCHES:
        raise FigureError(f"no bench named {bench!r}")
    compute, needed = BENCHES[bench]
    return compute(load(path, needed))


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    bench = argv[1]
    if len(argv) == 3:
        path = Path(argv[2])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("figures: SIGNOFF_DIR is not set and no data file was given", file=sys.stderr)
            return 2
        path = Path(folder) / f"{bench}.dat"
    try:
        values = figures(bench, path)
    except FigureError as error:
        print(f"figures: {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
