# ==============================================================================
# seqflow.py  Stock-flow run and sign-off figures of the sequencer
# ==============================================================================
"""Runs the sequencer through the stock OpenROAD flow and prints its figures.

Usage: python3 -m kalsa.seqflow

The flow writes under build/flow. flow/timing.tcl times the routed design at
both corners and prints 'timing CORNER CHECK SLACK', 'budget NAME VALUE',
'latency capture ...' and 'delay OUTPUT EDGE ...' lines, which are read here.
The clock-to-output tables come out in the form of the column benches'
SEQUENCER_DELAY_NS.
"""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
WORK_HOME = ROOT / "build" / "flow"
ROUTE_METRICS = WORK_HOME / "logs" / "sky130hd" / "kalsa_seq" / "base" / "5_2_route.json"
ROUTE_ERRORS_KEY = "detailedroute__route__drc_errors"

CORNERS = ("slow", "fast")
CHECKS = ("setup_ns", "hold_ns", "sae_ns", "return_ns")
BUDGETS = ("period_ns", "cycles", "outside_ns", "launch_ns", "capture_ns")

# Output ports and their names in the column benches' delay table.
OUTPUTS = {"pch_b": "pch", "wl": "wl", "we_col": "we", "din": "din",
           "sae": "sae", "rdata": "rdata", "rerr": "rerr"}
EDGES = ("rise", "fall")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TIMING_LINE = re.compile(rf"timing (\S+) (\S+) ({NUMBER})")
BUDGET_LINE = re.compile(rf"budget (\S+) ({NUMBER})")
LATENCY_LINE = re.compile(rf"latency capture slow_late_ns ({NUMBER}) fast_early_ns ({NUMBER})")
DELAY_LINE = re.compile(rf"delay (\S+) (\S+) slow_late_ns ({NUMBER}) fast_early_ns ({NUMBER})")


class FlowError(RuntimeError):
    """Raised when a flow step fails or its report cannot be read."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def parse_timing(text):
    """Return ({(corner, check): slack}, {budget: value}) from timing.tcl output.

    Every corner must give every check exactly once, and every budget must be
    present. Other lines (the flow's own log) are skipped, but a line that
    starts like a figure and does not parse is an error.
    """
    slacks, budgets = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("timing "):
            match = TIMING_LINE.fullmatch(line.strip())
            if not match:
                raise FlowError(f"line {number}: cannot read '{line}'")
            corner, check, value = match.groups()
            if corner not in CORNERS or check not in CHECKS:
                raise FlowError(f"line {number}: unknown figure '{corner} {check}'")
            if (corner, check) in slacks:
                raise FlowError(f"line {number}: {corner} {check} given twice")
            slacks[corner, check] = float(value)
        elif line.startswith("budget "):
            match = BUDGET_LINE.fullmatch(line.strip())
            if not match or match.group(1) not in BUDGETS:
                raise FlowError(f"line {number}: cannot read '{line}'")
            budgets[match.group(1)] = float(match.group(2))

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    missing += [name for name in BUDGETS if name not in budgets]
    if missing:
        raise FlowError("timing report lacks " + ", ".join(missing))
    return slacks, budgets


def parse_delays(text):
    """Return {corner: {table name: (rise, fall)}} in ns from timing.tcl output.

    Each output's arrival, latest at slow and earliest at fast, is taken less
    the tree latency at the capture registers at that corner. Every output of
    OUTPUTS must give both edges exactly once, and the latency line must be
    there once. Outputs outside the table (ready) are read and left out.
    """
    latency, arrivals = None, {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("latency "):
            match = LATENCY_LINE.fullmatch(line.strip())
            if not match:
                raise FlowError(f"line {number}: cannot read '{line}'")
            if latency is not None:
                raise FlowError(f"line {number}: capture latency given twice")
            latency = {"slow": float(match.group(1)), "fast": float(match.group(2))}
        elif line.startswith("delay "):
            match = DELAY_LINE.fullmatch(line.strip())
            if not match or match.group(2) not in EDGES:
                raise FlowError(f"line {number}: cannot read '{line}'")
            name, edge, slow, fast = match.groups()
            if (name, edge) in arrivals:
                raise FlowError(f"line {number}: {name} {edge} given twice")
            arrivals[name, edge] = {"slow": float(slow), "fast": float(fast)}

    missing = [f"{name} {edge}" for name in OUTPUTS for edge in EDGES
               if (name, edge) not in arrivals]
    if latency is None:
        missing.append("capture latency")
    if missing:
        raise FlowError("timing report lacks " + ", ".join(missing))
    return {corner: {table: tuple(round(arrivals[port, edge][corner] - latency[corner], 3)
                                  for edge in EDGES)
                     for port, table in OUTPUTS.items()}
            for corner in CORNERS}


def delay_table(delays):
    """One corner's table as the SEQUENCER_DELAY_NS dict literal."""
    return "{" + ", ".join(f'"{name}": ({rise:.3f}, {fall:.3f})'
                           for name, (rise, fall) in delays.items()) + "}"


def route_violations(text):
    """Detailed-routing violations left, from the route step's metrics JSON."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    value = metrics.get(ROUTE_ERRORS_KEY) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"route metrics lack a count under {ROUTE_ERRORS_KEY}")
    return value


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def worst(slacks, check):
    """Smallest slack of one check over the corners."""
    return min(slacks[corner, check] for corner in CORNERS)


def capture_slack(slacks, budgets):
    """Slack of the whole read capture path, worst over the corners.

    The constraints split the path at the ports. The sae check carries the
    outside delay plus the capture budget, and the return check carries the
    launch budget plus the outside delay, both against the multicycle window.
    Adding the two slacks counts the window twice and each budget in place of
    the part it stands for, so the whole path has

        sae + return - cycles * period + launch + capture + outside.
    """
    window = budgets["cycles"] * budgets["period_ns"]
    credit = budgets["launch_ns"] + budgets["capture_ns"] + budgets["outside_ns"]
    return min(slacks[corner, "sae_ns"] + slacks[corner, "return_ns"] - window + credit
               for corner in CORNERS)


def figures(slacks, budgets, violations):
    """The printed figures, in order, as (name, value) pairs."""
    return [
        ("setup_slack_ns", worst(slacks, "setup_ns")),
        ("hold_slack_ns", worst(slacks, "hold_ns")),
        ("capture_slack_ns", capture_slack(slacks, budgets)),
        ("route_violations", violations),
    ]


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError(f"no stock flow at FLOW_HOME ({home})")
    return home


def make(*targets, capture=False):
    # Yosys's abc hangs with a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", flow_home(), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK_HOME}", *targets]
    result = subprocess.run(command, env=environment, text=True,
                            stdout=subprocess.PIPE if capture else None)
    if result.returncode != 0:
        raise FlowError(f"'{' '.join(targets)}' exited with {result.returncode}")
    return result.stdout


def main(argv=None):
    try:
        flow_home()
        shutil.rmtree(WORK_HOME, ignore_errors=True)
        make()
        report = make("run", f"RUN_SCRIPT={TIMING_SCRIPT}", capture=True)
        slacks, budgets = parse_timing(report)
        delays = parse_delays(report)
        violations = route_violations(ROUTE_METRICS.read_text())
    except (FlowError, OSError) as error:
        print(f"seqflow: {error}", file=sys.stderr)
        return 1

    for line in report.splitlines():
        if line.startswith(("timing ", "budget ", "latency ", "delay ")):
            print(line)
    for corner in CORNERS:
        print(f"{corner} SEQUENCER_DELAY_NS {delay_table(delays[corner])}")
    for name, value in figures(slacks, budgets, violations):
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
