# ==============================================================================
# test_decks.py  Phase levels of the generated column decks
# ==============================================================================

from kalsa import decks
from kalsa import sequence as seq


def cycle_of(time_ns):
    return round(time_ns / seq.PERIOD_NS)


def test_din_changes_with_we_in_the_access_phase():
    operations, _initial = seq.write_programme()
    levels = decks.phase_levels(operations)
    for index, operation in enumerate(operations):
        precharge = cycle_of(seq.start_ns(index))
        access = cycle_of(seq.access_phase_ns(index))
        assert levels["we"][precharge] == 0 and levels["we"][access] == 1
        assert levels["din"][access] == operation.data
        # The old data is still presented through the precharge cycle.
        assert levels["din"][precharge] == (1 - operation.data if index else 0)


def test_reads_raise_sense_enable_in_the_sense_phase_only():
    operations, _initial = seq.read_programme()
    levels = decks.phase_levels(operations)
    for index, operation in enumerate(operations):
        access = cycle_of(seq.access_phase_ns(index))
        sense = cycle_of(seq.sense_phase_ns(index))
        word_line = levels[f"wl{operation.address}"]
        assert word_line[access] == 0 and word_line[sense] == 1
        if operation.kind == "read":
            assert levels["sae"][access] == 0 and levels["sae"][sense] == 1
            assert levels["we"][access] == 0
