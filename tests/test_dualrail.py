# ==============================================================================
# test_dualrail.py  Dual-rail sweep reduction on known logs
# ==============================================================================

import math
import shutil
from pathlib import Path

import pytest

from kalsa import dualrail

CASES = Path(__file__).parent / "cases"


def sample(offset, delay, latch=100.0, ends=1, decided=1):
    return {"ends_decided": ends, "decided_100mv": decided, "offset_mv": offset,
            "delay_ps": delay, "latch_ps": latch}


def latch_tree(root, bench, runs):
    """Sample folders as signoff sim leaves them, each with a case log."""
    spec = root / bench / "spec" / bench
    for (cm, number), case in runs.items():
        folder = spec / f"tt_cm_{cm}_sample_{number}"
        folder.mkdir(parents=True)
        shutil.copy(CASES / case, folder / "run.log")
    return spec


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def test_decided_log_gives_printed_figures():
    figures = dualrail.latch_sample(CASES / "dualrail_decided")
    assert figures["offset_mv"] == pytest.approx(-6.83594)
    assert figures["delay_ps"] == pytest.approx(774.3)
    assert figures["latch_ps"] == pytest.approx(383.7)


def test_undecided_log_keeps_offset_and_drops_delay():
    figures = dualrail.latch_sample(CASES / "dualrail_undecided")
    assert figures["offset_mv"] == pytest.approx(44.7266)
    assert "delay_ps" not in figures
    figures = dualrail.latch_sample(CASES / "dualrail_ends_undecided")
    assert "offset_mv" not in figures


@pytest.mark.parametrize("case", ["dualrail_truncated", "dualrail_garbled",
                                  "dualrail_no_such"])
def test_truncated_garbled_or_missing_log_fails(case):
    with pytest.raises(dualrail.DualRailError):
        dualrail.latch_sample(CASES / case)


def test_figure_printed_twice_with_two_values_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "dualrail_decided").read_text() + "delay_ps = 12.0\n")
    with pytest.raises(dualrail.DualRailError):
        dualrail.latch_sample(log)


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

def test_sigma_is_the_sample_deviation():
    # Population deviation would give 5.0, half the spread of two samples 10.0.
    assert dualrail.sigma([-5.0, 5.0, -5.0, 5.0]) == pytest.approx(10.0 / math.sqrt(3))
    assert dualrail.sigma([3.0, 1.0]) == pytest.approx(math.sqrt(2))
    with pytest.raises(dualrail.DualRailError):
        dualrail.sigma([1.0])


def test_point_takes_mean_and_slowest_in_either_order():
    samples = [sample(-4.0, 300.0, 90.0), sample(6.0, 500.0, 150.0), sample(1.0, 400.0, 120.0)]
    for ordered in (samples, samples[::-1]):
        point = dualrail.reduce_point(ordered)
        assert point["delay_worst_ps"] == pytest.approx(500.0)
        assert point["latch_worst_ps"] == pytest.approx(150.0)
        assert point["delay_mean_ps"] == pytest.approx(400.0)
        assert point["offset_mean_mv"] == pytest.approx(1.0)
        assert point["offset_sigma_mv"] == pytest.approx(5.0)


def test_point_with_one_undecided_sample_has_no_delay():
    point = dualrail.reduce_point([sample(1.0, 300.0), sample(2.0, None, None, decided=0)])
    assert point["decided"] == 1
    assert point["delay_mean_ps"] is None
    assert point["offset_sigma_mv"] == pytest.approx(math.sqrt(0.5))
    point = dualrail.reduce_point([sample(None, None, None, ends=0, decided=0),
                                   sample(2.0, 300.0)])
    assert point["offset_sigma_mv"] is None


def test_no_samples_fails():
    with pytest.raises(dualrail.DualRailError):
        dualrail.reduce_point([])


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def test_collect_reads_every_sample(tmp_path):
    spec = latch_tree(tmp_path, "dualrail_latch_vdds", {
        ("1.4", 1): "dualrail_decided", ("1.4", 2): "dualrail_decided",
        ("0.6", 1): "dualrail_undecided", ("0.6", 2): "dualrail_decided"})
    points = dualrail.collect_latch(spec, [0.6, 1.4], 2)
    assert points[1.4]["delay_mean_ps"] == pytest.approx(774.3)
    assert points[1.4]["offset_sigma_mv"] == pytest.approx(0.0)
    assert points[0.6]["decided"] == 1
    assert points[0.6]["delay_mean_ps"] is None


def test_collect_with_a_sample_missing_fails(tmp_path):
    spec = latch_tree(tmp_path, "dualrail_latch_vdds", {
        ("1.4", 1): "dualrail_decided", ("1.4", 3): "dualrail_decided"})
    with pytest.raises(dualrail.DualRailError):
        dualrail.collect_latch(spec, [1.4], 2)
    with pytest.raises(dualrail.DualRailError):
        dualrail.collect_latch(spec, [1.05], 1)


def test_collect_with_a_truncated_sample_fails(tmp_path):
    spec = latch_tree(tmp_path, "dualrail_latch_vdds", {
        ("1.4", 1): "dualrail_decided", ("1.4", 2): "dualrail_truncated"})
    with pytest.raises(dualrail.DualRailError):
        dualrail.collect_latch(spec, [1.4], 2)


def test_sense_run_with_wrong_decisions_fails(tmp_path):
    folder = tmp_path / "sense" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "dualrail_sense_errors", folder / "run.log")
    with pytest.raises(dualrail.DualRailError):
        dualrail.collect_sense(tmp_path / "sense", ("errors",))


def test_reduce_only_on_missing_runs_exits_nonzero(tmp_path, capsys):
    status = dualrail.main(["dualrail", "--out", str(tmp_path), "--reduce-only"])
    assert status != 0
    assert "dualrail:" in capsys.readouterr().err


def test_collect_keeps_corners_apart(tmp_path):
    spec = latch_tree(tmp_path, "dualrail_latch_vdds", {
        ("1.4", 1): "dualrail_decided", ("1.4", 2): "dualrail_decided"})
    for number in (1, 2):
        folder = spec / f"ss_cm_1.4_sample_{number}"
        folder.mkdir()
        shutil.copy(CASES / "dualrail_undecided", folder / "run.log")
    assert dualrail.collect_latch(spec, [1.4], 2, "tt")[1.4]["decided"] == 2
    assert dualrail.collect_latch(spec, [1.4], 2, "ss")[1.4]["decided"] == 0
    with pytest.raises(dualrail.DualRailError):
        dualrail.collect_latch(spec, [1.4], 2, "ff")


def test_bitline_short_of_its_level_has_no_restore_time(tmp_path):
    figures = dualrail.bitline_run(CASES / "dualrail_bitline_slow")
    assert figures["short_mv"] == pytest.approx(345.36)
    assert figures["restore_ps"] is None
    log = tmp_path / "run.log"
    log.write_text((CASES / "dualrail_bitline_slow").read_text()
                   .replace("restored = 0", "restored = 1"))
    with pytest.raises(dualrail.DualRailError):
        dualrail.bitline_run(log)
