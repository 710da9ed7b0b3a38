# ==============================================================================
# test_figures.py  Column bench figures on waveforms with known answers
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kalsa import figures
from kalsa import sequence as seq

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
STEP = 10e-12
VDDA = 1.32
VDDS = 1.71

# Phases reach the column this long after their clock edge.
LAG = seq.PHASE_LAG_NS * NS


def write_table(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def grid(stop_ns, step=STEP):
    return np.arange(0.0, stop_ns * NS + step / 2, step)


def ramp(time, start_s, low, high, edge_s=50e-12):
    """Level low before start, high after start plus edge, linear between."""
    share = np.clip((time - start_s) / edge_s, 0.0, 1.0)
    return low + (high - low) * share


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    data = {"time": time, "v": np.array([0.0, 0.0, 1.0, 1.0])}
    assert figures.crossing(data, "v", 0.25, "rise", 0, 3 * NS) == pytest.approx(1.25 * NS)
    assert figures.crossing(data, "v", 0.25, "rise", 0, 3 * NS) != pytest.approx(1.75 * NS)
    with pytest.raises(figures.FigureError):
        figures.crossing(data, "v", 0.25, "fall", 0, 3 * NS)


def test_crossing_outside_window_is_an_error():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    data = {"time": time, "v": np.array([0.0, 0.0, 1.0, 1.0])}
    with pytest.raises(figures.FigureError):
        figures.crossing(data, "v", 0.5, "rise", 2.2 * NS, 3 * NS)


# ------------------------------------------------------------------------------
# Function bench
# ------------------------------------------------------------------------------

def function_waves(flip=None, registered_flip=None, error_at=None):
    """Restored outputs and registered read data of a clean checkerboard run.

    flip inverts the restored outputs of one read, registered_flip inverts
    only the read data that the sequencer registers, and error_at raises rerr
    after one read.
    """
    operations, initial = seq.function_programme()
    time = grid(seq.stop_ns(operations))
    dout = np.full_like(time, VDDA)
    doutb = np.full_like(time, VDDA)
    rdata = np.zeros_like(time)
    rerr = np.zeros_like(time)
    for index, _address, bit in seq.expected_reads(operations, initial):
        if index == flip:
            bit ^= 1
        fall = seq.sense_phase_ns(index) * NS + 0.5 * NS
        rise = seq.end_ns(index) * NS + 0.2 * NS
        inside = (time >= fall) & (time < rise)
        (dout if bit == 0 else doutb)[inside] = 0.0
        # Given out 0.9 ns after the edge that ends the next P, held to the
        # next read.
        registered = bit ^ int(index == registered_flip)
        after = time >= (seq.end_ns(index) + seq.PERIOD_NS + 0.9) * NS
        rdata[after] = VDDS * registered
        rerr[after] = VDDS * int(index == error_at)
    return {"time": time, "v(vdda)": np.full_like(time, VDDA), "v(vdds)": np.full_like(time, VDDS),
            "v(dout)": dout, "v(doutb)": doutb, "v(rdata_seq)": rdata, "v(rerr_seq)": rerr}


def function_reads():
    return [index for index, _a, _b in seq.expected_reads(*seq.function_programme())]


def test_function_counts_every_correct_read(tmp_path):
    path = write_table(tmp_path / "f.dat", function_waves())
    assert figures.figures("function", path) == {"bits_read_correctly": 32, "rdata_correct": 32}


def test_function_swapped_outputs_read_nothing(tmp_path):
    waves = function_waves()
    waves["v(dout)"], waves["v(doutb)"] = waves["v(doutb)"], waves["v(dout)"]
    path = write_table(tmp_path / "f.dat", waves)
    assert figures.figures("function", path)["bits_read_correctly"] == 0


def test_function_one_wrong_read_is_counted_out(tmp_path):
    path = write_table(tmp_path / "f.dat", function_waves(flip=function_reads()[7]))
    assert figures.figures("function", path)["bits_read_correctly"] == 31


def test_function_registered_data_is_counted_apart(tmp_path):
    path = write_table(tmp_path / "f.dat", function_waves(registered_flip=function_reads()[3]))
    assert figures.figures("function", path) == {"bits_read_correctly": 32, "rdata_correct": 31}


def test_function_read_error_flag_counts_the_read_out(tmp_path):
    path = write_table(tmp_path / "f.dat", function_waves(error_at=function_reads()[0]))
    assert figures.figures("function", path)["rdata_correct"] == 31


def test_function_inverted_registered_data_reads_nothing(tmp_path):
    waves = function_waves()
    waves["v(rdata_seq)"] = np.where(waves["time"] >= (seq.end_ns(function_reads()[0]) + 2.9) * NS,
                                     VDDS - waves["v(rdata_seq)"], 0.0)
    path = write_table(tmp_path / "f.dat", waves)
    assert figures.figures("function", path)["rdata_correct"] == 0


def test_function_truncated_run_fails(tmp_path):
    waves = function_waves()
    keep = waves["time"] < 200 * NS
    path = write_table(tmp_path / "f.dat", {name: wave[keep] for name, wave in waves.items()})
    with pytest.raises(figures.FigureError):
        figures.figures("function", path)


def test_function_without_registered_data_fails(tmp_path):
    waves = function_waves()
    del waves["v(rdata_seq)"]
    path = write_table(tmp_path / "f.dat", waves)
    with pytest.raises(figures.FigureError):
        figures.figures("function", path)


# ------------------------------------------------------------------------------
# Read bench
# ------------------------------------------------------------------------------

# The word line opens this long after the access window opens, and the
# precharge is released (PCHB at 90%) PCH_BEFORE_WL before it reaches 10%.
WL_RISE = seq.WORD_LINE_OPENS_NS * NS + 0.5 * NS
PCH_BEFORE_WL = 0.3 * NS


def read_waves(accesses_ns, splits_v, wrong_output=False, pch_late=None):
    """Two writes and two reads of 0 then 1 with the given access times and splits.

    pch_late delays the precharge release of one operation by 0.5 ns.
    """
    operations, initial = seq.read_programme()
    time = grid(seq.stop_ns(operations))
    word_line = np.zeros_like(time)
    pchb = np.zeros_like(time)
    dout = np.full_like(time, VDDA)
    doutb = np.full_like(time, VDDA)
    bl = np.full_like(time, VDDA)
    blb = np.full_like(time, VDDA)
    saeh = np.zeros_like(time)
    sae = np.zeros_like(time)
    for index in range(len(operations)):
        rise = seq.access_phase_ns(index) * NS + LAG + WL_RISE
        # WL reaches 10% 20 ps after its ramp starts, PCHB 90% 45 ps after its own.
        word_line += (ramp(time, rise - 25e-12, 0, VDDA)
                      - ramp(time, seq.sense_phase_ns(index) * NS + LAG + WL_RISE, 0, VDDA))
        release = rise - 20e-12 - PCH_BEFORE_WL - 45e-12 + 0.5 * NS * (index == pch_late)
        pchb += ramp(time, release, 0, VDDA) - ramp(time, seq.end_ns(index) * NS + LAG, 0, VDDA)
    reads = seq.expected_reads(operations, initial)
    assert [bit for _i, _a, bit in reads] == [0, 1]
    for (index, _address, bit), access, split in zip(reads, accesses_ns, splits_v):
        rise = seq.access_phase_ns(index) * NS + LAG + WL_RISE
        out = rise + access * NS
        falling = (time >= out) & (time < seq.end_ns(index) * NS + LAG + 0.2 * NS)
        if wrong_output:
            bit ^= 1
        (dout if bit == 0 else doutb)[falling] = 0.0
        enable = seq.sense_phase_ns(index) * NS + LAG + 0.1 * NS
        reset = seq.end_ns(index) * NS + LAG
        saeh += ramp(time, enable - 25e-12, 0, VDDS) - ramp(time, reset, 0, VDDS)
        sae += ramp(time, enable - 75e-12, 0, VDDA) - ramp(time, reset, 0, VDDA)
        window = (time >= rise) & (time < seq.end_ns(index) * NS)
        (bl if bit == 0 else blb)[window] = VDDA - split
    return {"time": time, "v(vdda)": np.full_like(time, VDDA), "v(vdds)": np.full_like(time, VDDS),
            f"v(wl{seq.PROBE_ADDRESS})": word_line, "v(dout)": dout, "v(doutb)": doutb,
            "v(xcol.bl)": bl, "v(xcol.blb)": blb, "v(xcol.saeh)": saeh, "v(sae)": sae,
            "v(pchb)": pchb, "v(clk_src)": clock_wave(time)}


def clock_wave(time):
    """The bench clock: rising at every period, falling half a period later,
    with 50 ps edges, so each rising edge crosses half VDDS 25 ps in."""
    phase = np.mod(time, seq.PERIOD_NS * NS)
    half, edge = seq.PERIOD_NS / 2 * NS, seq.EDGE_NS * NS
    return VDDS * (np.clip(phase / edge, 0, 1) - np.clip((phase - half) / edge, 0, 1))


@pytest.mark.parametrize("accesses, splits", [((1.5, 2.5), (0.3, 0.8)), ((2.5, 1.5), (0.8, 0.3))])
def test_read_takes_slowest_access_and_smallest_split(tmp_path, accesses, splits):
    path = write_table(tmp_path / "r.dat", read_waves(accesses, splits))
    values = figures.figures("read", path)
    assert values["access_ns"] == pytest.approx(2.5, abs=0.02)
    assert values["split_mv"] == pytest.approx(300, abs=1)
    # WL 50% is WL_RISE after the access window opens and SAE 50% 0.05 ns
    # after the sense window, two periods on.
    sense = 2.5 - (seq.PERIOD_NS + 0.05 - WL_RISE / NS)
    assert values["sense_ns"] == pytest.approx(sense, abs=0.02)
    assert values["pch_wl_gap_ns"] == pytest.approx(0.3, abs=0.02)
    # DOUT falls LAG + WL_RISE + 2.5 ns after the A edge, whose 50% point is
    # 25 ps after it starts.
    latency = (LAG + WL_RISE) / NS + 2.5 - seq.EDGE_NS / 2
    assert values["clock_to_dout_ns"] == pytest.approx(latency, abs=0.02)


def test_read_latency_counts_from_the_rising_edge(tmp_path):
    # With the clock inverted its first rising edge in the window comes half
    # a period before the one that opens A.
    waves = read_waves((2.0, 2.0), (0.5, 0.5))
    latency = figures.figures("read", write_table(tmp_path / "r.dat", waves))["clock_to_dout_ns"]
    waves["v(clk_src)"] = VDDS - waves["v(clk_src)"]
    inverted = figures.figures("read", write_table(tmp_path / "i.dat", waves))["clock_to_dout_ns"]
    assert inverted == pytest.approx(latency + seq.PERIOD_NS / 2, abs=0.02)


def test_read_without_clock_fails(tmp_path):
    waves = read_waves((2.0, 2.0), (0.5, 0.5))
    del waves["v(clk_src)"]
    with pytest.raises(figures.FigureError):
        figures.figures("read", write_table(tmp_path / "r.dat", waves))


@pytest.mark.parametrize("late", [0, 3])
def test_read_gap_takes_the_latest_release_of_any_operation(tmp_path, late):
    path = write_table(tmp_path / "r.dat", read_waves((2.0, 2.0), (0.5, 0.5), pch_late=late))
    # A release 0.5 ns later turns the 0.3 ns gap into an overlap.
    assert figures.figures("read", path)["pch_wl_gap_ns"] == pytest.approx(-0.2, abs=0.02)


def test_read_without_precharge_probe_fails(tmp_path):
    waves = read_waves((2.0, 2.0), (0.5, 0.5))
    del waves["v(pchb)"]
    with pytest.raises(figures.FigureError):
        figures.figures("read", write_table(tmp_path / "r.dat", waves))


def test_read_split_of_wrong_sign_is_negative(tmp_path):
    waves = read_waves((2.0, 2.0), (0.5, 0.5))
    waves["v(xcol.bl)"], waves["v(xcol.blb)"] = waves["v(xcol.blb)"], waves["v(xcol.bl)"]
    values = figures.figures("read", write_table(tmp_path / "r.dat", waves))
    assert values["split_mv"] == pytest.approx(-500, abs=1)


def test_read_wrong_output_is_no_figure(tmp_path):
    path = write_table(tmp_path / "r.dat", read_waves((2.0, 2.0), (0.5, 0.5), wrong_output=True))
    with pytest.raises(figures.FigureError):
        figures.figures("read", path)


# ------------------------------------------------------------------------------
# Write bench
# ------------------------------------------------------------------------------

def write_waves(operations, flips):
    """Word line and cell nodes of the probe cell, flipping flips[k] ns after WL of write k."""
    time = grid(seq.stop_ns(operations))
    word_line = np.zeros_like(time)
    q = np.zeros_like(time)
    for index, (operation, flip) in enumerate(zip(operations, flips)):
        rise = seq.access_phase_ns(index) * NS + LAG + 0.1 * NS
        word_line += (ramp(time, rise - 25e-12, 0, VDDA)
                      - ramp(time, seq.sense_phase_ns(index) * NS + LAG, 0, VDDA))
        target = VDDA if operation.data else 0.0
        centre = rise + flip * NS
        after = time >= centre - 50e-12
        q[after] = ramp(time[after], centre - 50e-12, VDDA - target, target, 100e-12)
    return {"time": time, "v(vdda)": np.full_like(time, VDDA), f"v(wl{seq.PROBE_ADDRESS})": word_line,
            f"v(xcol.xc{seq.PROBE_ADDRESS}.q)": q, f"v(xcol.xc{seq.PROBE_ADDRESS}.qb)": VDDA - q}


@pytest.mark.parametrize("flips", [(0.4, 0.9), (0.9, 0.4)])
def test_write_takes_slowest_flip(tmp_path, flips):
    operations, _initial = seq.write_programme()
    columns = write_waves(operations, flips)
    values = figures.figures("write", write_table(tmp_path / "w.dat", columns))
    assert values["write_ns"] == pytest.approx(0.9, abs=0.02)


def test_write_reads_extracted_probe_names(tmp_path):
    operations, _initial = seq.write_programme()
    columns = write_waves(operations, (0.4, 0.9))
    cell = f"xcol.xc{seq.PROBE_ADDRESS}"
    columns[f"v({cell}_q)"] = columns.pop(f"v({cell}.q)")
    columns[f"v({cell}_qb)"] = columns.pop(f"v({cell}.qb)")
    values = figures.figures("write", write_table(tmp_path / "w.dat", columns))
    assert values["write_ns"] == pytest.approx(0.9, abs=0.02)


def test_extracted_name_keeps_the_bench_level():
    assert figures.extracted_name("v(xcol.xc15.q)") == "v(xcol.xc15_q)"
    assert figures.extracted_name("v(xcol.bl)") == "v(xcol.bl)"
    assert figures.extracted_name("i(vdda)") == "i(vdda)"


def test_write_that_never_flips_fails(tmp_path):
    operations, _initial = seq.write_programme()
    time = grid(seq.stop_ns(operations))
    word_line = ramp(time, seq.access_phase_ns(0) * NS + LAG + 0.1 * NS, 0, VDDA)
    columns = {"time": time, "v(vdda)": np.full_like(time, VDDA), f"v(wl{seq.PROBE_ADDRESS})": word_line,
               f"v(xcol.xc{seq.PROBE_ADDRESS}.q)": np.zeros_like(time),
               f"v(xcol.xc{seq.PROBE_ADDRESS}.qb)": np.full_like(time, VDDA)}
    with pytest.raises(figures.FigureError):
        figures.figures("write", write_table(tmp_path / "w.dat", columns))


# ------------------------------------------------------------------------------
# Energy and leakage benches
# ------------------------------------------------------------------------------

def energy_waves(single_ua, follower_ua, first_higher=True):
    """Supply currents of the energy programme, a constant VDDA current over
    each counted window: single_ua over a single read's two slots, and
    follower_ua over one slot of a read that follows a read. The other read
    of each kind draws 10 uA less, the second one unless first_higher is
    false."""
    operations, _initial = seq.energy_programme()
    time = grid(seq.stop_ns(operations))
    vdda_current = np.zeros_like(time)
    wlb_current = np.zeros_like(time)
    less = (0, 10) if first_higher else (10, 0)
    counted = [(index, 2, single_ua - drop) for index, drop in zip(seq.SINGLE_READS, less)]
    counted += [(index, 1, follower_ua - drop) for index, drop in zip(seq.BACK_TO_BACK_READS, less)]
    for index, slots, microamps in counted:
        start = seq.access_phase_ns(index) * NS + LAG
        stop = seq.access_phase_ns(index + slots) * NS + LAG
        vdda_current[(time >= start) & (time <= stop)] = -microamps * 1e-6
        # WLB gives up 10 fC as it falls in A and takes 10 fC back as it
        # rises in S; only the inflow is drawn from a supply.
        falling = (time >= start) & (time < start + 1 * NS)
        sense = seq.sense_phase_ns(index) * NS + LAG
        rising = (time >= sense) & (time < sense + 1 * NS)
        wlb_current[falling] = -10e-6
        wlb_current[rising] = 10e-6
    # The word-line rail delivers 2 uA and the sense rail 5 uA throughout.
    return {"time": time, "v(vdda)": np.full_like(time, 1.4), "v(vddw)": np.full_like(time, 1.4),
            "v(vdds)": np.full_like(time, 1.8), "i(vdda)": vdda_current,
            "i(vddw)": np.full_like(time, -2e-6), "i(vdds)": np.full_like(time, -5e-6),
            figures.WLB_CURRENT: wlb_current}


def read_pj(vdda_ua, slots):
    """Energy of a window of slots operations at vdda_ua on VDDA, 2 uA on
    VDDW and 5 uA on VDDS, with 10 fC into WLB at 1.4 V."""
    seconds = slots * seq.OPERATION_NS * NS
    return seconds * ((vdda_ua + 2) * 1e-6 * 1.4 + 5e-6 * 1.8) * 1e12 + 0.014


def test_energy_programme_counts_whole_reads():
    operations, _initial = seq.energy_programme()
    for index in seq.SINGLE_READS:
        assert [op.kind for op in operations[index - 1:index + 2]] == ["write", "read", "idle"]
    for index in seq.BACK_TO_BACK_READS:
        assert [op.kind for op in operations[index - 1:index + 1]] == ["read", "read"]


def test_energy_of_a_single_read_spans_the_idle_slot(tmp_path):
    values = figures.figures("energy", write_table(tmp_path / "e.dat", energy_waves(30, 5)))
    assert seq.OPERATION_NS == 8.0
    # 16 ns at 30 uA on VDDA, 2 uA on VDDW and 5 uA on VDDS, and 10 fC into
    # WLB: 0.8748 pJ. A window of one slot would read 0.4374 pJ.
    assert values["single_read_pj"] == pytest.approx(read_pj(30, 2), rel=0.01)
    assert values["single_read_pj"] == pytest.approx(0.8748, rel=0.01)
    assert values["read_pj"] == pytest.approx(values["single_read_pj"])
    assert values["vdda_fc"] == pytest.approx(480.0, rel=0.01)
    assert values["vddw_fc"] == pytest.approx(32.0, rel=0.01)
    assert values["vdds_fc"] == pytest.approx(80.0, rel=0.01)
    assert values["wlb_fc"] == pytest.approx(10.0, rel=0.02)


@pytest.mark.parametrize("follower_ua", [100, 110])
def test_energy_takes_the_costlier_way_of_counting(tmp_path, follower_ua):
    values = figures.figures("energy", write_table(tmp_path / "e.dat", energy_waves(30, follower_ua)))
    assert values["back_to_back_read_pj"] == pytest.approx(read_pj(follower_ua, 1), rel=0.01)
    assert values["read_pj"] == pytest.approx(read_pj(follower_ua, 1), rel=0.01)
    assert values["vdda_fc"] == pytest.approx(8 * follower_ua, rel=0.01)


@pytest.mark.parametrize("first_higher", [True, False])
def test_energy_takes_the_costlier_read_of_each_kind(tmp_path, first_higher):
    values = figures.figures("energy", write_table(tmp_path / "e.dat", energy_waves(30, 100, first_higher)))
    assert values["single_read_pj"] == pytest.approx(read_pj(30, 2), rel=0.01)
    assert values["back_to_back_read_pj"] == pytest.approx(read_pj(100, 1), rel=0.01)


def test_energy_with_a_changed_programme_fails(tmp_path, monkeypatch):
    path = write_table(tmp_path / "e.dat", energy_waves(30, 100))
    monkeypatch.setattr(seq, "SINGLE_READS", (2, 6))
    with pytest.raises(figures.FigureError):
        figures.figures("energy", path)


def test_energy_without_wlb_probe_fails(tmp_path):
    columns = energy_waves(30, 100)
    del columns[figures.WLB_CURRENT]
    with pytest.raises(figures.FigureError):
        figures.figures("energy", write_table(tmp_path / "e.dat", columns))


def test_energy_cut_short_fails(tmp_path):
    columns = energy_waves(30, 100)
    keep = columns["time"] < seq.access_phase_ns(seq.BACK_TO_BACK_READS[-1]) * NS
    columns = {name: values[keep] for name, values in columns.items()}
    with pytest.raises(figures.FigureError):
        figures.figures("energy", write_table(tmp_path / "e.dat", columns))


def test_leakage_sums_three_rails(tmp_path):
    time = grid(seq.IDLE_NS)
    columns = {"time": time, "i(vdda)": np.full_like(time, -20e-9), "i(vddw)": np.full_like(time, -3e-9),
               "i(vdds)": np.full_like(time, -7e-9)}
    values = figures.figures("leakage", write_table(tmp_path / "l.dat", columns))
    assert values["standby_na"] == pytest.approx(30.0, rel=1e-3)


# ------------------------------------------------------------------------------
# Sleep and power-up benches
# ------------------------------------------------------------------------------

# The sleep run is long, so its waveforms are written on the sleep bench's
# own 50 ps grid.
SLEEP_STEP = 50e-12

# Current of each supply held at V_RET over the last quarter of the hold (nA).
HOLD_NA = {"i(vdda)": 0.6, "i(vddw)": 0.2, "i(vbuf)": 0.3, "i(vret)": 0.1}


def sleep_waves(bumps=(), flip=None, hold_na=HOLD_NA, third_share=1.05):
    """A clean sleep run at 1.32 V: reads after the sleep, word lines pulsed
    full in every read, and bumps (address, volts, ns after sleep start) on
    word lines. hold_na gives each supply's current in the last quarter of
    the hold, the third quarter draws third_share times as much, and the
    first half ten times as much.
    """
    operations, initial = seq.sleep_programme()
    time = grid(seq.stop_ns(operations), SLEEP_STEP)
    start = seq.sleep_start_ns()
    vdda = np.full_like(time, VDDA)
    held = (time >= seq.sleep_event_ns("vdda_down") * NS) & (time < seq.sleep_event_ns("vdda_up") * NS)
    vdda[held] = seq.RETENTION_V
    vdds = np.full_like(time, VDDS)
    vdds[(time >= seq.sleep_event_ns("vdds_down") * NS) & (time < seq.sleep_event_ns("vdds_up") * NS)] = 0
    dout, doutb = np.full_like(time, VDDA), np.full_like(time, VDDA)
    rdata, rerr = np.zeros_like(time), np.zeros_like(time)
    word_lines = {name: np.zeros_like(time) for name in figures.WORD_LINES}
    for index, address, bit in seq.expected_reads(operations, initial):
        opened = (time >= seq.access_phase_ns(index) * NS + LAG) & (time < seq.sense_phase_ns(index) * NS)
        word_lines[f"v(wl{address})"][opened] = VDDA
        if index == flip:
            bit ^= 1
        inside = (time >= seq.sense_phase_ns(index) * NS + LAG) & (time < seq.end_ns(index) * NS + 0.2 * NS)
        (dout if bit == 0 else doutb)[inside] = 0.0
        after = time >= (seq.end_ns(index) + seq.PERIOD_NS + 0.9) * NS
        rdata[after] = VDDS * bit
    for address, volts, at_ns in bumps:
        word_lines[f"v(wl{address})"][np.abs(time - (start + at_ns) * NS) < 1 * NS] = volts
    hold_end = seq.sleep_event_ns("vdda_up") * NS
    quarter = seq.RETENTION_HOLD_NS / 4 * NS
    first = (time >= hold_end - 4 * quarter) & (time < hold_end - 2 * quarter)
    third = (time >= hold_end - 2 * quarter) & (time < hold_end - quarter)
    last = (time >= hold_end - quarter) & (time <= hold_end)
    waves = {"time": time, "v(vdda)": vdda, "v(vdds)": vdds, "v(dout)": dout, "v(doutb)": doutb,
             "v(rdata_seq)": rdata, "v(rerr_seq)": rerr}
    for name, amps in hold_na.items():
        current = np.zeros_like(time)
        current[first], current[third], current[last] = (-10 * amps * 1e-9, -third_share * amps * 1e-9,
                                                         -amps * 1e-9)
        waves[name] = current
    waves.update(word_lines)
    return waves


def test_sleep_counts_reads_and_sums_every_retention_supply(tmp_path):
    values = figures.figures("sleep", write_table(tmp_path / "s.dat", sleep_waves()))
    assert values["bits_read_correctly"] == 16
    assert values["rdata_correct"] == 16
    assert values["retention_na"] == pytest.approx(1.2, rel=0.01)
    assert values["retention_vdda_na"] == pytest.approx(0.6, rel=0.01)
    assert values["retention_vddw_na"] == pytest.approx(0.2, rel=0.01)
    assert values["retention_vbuf_na"] == pytest.approx(0.3, rel=0.01)
    assert values["retention_vret_na"] == pytest.approx(0.1, rel=0.01)
    assert values["retention_settled_pct"] == pytest.approx(5.0, abs=0.1)
    # The reads open every word line to VDDA outside the sleep.
    assert values["wordline_peak_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("share", [1.25, 0.75])
def test_sleep_settling_counts_a_change_either_way(tmp_path, share):
    values = figures.figures("sleep", write_table(tmp_path / "s.dat", sleep_waves(third_share=share)))
    assert values["retention_settled_pct"] == pytest.approx(25.0, abs=0.2)
    assert values["retention_na"] == pytest.approx(1.2, rel=0.01)


def test_sleep_without_current_in_the_last_quarter_fails(tmp_path):
    waves = sleep_waves(hold_na={name: 0.0 for name in HOLD_NA})
    with pytest.raises(figures.FigureError):
        figures.figures("sleep", write_table(tmp_path / "s.dat", waves))


def test_sleep_current_into_the_rails_keeps_its_sign(tmp_path):
    hold = {"i(vdda)": 0.2, "i(vddw)": 0.1, "i(vbuf)": -0.8, "i(vret)": 0.0}
    values = figures.figures("sleep", write_table(tmp_path / "s.dat", sleep_waves(hold_na=hold)))
    assert values["retention_na"] == pytest.approx(-0.5, rel=0.01)
    assert values["retention_vbuf_na"] == pytest.approx(-0.8, rel=0.01)
    assert values["retention_settled_pct"] == pytest.approx(5.0, abs=0.1)


def test_sleep_without_a_retention_supply_fails(tmp_path):
    waves = sleep_waves()
    del waves["i(vret)"]
    with pytest.raises(figures.FigureError):
        figures.figures("sleep", write_table(tmp_path / "s.dat", waves))


# A line at 10% of the rail at the same instant: 0.055 V in the hold at
# 0.55 V, or 0.132 V before it at 1.32 V, each beside one at 5%.
@pytest.mark.parametrize("bumps", [((3, 0.055, 1000.0), (12, 0.066, 3.5)),
                                   ((3, 0.132, 3.5), (12, 0.0275, 1000.0))])
def test_sleep_word_line_peak_is_taken_against_the_rail_at_that_instant(tmp_path, bumps):
    values = figures.figures("sleep", write_table(tmp_path / "s.dat", sleep_waves(bumps)))
    assert values["wordline_peak_pct"] == pytest.approx(10.0, abs=0.01)


def test_sleep_word_line_before_the_sleep_is_not_counted(tmp_path):
    waves = sleep_waves(bumps=((5, 0.3, -20.0),))
    assert figures.figures("sleep", write_table(tmp_path / "s.dat", waves))["wordline_peak_pct"] == 0


def test_sleep_wrong_read_is_counted_out(tmp_path):
    reads = [index for index, _a, _b in seq.expected_reads(*seq.sleep_programme())]
    values = figures.figures("sleep", write_table(tmp_path / "s.dat", sleep_waves(flip=reads[4])))
    assert values["bits_read_correctly"] == 15


def test_sleep_without_word_lines_fails(tmp_path):
    waves = sleep_waves()
    del waves["v(wl9)"]
    with pytest.raises(figures.FigureError):
        figures.figures("sleep", write_table(tmp_path / "s.dat", waves))


# The write that SLP blocks, and VDDA over it, lowered so that a share of the
# run's highest rail reads apart from a share of the rail at the instant.
BLOCKED = seq.POWER_UP_SLOTS
RAIL_IN_WRITE = 1.2


def power_up_waves(ramp_bump_v=0.2, up_bump_v=0.03, static_na=20.0, enables=(), blocked_ua=(0.3, 0.1)):
    """A power-up run to 1.5 V. enables holds bumps (vector, volts, ns after
    the edge that opens the blocked write's A). blocked_ua gives VDDA and
    VDDW current from that edge, lagged, to the fall of SLP; the run draws
    1 uA from VDDA elsewhere.
    """
    events = seq.POWER_UP_EVENTS_NS
    time = grid(seq.POWER_UP_NS)
    vdda = ramp(time, events["vdda_up"] * NS, 0.0, 1.5, seq.SUPPLY_RAMP_NS * NS)
    access = seq.access_phase_ns(BLOCKED) * NS
    end = seq.end_ns(BLOCKED) * NS
    vdda[(time >= access) & (time <= end + LAG + 0.5 * NS)] = RAIL_IN_WRITE
    word_lines = {name: np.zeros_like(time) for name in figures.WORD_LINES}
    middle = (events["vdda_up"] + seq.SUPPLY_RAMP_NS / 2) * NS
    word_lines["v(wl2)"][np.abs(time - middle) < 1 * NS] = ramp_bump_v
    word_lines["v(wl14)"][np.abs(time - (events["slp_fall"] + 2) * NS) < 1 * NS] = up_bump_v
    current = np.full_like(time, -1e-6)
    static = (time >= events["static_from"] * NS) & (time <= events["static_to"] * NS)
    current[static] = -static_na * 1e-9
    word_line_current = np.zeros_like(time)
    blocked = (time >= access + LAG) & (time <= events["slp_fall"] * NS)
    current[blocked] = -blocked_ua[0] * 1e-6
    word_line_current[blocked] = -blocked_ua[1] * 1e-6
    waves = {"time": time, "v(vdda)": vdda, "v(we)": np.zeros_like(time), "v(sae)": np.zeros_like(time),
             "i(vdda)": current, "i(vddw)": word_line_current}
    waves.update(word_lines)
    for name, volts, at_ns in enables:
        waves[name][np.abs(time - access - at_ns * NS) < 0.2 * NS] = volts
    return waves


def test_power_up_parts_the_ramp_from_the_rail_up(tmp_path):
    values = figures.figures("power_up", write_table(tmp_path / "p.dat", power_up_waves()))
    assert values["wordline_peak_pct"] == pytest.approx(2.0, abs=0.01)
    assert values["ramp_wordline_mv"] == pytest.approx(200.0, abs=0.1)
    assert values["static_ua"] == pytest.approx(0.02, rel=0.01)


def test_power_up_word_line_at_the_rail_is_counted(tmp_path):
    waves = power_up_waves(up_bump_v=1.5)
    assert figures.figures("power_up", write_table(tmp_path / "p.dat", waves))["wordline_peak_pct"] == 100


def test_power_up_blocked_write_against_the_rail_at_the_instant(tmp_path):
    waves = power_up_waves(enables=(("v(we)", 0.12, 0.8),))
    values = figures.figures("power_up", write_table(tmp_path / "p.dat", waves))
    assert seq.power_up_programme()[0][BLOCKED].kind == "write"
    assert values["blocked_enable_peak_pct"] == pytest.approx(10.0, abs=0.01)
    assert values["blocked_write_ua"] == pytest.approx(0.4, rel=0.01)


@pytest.mark.parametrize("levels", [(0.06, 0.12), (0.12, 0.06)])
def test_power_up_blocked_enable_peak_is_the_higher_of_we_and_sae(tmp_path, levels):
    # WE early in A, SAE late in S2
    enables = (("v(we)", levels[0], 0.8), ("v(sae)", levels[1], 6.3))
    values = figures.figures("power_up", write_table(tmp_path / "p.dat", power_up_waves(enables=enables)))
    assert values["blocked_enable_peak_pct"] == pytest.approx(10.0, abs=0.01)


def test_power_up_enable_outside_the_blocked_write_is_not_counted(tmp_path):
    # WE before the lagged A edge, SAE after SLP falls
    after = seq.OPERATION_NS + seq.PHASE_LAG_NS + 0.3
    enables = (("v(we)", RAIL_IN_WRITE, 0.2), ("v(sae)", RAIL_IN_WRITE, after))
    values = figures.figures("power_up", write_table(tmp_path / "p.dat", power_up_waves(enables=enables)))
    assert values["blocked_enable_peak_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("missing", ["v(we)", "v(sae)", "i(vddw)"])
def test_power_up_without_an_enable_or_rail_current_fails(tmp_path, missing):
    waves = power_up_waves()
    del waves[missing]
    with pytest.raises(figures.FigureError):
        figures.figures("power_up", write_table(tmp_path / "p.dat", waves))


def test_power_up_blocked_write_current_is_the_highest_drawn(tmp_path):
    # 1.6 uA more for 2 ns late in S2, where the lagged phases still act,
    # beside the 0.4 uA drawn through the rest of the window.
    waves = power_up_waves()
    extra = np.abs(waves["time"] - (seq.end_ns(BLOCKED) + 0.5) * NS) < 1.0 * NS
    waves["i(vddw)"][extra] = -1.7e-6
    values = figures.figures("power_up", write_table(tmp_path / "p.dat", waves))
    assert values["blocked_write_ua"] == pytest.approx(2.0, rel=0.01)


def test_power_up_blocked_write_current_is_averaged_over_a_nanosecond(tmp_path):
    # 10 uA more for 0.1 ns adds 1 uA to the 0.4 uA over the nanosecond.
    waves = power_up_waves()
    spike = np.abs(waves["time"] - (seq.sense_phase_ns(BLOCKED) + 1.0) * NS) < 0.05 * NS
    waves["i(vdda)"][spike] -= 10e-6
    values = figures.figures("power_up", write_table(tmp_path / "p.dat", waves))
    assert values["blocked_write_ua"] == pytest.approx(1.4, rel=0.02)


def test_power_up_current_into_the_rails_reads_negative(tmp_path):
    values = figures.figures("power_up", write_table(tmp_path / "p.dat",
                                                     power_up_waves(blocked_ua=(-0.3, -0.1))))
    assert values["blocked_write_ua"] == pytest.approx(-0.4, rel=0.01)


def test_power_up_run_ending_inside_the_blocked_write_fails(tmp_path):
    waves = power_up_waves(enables=(("v(we)", 0.12, 0.8),))
    keep = waves["time"] < (seq.sense_phase_ns(BLOCKED) + 1) * NS
    waves = {name: wave[keep] for name, wave in waves.items()}
    with pytest.raises(figures.FigureError):
        figures.figures("power_up", write_table(tmp_path / "p.dat", waves))
    start, stop = figures.blocked_write_window()
    with pytest.raises(figures.FigureError):
        figures.peak_share_pct(waves, figures.ENABLES, start, stop)
    with pytest.raises(figures.FigureError):
        figures.peak_current(waves, start, stop)


def test_power_up_blocked_write_with_the_rail_down_fails(tmp_path):
    waves = power_up_waves()
    waves["v(vdda)"][waves["time"] >= seq.access_phase_ns(BLOCKED) * NS] = 0.0
    with pytest.raises(figures.FigureError):
        figures.figures("power_up", write_table(tmp_path / "p.dat", waves))


def test_power_up_without_rail_ramp_fails(tmp_path):
    waves = power_up_waves()
    waves["v(vdda)"] = np.zeros_like(waves["time"])
    with pytest.raises(figures.FigureError):
        figures.figures("power_up", write_table(tmp_path / "p.dat", waves))


# ------------------------------------------------------------------------------
# Broken input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["garbled_number.dat", "no_header.dat", "short_row.dat"])
def test_garbled_files_fail(case):
    with pytest.raises(figures.FigureError):
        figures.figures("leakage", CASES / case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.figures("read", tmp_path / "absent.dat")


def test_missing_column_fails(tmp_path):
    time = grid(seq.IDLE_NS)
    path = write_table(tmp_path / "l.dat", {"time": time, "i(vdda)": np.zeros_like(time)})
    with pytest.raises(figures.FigureError):
        figures.figures("leakage", path)


def test_command_exits_non_zero_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "kalsa.figures", "read", str(tmp_path / "absent.dat")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
