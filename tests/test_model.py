# ==============================================================================
# test_model.py  Error model on discharges with known answers
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kalsa import model

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
FF = 1e-15
UA = 1e-6


def flat_cell(current_of_word, word_axis, bit_axis=np.array([-0.2, 0.0, 0.5, 1.0, 1.6])):
    """A cell whose BL current depends on the word line only; BLB draws nothing."""
    low = np.array([[current_of_word(word)] * len(bit_axis) for word in word_axis])
    return model.CellTable(np.asarray(word_axis), bit_axis, low, bit_axis, np.zeros_like(low))


def lines_for(cell, word_line, cap_ff=20.0, coupling_ff=0.0, start=1.0):
    return model.Bitlines(cell, word_line, model.constant(cap_ff * FF, -1, 2), model.constant(cap_ff * FF, -1, 2),
                          model.constant(coupling_ff * FF, -1, 2), 0.0, start, start)


# ------------------------------------------------------------------------------
# Known discharges
# ------------------------------------------------------------------------------

def test_constant_current_into_known_capacitance_is_a_linear_ramp():
    cell = flat_cell(lambda word: 10 * UA, [0.0, 1.0])
    lines = lines_for(cell, model.constant(1.0, -1, 1))
    time, low, high = model.integrate(lines, 1.0 * NS)
    # 10 uA for 1 ns on 20 fF is 0.5 V.
    assert low[-1] == pytest.approx(0.5, abs=1e-3)
    assert np.interp(0.5 * NS, time, low) == pytest.approx(0.75, abs=1e-3)
    assert high[-1] == pytest.approx(1.0, abs=1e-9)


def test_ramped_word_line_follows_the_closed_form():
    gain, threshold, slope, cap = 20 * UA, 0.4, 1.2e9, 20 * FF
    words = np.linspace(0.0, 1.2, 25)
    cell = flat_cell(lambda word: gain * max(word - threshold, 0.0), words)
    ramp = model.Curve(np.array([-1 * NS, 0.0, 1.0 * NS, 2 * NS]), np.array([0.0, 0.0, 1.2, 1.2]))
    time, low, _high = model.integrate(lines_for(cell, ramp), 1.0 * NS)
    # I = k (s t - Vt) from t0 = Vt / s, so dV = k s (t - t0)^2 / (2 C).
    start = threshold / slope
    expected = 1.0 - gain * slope * (1.0 * NS - start) ** 2 / (2 * cap)
    assert low[-1] == pytest.approx(expected, abs=2e-3)
    step = 1.0 - gain * (1.2 - threshold) * 1.0 * NS / cap
    assert abs(low[-1] - step) > 0.3


def test_word_line_below_threshold_draws_nothing():
    cell = flat_cell(lambda word: 20 * UA * max(word - 0.4, 0.0), np.linspace(0, 1.2, 25))
    _time, low, _high = model.integrate(lines_for(cell, model.constant(0.3, -1, 2)), 1.0 * NS)
    assert low[-1] == pytest.approx(1.0, abs=1e-9)


def test_coupling_pulls_the_high_line_down_by_the_charge_share():
    cell = flat_cell(lambda word: 10 * UA, [0.0, 1.0])
    lines = lines_for(cell, model.constant(1.0, -1, 2), cap_ff=20.0, coupling_ff=5.0)
    _time, low, high = model.integrate(lines, 1.0 * NS)
    # BLB floats, so it moves by C_c / (C_BLB + C_c) of the BL swing.
    drop_low = 1.0 - low[-1]
    assert 1.0 - high[-1] == pytest.approx(drop_low * 5 / 25, rel=1e-3)
    assert high[-1] < 1.0


def test_scale_spreads_the_stored_zero_side_only():
    cell = flat_cell(lambda word: 10 * UA, [0.0, 1.0])
    _time, low, high = model.integrate(lines_for(cell, model.constant(1.0, -1, 2)), 1.0 * NS,
                                       np.array([0.5, 1.0, 2.0]))
    assert low[-1] == pytest.approx([0.75, 0.5, 0.0], abs=1e-3)
    assert high[-1] == pytest.approx([1.0, 1.0, 1.0])


def test_capacitance_from_a_current_step():
    time = np.linspace(0, 1 * NS, 201)
    volts = 1.2 - 30 * UA * time / (25 * FF)
    cap = model.capacitance_from_step(time, volts, np.full_like(time, 30 * UA), (0.1, 1.1))
    assert cap(0.6) == pytest.approx(25 * FF, rel=0.01)
    with pytest.raises(model.ModelError):
        model.capacitance_from_step(time, volts, np.full_like(time, 30 * UA), (-0.5, 1.1))


def test_coupling_from_a_ramp():
    time = np.linspace(0, 1 * NS, 201)
    driven = 1.4 - 1.4 * time / NS
    held = np.full_like(time, 3 * FF * 1.4 / NS)
    assert model.coupling_from_ramp(time, driven, held, (0.1, 1.3))(0.7) == pytest.approx(3 * FF, rel=0.01)


# ------------------------------------------------------------------------------
# Worst picks, both orders
# ------------------------------------------------------------------------------

def test_split_error_is_in_percent_of_the_extracted_split():
    errors = model.split_errors({"100 ps": 0.055, "sense enable": 1.0}, {"100 ps": 0.050, "sense enable": 1.25})
    assert errors["100 ps"] == pytest.approx(10.0)
    assert errors["sense enable"] == pytest.approx(20.0)


@pytest.mark.parametrize("order", [["100 ps", "200 ps", "400 ps", "sense enable"],
                                   ["sense enable", "400 ps", "200 ps", "100 ps"]])
def test_worst_error_is_the_largest_in_either_order(order):
    values = {"100 ps": 3.0, "200 ps": 14.0, "400 ps": 2.0, "sense enable": 9.0}
    worst, where = model.worst_error({name: values[name] for name in order})
    assert (worst, where) == (14.0, "200 ps")


def test_split_error_needs_a_positive_extracted_split():
    with pytest.raises(model.ModelError):
        model.split_errors({"100 ps": 0.01}, {"100 ps": -0.002})
    with pytest.raises(model.ModelError):
        model.split_errors({"100 ps": 0.01}, {"200 ps": 0.01})


def test_failure_probability_of_a_fixed_split():
    draws = np.linspace(-7, 7, 57)
    probability = model.failure_probability(np.full_like(draws, 0.03), draws, 0.01)
    assert probability == pytest.approx(1.3499e-3, rel=1e-3)
    smaller = model.failure_probability(np.full_like(draws, 0.06), draws, 0.01)
    assert smaller < 1e-8


def test_failure_probability_weights_the_weak_cells():
    draws = np.linspace(-7, 7, 57)
    # Split grows with the draw; the weak tail dominates the failures.
    rising = model.failure_probability(0.05 + 0.01 * draws, draws, 0.01)
    assert rising > model.failure_probability(np.full_like(draws, 0.05), draws, 0.01)


@pytest.mark.parametrize("reverse", [False, True])
def test_lowest_rail_interpolates_the_crossing(reverse):
    rails = np.array([0.7, 0.8, 0.9, 1.0])
    probabilities = np.array([1e-3, 1e-5, 1e-7, 1e-9])
    if reverse:
        rails, probabilities = rails[::-1], probabilities[::-1]
    volts, exact = model.lowest_rail(rails, probabilities)
    assert exact and volts == pytest.approx(0.85)


@pytest.mark.parametrize("reverse", [False, True])
def test_lowest_rail_takes_the_last_failure_from_the_top(reverse):
    rails = np.array([0.7, 0.8, 0.9, 1.0, 1.1])
    probabilities = np.array([1e-3, 1e-8, 1e-4, 1e-8, 1e-10])
    if reverse:
        rails, probabilities = rails[::-1], probabilities[::-1]
    volts, _exact = model.lowest_rail(rails, probabilities)
    assert 0.9 < volts < 1.0


def test_lowest_rail_ends():
    volts, exact = model.lowest_rail([0.7, 0.8], [1e-9, 1e-10])
    assert (volts, exact) == (0.7, False)
    with pytest.raises(model.ModelError):
        model.lowest_rail([0.7, 0.8], [1e-3, 1e-5])


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_whole_cell_sweep_reads():
    sweep = model.read_cell_sweep(CASES / "model_cell_whole.dat", "low")
    table = model.table_from_sweeps(sweep, sweep)
    assert table.draw_low(0.5, 1.0) == pytest.approx(10 * UA)
    assert table.draw_low(0.5, 0.5) == pytest.approx(5 * UA)


@pytest.mark.parametrize("case", ["model_cell_cut", "model_cell_missing"])
def test_cut_or_incomplete_cell_sweep_fails(case):
    with pytest.raises(model.ModelError):
        model.read_cell_sweep(CASES / case / "cell_low_0.dat", "low")


def test_missing_sweep_file_fails():
    with pytest.raises(model.ModelError):
        model.read_cell_sweep(CASES / "model_cell_missing" / "cell_high_0.dat", "high")


def test_short_sweep_and_lost_state_fail():
    bit, word, current, q, qb = model.read_cell_sweep(CASES / "model_cell_whole.dat", "low")
    with pytest.raises(model.ModelError):
        model.sweep_grid(bit[:-1], word[:-1], current[:-1])
    flipped = q.copy()
    flipped[3] = 2.0
    with pytest.raises(model.ModelError):
        model.sweep_grid(bit, word, current, flipped, qb)


def test_table_with_a_wrong_shape_fails():
    with pytest.raises(model.ModelError):
        model.CellTable(np.array([0.0, 1.0]), np.array([0.0, 1.0]), np.zeros((2, 3)),
                        np.array([0.0, 1.0]), np.zeros((2, 2)))


def test_curve_with_a_value_that_is_not_finite_fails():
    with pytest.raises(model.ModelError):
        model.Curve(np.array([0.0, 1.0]), np.array([0.0, np.nan]))


# ------------------------------------------------------------------------------
# Netlist handling
# ------------------------------------------------------------------------------

COLUMN = """.subckt kalsa_column PCHB VDDA VSS
X1 xc15_q WL15 bl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
X2 blb WL15 xc15_qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
Cw1 bl blb 3.1e-15
Cw2 blb bl 0.1f
Cw3 VSS bl 4e-15
.ends kalsa_column"""


def test_bitline_ports_and_coupling():
    probed = model.with_bitline_ports(COLUMN)
    assert probed.splitlines()[0].endswith("VSS bl blb")
    assert "kalsa_column_bitlines" in probed.splitlines()[0]
    assert probed.rstrip().endswith(".ends kalsa_column_bitlines")
    assert model.wire_coupling(COLUMN, "bl", "blb") == pytest.approx(3.2e-15)
    assert model.wire_capacitance(COLUMN, "bl") == pytest.approx(7.2e-15)


def test_extracted_column_is_told_from_the_schematic():
    assert model.is_extracted(COLUMN)
    assert not model.is_extracted(".subckt kalsa_column A\nXC0 BL BLB WL0 VDDA VSS kalsa_bitcell\n.ends")


def test_bench_without_its_environment_exits_non_zero():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "kalsa.model"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_offset_sigma_from_the_search_log():
    draws = [-15.8, -6.4, -9.6, -1.8, -5.7, 3.0, 8.1, 0.4]
    log = "\n".join(f"ends{k} = 1 1\noffset{k} = {value}" for k, value in enumerate(draws, start=1))
    sigma, offsets = model.offset_sigma(log)
    assert offsets == draws
    assert sigma == pytest.approx(np.std(draws, ddof=1))


def test_offset_search_that_did_not_decide_fails():
    log = "\n".join(f"ends{k} = 1 {0 if k == 3 else 1}\noffset{k} = 1.0" for k in range(1, model.LATCH_SAMPLES + 1))
    with pytest.raises(model.ModelError):
        model.offset_sigma(log)
    with pytest.raises(model.ModelError):
        model.offset_sigma("ends1 = 1 1\noffset1 = nan")
