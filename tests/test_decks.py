# ==============================================================================
# test_decks.py  Request sources of the generated column decks
# ==============================================================================

import pytest

from kalsa import decks
from kalsa import sequence as seq


def cycle_of(time_ns):
    return round(time_ns / seq.PERIOD_NS)


def test_each_request_is_taken_one_edge_before_the_edge_that_opens_its_access_phase():
    operations, _initial = seq.read_programme()
    levels = decks.request_levels(operations)
    taken = {cycle_of(seq.access_phase_ns(index)) - 1 for index in range(len(operations))}
    assert taken == {cycle_of(seq.LEAD_NS) + 4 * index for index in range(len(operations))}
    assert taken == {cycle_of(seq.start_ns(index)) for index in range(len(operations))}
    for cycle, level in enumerate(levels["req"]):
        assert level == int(cycle in taken)


def test_no_request_on_the_edge_after_the_reset_release():
    for name in ("function", "sleep"):
        operations, _initial = seq.PROGRAMMES[name]()
        levels = decks.request_levels(operations, name)
        for cycle in range(1, len(levels["rst_n"])):
            if levels["rst_n"][cycle] and not levels["rst_n"][cycle - 1]:
                assert levels["req"][cycle] == 0, (name, cycle)


def test_address_kind_and_data_match_each_request():
    operations = [seq.write(5, 1), seq.read(10), seq.write(3, 0)]
    levels = decks.request_levels(operations)
    for index, operation in enumerate(operations):
        taken = cycle_of(seq.start_ns(index))
        address = sum(levels[f"addr{bit}"][taken] << bit for bit in range(4))
        assert address == operation.address
        assert levels["req_we"][taken] == int(operation.kind == "write")
    # A read leaves the data of the write before it in place.
    assert levels["wdata"][cycle_of(seq.start_ns(0))] == 1
    assert levels["wdata"][cycle_of(seq.start_ns(1))] == 1
    assert levels["wdata"][cycle_of(seq.start_ns(2))] == 0


def test_reset_holds_through_the_first_edge_only():
    levels = decks.request_levels(seq.write_programme()[0])
    assert levels["rst_n"][0] == 0
    assert all(levels["rst_n"][1:])


def test_standby_run_requests_nothing():
    levels = decks.request_levels([])
    assert len(levels["req"]) == round(seq.IDLE_NS / seq.PERIOD_NS)
    assert not any(levels["req"])


def test_levels_settle_half_a_period_before_their_edge():
    words = decks.pwl([0, 0, 1, 0])
    assert words == ["0n 0", "3n 0", "3.05n {vdds}", "5n {vdds}", "5.05n 0"]


def test_sequencer_vectors_list_every_pin_once():
    assert len(decks.SEQUENCER_INPUTS) == 11 == len(set(decks.SEQUENCER_INPUTS))
    assert len(decks.SEQUENCER_OUTPUTS) == 22 == len(set(decks.SEQUENCER_OUTPUTS))
    # Most significant bit first: wl[15] comes right after pch_b.
    assert decks.SEQUENCER_OUTPUTS[:3] == ["pch", "wl15", "wl14"]
    assert decks.SEQUENCER_OUTPUTS[-5:] == ["we", "din", "sae", "rdata", "rerr"]


def test_unknown_operation_is_refused():
    with pytest.raises(ValueError):
        seq.Operation("erase", 0)


def test_sleep_holds_reset_low_from_sleep_to_release_and_requests_nothing():
    operations, _initial = seq.sleep_programme()
    levels = decks.request_levels(operations, "sleep")
    low = [cycle for cycle, level in enumerate(levels["rst_n"]) if not level]
    # A level changes half a period before its edge, so reset falls 1 ns after
    # the sleep starts and rises exactly at its release.
    first = cycle_of(seq.sleep_start_ns() + seq.PERIOD_NS / 2 + seq.PERIOD_NS / 2)
    last = cycle_of(seq.sleep_event_ns("reset_release") + seq.PERIOD_NS / 2) - 1
    assert low == [0] + list(range(first, last + 1))
    # Requests stop with the last write and start again with the first read.
    requested = [cycle for cycle, level in enumerate(levels["req"]) if level]
    assert not [cycle for cycle in requested if first <= cycle <= last]
    assert len(requested) == 2 * seq.CELLS
    assert cycle_of(seq.start_ns(seq.CELLS + seq.SLEEP_SLOTS)) in requested


def test_power_up_holds_reset_until_its_release():
    operations, _initial = seq.power_up_programme()
    levels = decks.request_levels(operations, "power_up")
    assert len(levels["rst_n"]) == round(seq.POWER_UP_NS / seq.PERIOD_NS)
    release = cycle_of(seq.POWER_UP_EVENTS_NS["reset_release"] + seq.PERIOD_NS / 2)
    assert levels["rst_n"] == [0] * release + [1] * (len(levels["rst_n"]) - release)


def test_power_up_requests_one_write_while_sleep_is_high():
    operations, initial = seq.power_up_programme()
    levels = decks.request_levels(operations, "power_up")
    events = seq.POWER_UP_EVENTS_NS
    requested = [cycle for cycle, level in enumerate(levels["req"]) if level]
    # One request, after the first edge of the release and with the whole
    # operation ending before SLP falls.
    assert requested == [cycle_of(seq.start_ns(seq.POWER_UP_SLOTS))]
    assert levels["rst_n"][requested[0] - 1] == 1
    assert seq.end_ns(seq.POWER_UP_SLOTS) < events["slp_fall"] < seq.POWER_UP_NS
    assert levels["req_we"][requested[0]] == 1
    address = sum(levels[f"addr{bit}"][requested[0]] << bit for bit in range(4))
    # The write would flip the cell it addresses.
    assert address == seq.CELLS - 1 and initial[address] == 1 and levels["wdata"][requested[0]] == 0


def test_sleep_deck_lowers_the_array_rail_and_switches_the_sense_rail_off():
    text = decks.deck("sleep")
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    down, up = seq.sleep_event_ns("vdda_down"), seq.sleep_event_ns("vdda_up")
    assert f"{down:g}n {{vdd}}  {down + seq.SUPPLY_RAMP_NS:g}n {{v_ret}}" in lines["VDDA"]
    assert f"{up:g}n {{v_ret}}  {up + seq.SUPPLY_RAMP_NS:g}n {{vdd}}" in lines["VDDA"]
    assert lines["VDDA"].split(None, 3)[3] == lines["VDDW"].split(None, 3)[3]
    assert f"{seq.sleep_event_ns('vdds_down') + seq.SUPPLY_RAMP_NS:g}n 0" in lines["VDDS"]
    assert f".param v_ret = {seq.RETENTION_V:g}" in text
    assert "column_harness_sleep.spice" in text


def test_every_phase_passes_an_isolation_cell_that_holds_it_idle():
    harness = decks.harness("column_harness.spice").splitlines()
    for phase in decks.PHASES:
        cell, = [line.split() for line in harness if line.startswith(f"XI{phase} ")]
        assert cell[2] == "slp" and cell[-1].endswith("inputiso0p_1")
        if phase.startswith("wl"):
            # The isolated word line is inverted onto the active-low WLB.
            inverter, = [line.split() for line in harness if line.startswith(f"XN{phase} ")]
            assert inverter[1] == cell[-2] and inverter[-1].endswith("inv_2")
            assert inverter[-2] == f"{decks.COLUMN_PINS[phase]}_drive"
        else:
            assert cell[-2] == decks.COLUMN_PINS[phase]


def test_only_the_sleep_harness_puts_the_sequencer_on_the_sense_rail():
    assert "XQpch" in decks.harness("column_harness_sleep.spice")
    assert "XQpch" not in decks.harness("column_harness.spice")


def rising_edges(words):
    points = [(float(time[:-1]), level) for time, level in (word.split() for word in words)]
    assert all(later[0] >= earlier[0] for earlier, later in zip(points, points[1:]))
    return [time for (time, level), (_next, after) in zip(points, points[1:])
            if level == "0" and after == "{vdds}"]


def test_sleep_clock_stops_while_the_sense_rail_is_off():
    operations, _initial = seq.sleep_programme()
    (start, end), = decks.clock_stops("sleep")
    edges = rising_edges(decks.clock_words(decks.run_ns("sleep", operations), [(start, end)]))
    assert not [edge for edge in edges if start <= edge < end]
    # Every other edge of the run is there, two of them in reset before the
    # release, and the run's last edge too.
    assert len(edges) == round(decks.run_ns("sleep", operations) / seq.PERIOD_NS) \
        - len(decks.cycles_between(start - seq.PERIOD_NS / 2, end - seq.PERIOD_NS / 2))
    assert len([edge for edge in edges if end <= edge < seq.sleep_event_ns("reset_release")]) >= 2


def test_clock_without_stops_matches_a_free_running_clock():
    words = decks.clock_words(8.0, [])
    assert words == ["0n 0", "0.05n {vdds}", "1n {vdds}", "1.05n 0", "2n 0", "2.05n {vdds}",
                     "3n {vdds}", "3.05n 0", "4n 0", "4.05n {vdds}", "5n {vdds}", "5.05n 0",
                     "6n 0", "6.05n {vdds}", "7n {vdds}", "7.05n 0"]
