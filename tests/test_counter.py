# ----------------------------------------------------------------------------
# test_counter.py  --  counter replay and applied decisions
# ----------------------------------------------------------------------------

import pytest

from ourcolsd.counter import applied_decisions, count_at, crossings, decision_checks, line_events, read_counts, replay
from ourcolsd.wave import BadInput, Trace

NS = 1e-9


def lines(pulses, en_fall=None, length=400):
    """Clear, enable and count traces: clear until 20 ns, EN high from 40 ns, low count pulses."""
    time = [step * NS for step in range(length + 1)]
    clearb = [1.8 * (step >= 20) for step in range(length + 1)]
    en = [1.8 * (step >= 40 and (en_fall is None or step < en_fall)) for step in range(length + 1)]
    countb = [0.0 if any(start <= step < start + 10 for start in pulses) else 1.8 for step in range(length + 1)]
    return {"clearb": Trace(time, clearb), "en": Trace(time, en), "countb": Trace(time, countb)}


def test_crossings_known_answer():
    trace = Trace([0.0, 1.0, 2.0, 3.0], [0.0, 1.8, 1.8, 0.0])
    assert crossings(trace, 0.9) == [(pytest.approx(0.5), 1), (pytest.approx(2.5), 0)]


def test_events_in_time_order():
    events = line_events(lines([100]), 0.9)
    assert [event[1:] for event in events] == [(0, 0, 1), (1, 0, 1), (1, 1, 1), (1, 1, 0), (1, 1, 1)]
    assert [event[0] / NS for event in events[1:]] == pytest.approx([19.5, 39.5, 99.5, 109.5])


def test_replay_counts_pulses(tmp_path):
    changes = replay(line_events(lines([100, 150, 200, 250, 300]), 0.9), tmp_path)
    assert count_at(changes, 390 * NS) == 5
    assert count_at(changes, 180 * NS) == 2


def test_replay_inverts_at_enable_fall(tmp_path):
    changes = replay(line_events(lines([100, 150], en_fall=250), 0.9), tmp_path)
    assert count_at(changes, 240 * NS) == 2
    assert count_at(changes, 390 * NS) == -3


def test_count_before_clear_is_unknown(tmp_path):
    changes = replay(line_events(lines([100]), 0.9), tmp_path)
    with pytest.raises(BadInput):
        count_at(changes, 0.0)


def test_applied_decisions_sign():
    time = [step * NS for step in range(101)]
    dec = Trace(time, [1.8 * (step < 30 or 60 <= step < 70) for step in range(101)])
    en = Trace(time, [1.8] * 101)
    reset, signal = [5 * NS, 15 * NS, 25 * NS, 35 * NS], [55 * NS, 65 * NS]
    assert applied_decisions(dec, en, reset, signal, 0.9) == 2
    assert applied_decisions(dec, en, signal, reset, 0.9) == -2
    low = Trace(time, [0.0] * 101)
    assert applied_decisions(dec, low, reset, signal, 0.9) == 0


def test_missing_program_fails(tmp_path):
    with pytest.raises(BadInput):
        replay(line_events(lines([100]), 0.9), tmp_path, program=tmp_path / "nothing")


def test_missing_line_fails():
    traces = lines([100])
    del traces["en"]
    with pytest.raises(BadInput):
        line_events(traces, 0.9)


def test_garbled_or_cut_counts_fail(tmp_path):
    path = tmp_path / "counts.txt"
    path.write_text("0.0000 000000000001\nend 3\n")
    assert read_counts(path, 3) == [(0.0, 1)]
    with pytest.raises(BadInput):
        read_counts(path, 4)
    path.write_text("0.0000 0001\nend 3\n")
    with pytest.raises(BadInput):
        read_counts(path, 3)
    path.write_text("0.0000 000000000001\n")
    with pytest.raises(BadInput):
        read_counts(path, 3)


def test_decision_checks_known_answer():
    time = [step * NS for step in range(301)]
    # cycles of 100 ns: strobe rises at 2 ns, phi2e high 52 to 98 ns
    strobe = Trace(time, [1.8 * (2 <= step % 100 < 30) for step in range(301)])
    phi2e = Trace(time, [1.8 * (52 <= step % 100 < 98) for step in range(301)])
    clearb = Trace(time, [1.8] * 301)
    # decisions 1, 0, 1; DEC follows at 10 ns, then slips low at 160 ns
    cmpq = Trace(time, [1.8 * (step < 105 or step >= 205) for step in range(301)])
    good = Trace(time, [1.8 * (step < 110 or step >= 210) for step in range(301)])
    slipped = Trace(time, [1.8 * (step < 110 or 160 <= step < 170 or step >= 210) for step in range(301)])
    assert decision_checks(good, phi2e, clearb, cmpq, strobe, 0.9, 10 * NS, 1 * NS) == (0, 0, 3)
    assert decision_checks(slipped, phi2e, clearb, cmpq, strobe, 0.9, 10 * NS, 1 * NS) == (2, 0, 3)
    # a DEC stuck high misses the one low decision, stuck low the two high ones
    stuck = Trace(time, [1.8] * 301)
    assert decision_checks(stuck, phi2e, clearb, cmpq, strobe, 0.9, 10 * NS, 1 * NS)[1] == 1
    low = Trace(time, [0.0] * 301)
    assert decision_checks(low, phi2e, clearb, cmpq, strobe, 0.9, 10 * NS, 1 * NS)[1] == 2
    # cycles under clear are not compared, and a clear is no slip
    cleared = Trace(time, [0.0] * 301)
    assert decision_checks(stuck, phi2e, cleared, cmpq, strobe, 0.9, 10 * NS, 1 * NS)[2] == 0
    assert decision_checks(slipped, phi2e, cleared, cmpq, strobe, 0.9, 10 * NS, 1 * NS)[0] == 0
