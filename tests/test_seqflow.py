# ==============================================================================
# test_seqflow.py  Tests of the sequencer flow figures
# ==============================================================================

import ast
from pathlib import Path

import pytest

from kalsa import seqflow

CASES = Path(__file__).resolve().parent / "cases"
TIMING = (CASES / "seqflow_timing.txt").read_text()
ROUTE = (CASES / "seqflow_route.json").read_text()


def swap_corners(text):
    return (text.replace("timing slow", "timing @")
                .replace("timing fast", "timing slow")
                .replace("timing @", "timing fast"))


def figures(text):
    slacks, budgets = seqflow.parse_timing(text)
    return dict(seqflow.figures(slacks, budgets, seqflow.route_violations(ROUTE)))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# Setup is worst at slow (0.07 ns) and hold at fast (0.06 ns). The capture path
# at slow has 0.36 + 0.59 - 2 x 2.0 + 0.90 + 0.70 + 1.62 = 0.17 ns, and at fast
# 1.73 ns.

def test_known_figures():
    result = figures(TIMING)
    assert result["setup_slack_ns"] == pytest.approx(0.07)
    assert result["hold_slack_ns"] == pytest.approx(0.06)
    assert result["capture_slack_ns"] == pytest.approx(0.17)
    assert result["route_violations"] == 3


def test_corners_swapped():
    result = figures(swap_corners(TIMING))
    assert result["setup_slack_ns"] == pytest.approx(0.07)
    assert result["hold_slack_ns"] == pytest.approx(0.06)
    assert result["capture_slack_ns"] == pytest.approx(0.17)


def test_lines_in_reverse_order():
    result = figures("\n".join(reversed(TIMING.splitlines())))
    assert result["setup_slack_ns"] == pytest.approx(0.07)
    assert result["capture_slack_ns"] == pytest.approx(0.17)


def test_capture_takes_the_worse_corner():
    # The return side at fast drops by 1.7 ns, so fast becomes the worse corner.
    text = TIMING.replace("timing fast return_ns 1.2300", "timing fast return_ns -0.4700")
    assert figures(text)["capture_slack_ns"] == pytest.approx(0.03)
    assert figures(swap_corners(text))["capture_slack_ns"] == pytest.approx(0.03)


def test_capture_counts_both_cycles():
    # One cycle instead of two takes the whole 2 ns period back.
    text = TIMING.replace("budget cycles 2", "budget cycles 1")
    assert figures(text)["capture_slack_ns"] == pytest.approx(2.17)


# ------------------------------------------------------------------------------
# Bad reports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    ("timing slow setup_ns 0.0700", "timing slow setup_ns 0.07x"),
    ("timing slow setup_ns 0.0700", "timing slow setup_ns"),
    ("timing slow setup_ns 0.0700", "timing typical setup_ns 0.0700"),
    ("timing fast hold_ns 0.0600", "timing fast hold_ns 0.0600\ntiming fast hold_ns 0.0500"),
    ("budget cycles 2", "budget cycles two"),
    ("budget launch_ns 0.9000\n", ""),
])
def test_garbled_timing_fails(old, new):
    assert old in TIMING
    with pytest.raises(seqflow.FlowError):
        seqflow.parse_timing(TIMING.replace(old, new))


def test_truncated_timing_fails():
    with pytest.raises(seqflow.FlowError):
        seqflow.parse_timing(TIMING[:TIMING.index("timing fast")])


def test_empty_timing_fails():
    with pytest.raises(seqflow.FlowError):
        seqflow.parse_timing("")


# ------------------------------------------------------------------------------
# Clock to output
# ------------------------------------------------------------------------------
# Arrivals less 0.500 ns of capture latency at slow and 0.200 ns at fast. The
# slow table is the one the column benches held before the word lines moved
# to the falling edge.

SLOW_TABLE = {
    "pch": (0.986, 1.032), "wl": (1.388, 0.765), "we": (0.880, 0.910),
    "din": (0.802, 0.869), "sae": (0.849, 0.895), "rdata": (0.810, 0.872),
    "rerr": (0.803, 0.865),
}
FAST_TABLE = {
    "pch": (0.248, 0.260), "wl": (0.400, 0.300), "we": (0.218, 0.220),
    "din": (0.193, 0.200), "sae": (0.209, 0.210), "rdata": (0.196, 0.198),
    "rerr": (0.193, 0.195),
}


def test_known_delays():
    delays = seqflow.parse_delays(TIMING)
    assert list(delays["slow"]) == list(SLOW_TABLE)
    for corner, table in (("slow", SLOW_TABLE), ("fast", FAST_TABLE)):
        for name, (rise, fall) in table.items():
            assert delays[corner][name] == (pytest.approx(rise), pytest.approx(fall))


def test_delay_table_reads_back():
    text = seqflow.delay_table(seqflow.parse_delays(TIMING)["slow"])
    assert ast.literal_eval(text) == SLOW_TABLE


def test_latency_moves_every_delay():
    text = TIMING.replace("latency capture slow_late_ns 0.500", "latency capture slow_late_ns 0.600")
    delays = seqflow.parse_delays(text)
    assert delays["slow"]["sae"] == (pytest.approx(0.749), pytest.approx(0.795))
    assert delays["fast"]["sae"] == (pytest.approx(0.209), pytest.approx(0.210))


@pytest.mark.parametrize("old, new", [
    ("delay wl fall slow_late_ns 1.265 fast_early_ns 0.500\n", ""),
    ("delay rerr rise slow_late_ns 1.303 fast_early_ns 0.393",
     "delay rerr rise slow_late_ns 1.303"),
    ("delay din rise slow_late_ns 1.302", "delay din rising slow_late_ns 1.302"),
    ("delay sae fall slow_late_ns 1.395", "delay sae fall slow_late_ns 1.39x"),
    ("delay pch_b rise slow_late_ns 1.486 fast_early_ns 0.448",
     "delay pch_b rise slow_late_ns 1.486 fast_early_ns 0.448\n"
     "delay pch_b rise slow_late_ns 1.486 fast_early_ns 0.448"),
    ("latency capture slow_late_ns 0.500 fast_early_ns 0.200\n", ""),
    ("latency capture slow_late_ns 0.500 fast_early_ns 0.200",
     "latency capture slow_late_ns 0.500"),
])
def test_garbled_delays_fail(old, new):
    assert old in TIMING
    with pytest.raises(seqflow.FlowError):
        seqflow.parse_delays(TIMING.replace(old, new))


def test_ready_is_not_needed():
    text = "\n".join(line for line in TIMING.splitlines() if not line.startswith("delay ready"))
    assert "ready" not in seqflow.parse_delays(text)["slow"]


# ------------------------------------------------------------------------------
# Route metrics
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    ROUTE[:40],
    ROUTE.replace('"detailedroute__route__drc_errors": 3,', ""),
    ROUTE.replace('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": -1'),
    ROUTE.replace('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": "3"'),
    "[3]",
])
def test_bad_route_metrics_fail(text):
    with pytest.raises(seqflow.FlowError):
        seqflow.route_violations(text)


def test_no_flow_fails(monkeypatch):
    monkeypatch.setenv("FLOW_HOME", "/nokit/flow")
    assert seqflow.main([]) == 1
