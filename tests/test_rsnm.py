# ==============================================================================
# test_rsnm.py  Tests of the butterfly largest-square measures
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from kalsa import rsnm

CASES = Path(__file__).resolve().parent / "cases"


def curves(name):
    folder = CASES / name
    return (rsnm.read_sweep(folder / rsnm.FORCED_Q_FILE, "q"),
            rsnm.read_sweep(folder / rsnm.FORCED_QB_FILE, "qb"))


# ------------------------------------------------------------------------------
# Known butterflies
# ------------------------------------------------------------------------------
# Two equal inverters with gain k on a rail V give a square of V (k - 1) / 2k,
# 495 mV for k = 4 and V = 1.32 V. Moving one trip point from 0.66 V to 0.50 V
# leaves lobes of 527 mV and 367 mV, the corner points of the lines q - qb = c
# that bound each lobe.

def test_symmetric_square(capsys):
    assert rsnm.main([str(CASES / "rsnm_symmetric")]) == 0
    assert capsys.readouterr().out == "rsnm_mv = 495.00\n"


def test_symmetric_lobes_equal():
    small, large = sorted(rsnm.lobe_squares(*curves("rsnm_symmetric")))
    assert small == pytest.approx(0.495, abs=1e-3)
    assert large == pytest.approx(0.495, abs=1e-3)


@pytest.mark.parametrize("name", ["rsnm_low_qb_trip", "rsnm_low_q_trip"])
def test_smaller_lobe_either_side(name):
    assert rsnm.read_snm(CASES / name) == pytest.approx(0.367, abs=1e-3)


def test_curves_in_both_orders():
    forced_q, forced_qb = curves("rsnm_low_qb_trip")
    first = rsnm.lobe_squares(forced_q, forced_qb)
    second = rsnm.lobe_squares(forced_qb, forced_q)
    assert first == pytest.approx((0.367, 0.527), abs=1e-3)
    assert second == pytest.approx((0.527, 0.367), abs=1e-3)


def test_monostable_pair_has_no_margin():
    sweep = np.linspace(0, 1.32, 1321)

    def inverter(vin, centre, floor):
        return np.clip(1.32 - 4 * (vin - centre + 0.165), floor, 1.32)

    # A read bump of 0.4 V on q is above the trip point of the qb inverter,
    # so only the state with q high is left.
    forced_q = (sweep, inverter(sweep, 0.25, 0.0))
    forced_qb = (inverter(sweep, 0.66, 0.4), sweep)
    small, large = rsnm.lobe_squares(forced_q, forced_qb)
    assert small == 0
    assert large == 0


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["rsnm_missing", "rsnm_truncated", "rsnm_cut_line", "rsnm_garbled"])
def test_bad_input_fails(name, capsys):
    with pytest.raises(rsnm.ButterflyError):
        rsnm.read_snm(CASES / name)
    assert rsnm.main([str(CASES / name)]) == 1
    assert capsys.readouterr().out == ""


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rsnm.main([]) != 0
    assert capsys.readouterr().out == ""


def test_run_folder_from_environment(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "rsnm_low_q_trip"))
    assert rsnm.main([]) == 0
    assert capsys.readouterr().out == "rsnm_mv = 367.00\n"


def test_read_named_on_command_line(capsys):
    assert rsnm.main(["read", str(CASES / "rsnm_symmetric")]) == 0
    assert capsys.readouterr().out == "rsnm_mv = 495.00\n"


# ------------------------------------------------------------------------------
# Hold butterflies
# ------------------------------------------------------------------------------
# The hold cases are the read cases on a rail of 0.66 V with both trip points
# halved, so every square is half as large: 247.5 mV for equal inverters, and
# 183.5 mV for the smaller lobe with the qb trip point at 0.25 V.

def test_hold_symmetric_square(capsys):
    assert rsnm.main(["hold", str(CASES / "hsnm_symmetric")]) == 0
    assert capsys.readouterr().out == "hold_snm_mv = 247.50\n"


def test_hold_smaller_lobe(capsys):
    assert rsnm.hold_snm(CASES / "hsnm_low_qb_trip") == pytest.approx(0.1835, abs=1e-3)
    assert rsnm.main(["hold", str(CASES / "hsnm_low_qb_trip")]) == 0
    assert capsys.readouterr().out == "hold_snm_mv = 183.50\n"


def test_hold_curves_meeting_at_sweep_end():
    sweep = np.linspace(0, 0.66, 661)

    def inverter(vin, floor, top):
        return np.clip(0.66 - 4 * (vin - 0.2475), floor, top)

    # As in the simulated hold butterflies, the answering nodes settle a few
    # hundred nanovolts off the rails, so at the end where q is forced to the
    # rail the curves meet without crossing.
    forced_q = (sweep, inverter(sweep, 1.5e-7, 0.66 - 6e-7))
    forced_qb = (inverter(sweep, 2e-7, 0.66 + 2e-7), sweep)
    assert rsnm.lobe_squares(forced_q, forced_qb) == pytest.approx((0.2475, 0.2475), abs=1e-3)


def test_hold_run_folder_from_environment(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "hsnm_symmetric"))
    assert rsnm.main(["hold"]) == 0
    assert capsys.readouterr().out == "hold_snm_mv = 247.50\n"


@pytest.mark.parametrize("name", ["hsnm_missing", "hsnm_truncated", "hsnm_garbled", "rsnm_symmetric"])
def test_hold_bad_input_fails(name, capsys):
    with pytest.raises(rsnm.ButterflyError):
        rsnm.hold_snm(CASES / name)
    assert rsnm.main(["hold", str(CASES / name)]) == 1
    assert capsys.readouterr().out == ""


def test_read_ignores_hold_files(capsys):
    assert rsnm.main([str(CASES / "hsnm_symmetric")]) == 1
    assert capsys.readouterr().out == ""


def test_extra_argument_fails(capsys):
    assert rsnm.main(["hold", str(CASES / "hsnm_symmetric"), "spare"]) == 2
    assert capsys.readouterr().out == ""
