# ==============================================================================
# test_decks.py  Request sources of the generated column decks
# ==============================================================================

import pytest

from kalsa import decks
from kalsa import sequence as seq


def cycle_of(time_ns):
    return round(time_ns / seq.PERIOD_NS)


def test_each_request_is_taken_on_the_edge_that_opens_its_access_phase():
    operations, _initial = seq.read_programme()
    levels = decks.request_levels(operations)
    accesses = {cycle_of(seq.access_phase_ns(index)) for index in range(len(operations))}
    assert accesses == {1 + cycle_of(seq.LEAD_NS) + 4 * index for index in range(len(operations))}
    for cycle, level in enumerate(levels["req"]):
        assert level == int(cycle in accesses)


def test_address_kind_and_data_match_each_request():
    operations = [seq.write(5, 1), seq.read(10), seq.write(3, 0)]
    levels = decks.request_levels(operations)
    for index, operation in enumerate(operations):
        access = cycle_of(seq.access_phase_ns(index))
        address = sum(levels[f"addr{bit}"][access] << bit for bit in range(4))
        assert address == operation.address
        assert levels["req_we"][access] == int(operation.kind == "write")
    # A read leaves the data of the write before it in place.
    assert levels["wdata"][cycle_of(seq.access_phase_ns(0))] == 1
    assert levels["wdata"][cycle_of(seq.access_phase_ns(1))] == 1
    assert levels["wdata"][cycle_of(seq.access_phase_ns(2))] == 0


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
    # Most significant bit first: wl_b[15] comes right after pch_b.
    assert decks.SEQUENCER_OUTPUTS[:3] == ["pch", "wl15", "wl14"]
    assert decks.SEQUENCER_OUTPUTS[-5:] == ["we", "din", "sae", "rdata", "rerr"]


def test_unknown_operation_is_refused():
    with pytest.raises(ValueError):
        seq.Operation("erase", 0)
