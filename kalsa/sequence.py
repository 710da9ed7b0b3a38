# ==============================================================================
# sequence.py  Column operations, phase timing and expected reads
# ==============================================================================

from dataclasses import dataclass

PERIOD_NS = 2.0
# The sense phase S takes two cycles, so that the restored outputs return
# through the shifters before the sequencer registers them.
CYCLES_PER_OPERATION = 4
OPERATION_NS = PERIOD_NS * CYCLES_PER_OPERATION
EDGE_NS = 0.05

# Clock to output of each sequencer output, rising and falling, as the column
# benches run it, from seq_flow's run of the routed sequencer. The slow table
# is the latest arrival at ss_n40C_1v60 less the 0.627 ns of clock-tree
# latency that its capture registers see as well, the fast table the earliest
# at ff_n40C_1v95 less 0.198 ns, both with the 5% derate. The slow table is
# used at every corner, which puts the capture of DOUT and DOUTB as late as
# the flow allows, and the fast one by the function_fast bench, which shows
# every race in the phases at its shortest. The word lines are active high
# and count from the falling edge.
SEQUENCER_DELAY_NS = {
    #        rise   fall
    "pch":   (0.847, 0.893),
    "wl":    (0.956, 1.028),
    "we":    (0.955, 0.940),
    "din":   (0.815, 0.875),
    "sae":   (0.950, 0.938),
    "rdata": (0.817, 0.875),
    "rerr":  (0.822, 0.878),
}
SEQUENCER_FAST_DELAY_NS = {
    #        rise   fall
    "pch":   (0.234, 0.245),
    "wl":    (0.226, 0.246),
    "we":    (0.270, 0.265),
    "din":   (0.224, 0.238),
    "sae":   (0.268, 0.264),
    "rdata": (0.224, 0.239),
    "rerr":  (0.226, 0.240),
}

# The phases reach the column late by the delays above and a kit buffer, so
# a measurement window opens this long after its clock edge.
PHASE_LAG_NS = 0.5

# The word line opens on the falling edge in A, half a cycle after the edge
# that opens A and releases the precharge.
WORD_LINE_OPENS_NS = PERIOD_NS / 2
CELLS = 16

# The sequencer registers each request on the edge that starts its operation
# and opens A on the next. Reset holds over the edge at time zero, and req
# must be low on the first edge after its release, so the first operation
# starts two cycles in, with the bitlines restored. Two cycles follow the
# last operation, so that the sequencer has given out the last read's data.
LEAD_NS = 2 * PERIOD_NS
TAIL_NS = 2 * PERIOD_NS


@dataclass(frozen=True)
class Operation:
    kind: str
    address: int
    data: int = 0

    def __post_init__(self):
        if self.kind not in ("read", "write", "idle"):
            raise ValueError(f"unknown operation {self.kind!r}")
        if not 0 <= self.address < CELLS:
            raise ValueError(f"address {self.address} outside 0..{CELLS - 1}")
        if self.data not in (0, 1):
            raise ValueError(f"data {self.data!r} is not a bit")


def write(address, data):
    return Operation("write", address, data)


def read(address):
    return Operation("read", address)


def idle():
    """An operation slot in which no request is made."""
    return Operation("idle", 0)


# ------------------------------------------------------------------------------
# Phase times
# ------------------------------------------------------------------------------
# Operation k holds P and A, one clock period each, then S for two, from its
# start time.

def start_ns(index):
    return LEAD_NS + index * OPERATION_NS


def access_phase_ns(index):
    return start_ns(index) + PERIOD_NS


def sense_phase_ns(index):
    return start_ns(index) + 2 * PERIOD_NS


def end_ns(index):
    return start_ns(index) + OPERATION_NS


def stop_ns(operations):
    return end_ns(len(operations) - 1) + TAIL_NS


# ------------------------------------------------------------------------------
# Stored data
# ------------------------------------------------------------------------------

def checkerboard(inverse=False):
    return [(address % 2) ^ int(inverse) for address in range(CELLS)]


def expected_reads(operations, initial):
    """Data each read must return, in order, tracking the writes before it."""
    if len(initial) != CELLS:
        raise ValueError(f"initial state holds {len(initial)} cells, not {CELLS}")
    stored = list(initial)
    expected = []
    for index, operation in enumerate(operations):
        if operation.kind == "write":
            stored[operation.address] = operation.data
        elif operation.kind == "read":
            expected.append((index, operation.address, stored[operation.address]))
    return expected


# ------------------------------------------------------------------------------
# Bench programmes
# ------------------------------------------------------------------------------

def function_programme():
    """Checkerboard and its inverse written to all cells, each read back."""
    operations = []
    for inverse in (False, True):
        pattern = checkerboard(inverse)
        operations += [write(address, pattern[address]) for address in range(CELLS)]
        operations += [read(address) for address in range(CELLS)]
    return operations, checkerboard(True)


# The cell farthest from the periphery in the drawn column is read and written.
PROBE_ADDRESS = CELLS - 1


def read_programme():
    operations = [write(PROBE_ADDRESS, 0), read(PROBE_ADDRESS),
                  write(PROBE_ADDRESS, 1), read(PROBE_ADDRESS)]
    return operations, checkerboard(False)


def write_programme():
    # The probe cell starts at 0 (an odd address holds 1 in the checkerboard,
    # so the initial state is the inverse pattern).
    operations = [write(PROBE_ADDRESS, 1), write(PROBE_ADDRESS, 0)]
    return operations, checkerboard(True)


def energy_programme():
    """Each value read once between a write and an idle slot, and twice in a
    row.

    A read's bitlines, latch and restored output come back in the precharge
    cycle of the next operation, and DOUT or DOUTB reaches 50% only after the
    next edge that opens A. A single read is therefore counted from its A
    edge to the A edge two slots on, across the idle slot, and a read that
    follows a read is counted from its A edge to the next one, which holds
    the restore of the read before it in place of its own.
    """
    operations = []
    for data in (0, 1):
        operations += [write(PROBE_ADDRESS, data), read(PROBE_ADDRESS), idle(),
                       read(PROBE_ADDRESS), read(PROBE_ADDRESS)]
    return operations, checkerboard(False)


SINGLE_READS = (1, 6)
BACK_TO_BACK_READS = (4, 9)


# Standby: the column idles in precharge with every word line low. Current is
# averaged over the second half, once the start-up transient has died away.
IDLE_NS = 40.0


def leakage_programme():
    return [], checkerboard(False)


# ------------------------------------------------------------------------------
# Sleep and power-up
# ------------------------------------------------------------------------------
# In sleep the sense rail is off and the array rail sits at the retention
# rail. Each supply ramps in SUPPLY_RAMP_NS. Nodes left floating in sleep
# are coupled below ground by the rail steps and take microseconds to come
# back at 85 C, and far longer at 0 C, so the hold is long enough that its
# last quarter is settled within the row at 85 C.
RETENTION_V = 0.55
SUPPLY_RAMP_NS = 100.0
RETENTION_HOLD_NS = 4000.0

# Sleep events from the end of the last operation before the sleep, each a
# few nanoseconds after the ramp before it. rst_n is held low from the first
# edge after the start to reset_release, and the sleep fills whole operation
# slots.
SLEEP_EVENTS_NS = {
    "slp_rise": 2.0,
    "vdds_down": 4.0,
    "vdda_down": 6.0 + SUPPLY_RAMP_NS,
    "vdda_up": 6.0 + 2 * SUPPLY_RAMP_NS + RETENTION_HOLD_NS,
    "vdds_up": 8.0 + 3 * SUPPLY_RAMP_NS + RETENTION_HOLD_NS,
    "slp_fall": 10.0 + 4 * SUPPLY_RAMP_NS + RETENTION_HOLD_NS,
    "reset_release": 13.0 + 4 * SUPPLY_RAMP_NS + RETENTION_HOLD_NS,
}
SLEEP_SLOTS = -(-round(16.0 + 4 * SUPPLY_RAMP_NS + RETENTION_HOLD_NS) // round(OPERATION_NS))


def sleep_programme():
    """Checkerboard written, a sleep at the retention rail, every cell read."""
    pattern = checkerboard()
    operations = [write(address, pattern[address]) for address in range(CELLS)]
    operations += [idle() for _slot in range(SLEEP_SLOTS)]
    operations += [read(address) for address in range(CELLS)]
    return operations, checkerboard(True)


def sleep_start_ns():
    return end_ns(CELLS - 1)


def sleep_event_ns(name):
    return sleep_start_ns() + SLEEP_EVENTS_NS[name]


# Power-up with the array rail first: VDDA ramps with SLP high and VDDS off,
# the static current is taken while only VDDA is up, then VDDS comes up with
# rst_n low. rst_n is released while SLP is still high, and the sequencer
# writes the last cell, so that SLP must hold every word line, WE and SAE
# off against a running sequencer, not only against a dead one. SLP falls two
# nanoseconds after that operation ends.
POWER_UP_EVENTS_NS = {
    "vdda_up": 5.0,
    "static_from": 5.0 + SUPPLY_RAMP_NS + 20.0,
    "static_to": 5.0 + SUPPLY_RAMP_NS + 40.0,
    "vdds_up": 7.0 + SUPPLY_RAMP_NS + 40.0,
    "reset_release": 9.0 + 2 * SUPPLY_RAMP_NS + 40.0,
}
# The blocked write takes the first slot that starts a cycle after the
# release, since req must be low on the first edge after it.
POWER_UP_SLOTS = -(-round(POWER_UP_EVENTS_NS["reset_release"] + PERIOD_NS - LEAD_NS)
                   // round(OPERATION_NS))
POWER_UP_EVENTS_NS["slp_fall"] = end_ns(POWER_UP_SLOTS) + 2.0
POWER_UP_NS = POWER_UP_EVENTS_NS["slp_fall"] + 6.0


def power_up_programme():
    """Idle slots through the power-up, then a write of 0 over the last
    cell's initial 1, made while SLP is high."""
    operations = [idle() for _slot in range(POWER_UP_SLOTS)]
    operations.append(write(CELLS - 1, 0))
    return operations, checkerboard(False)


PROGRAMMES = {
    "function": function_programme,
    "function_fast": function_programme,
    "read": read_programme,
    "write": write_programme,
    "energy": energy_programme,
    "leakage": leakage_programme,
    "sleep": sleep_programme,
    "power_up": power_up_programme,
}
