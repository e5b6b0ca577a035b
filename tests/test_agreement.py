# ----------------------------------------------------------------------------
# test_agreement.py  --  model against transistors, figures and deck
# ----------------------------------------------------------------------------

import pytest

from ourcolsd import agreement
from ourcolsd.ideal import VREFN, ideal_count
from ourcolsd.model_bench import ROOT, BenchError

IDEAL = {
    "a_ratio": 0.25, "cr_cs": 1.0, "gain_db": 200.0, "gain_low_db": 200.0, "gain_high_db": 200.0,
    "offset_v": 0.0, "cycle_offset": 0.0, "tau_up_ns": 0.1, "tau_down_ns": 0.1,
    "slew_up": 1e6, "slew_down": 1e6, "out_low": 0.1, "out_high": 1.7,
}


# Worst difference

def test_worst_difference_known():
    assert agreement.worst_difference([0, 14, 56], [0, 15, 58]) == 2


def test_worst_difference_sign():
    # a swapped sign would give 0
    assert agreement.worst_difference([5], [-5]) == 10


def test_worst_picked_in_both_orders():
    assert agreement.worst_difference([1, 0], [0, 3]) == 3
    assert agreement.worst_difference([0, 1], [3, 0]) == 3
    assert agreement.worst_difference([0, 3], [1, 0]) == 3


@pytest.mark.parametrize("model, transistor", [
    ([], []), ([1, 2], [1]), ([1.5], [1]), ([None], [1]), (["3"], [3]), ([True], [1]),
])
def test_missing_or_garbled_counts_fail(model, transistor):
    with pytest.raises(BenchError):
        agreement.worst_difference(model, transistor)


# Deck

def deck_text():
    return (ROOT / "benches/conversion.sp").read_text()


def test_deck_from_conversion_deck():
    text = agreement.conversion_deck(deck_text(), "/h.spice", "/n.spice", "CHANNEL", root="/p")
    assert ".param inputs  = 3\n" in text
    assert ".param inputs  = 5" not in text
    assert ".include /h.spice\n.include /n.spice\n\nCHANNEL\n" in text
    assert ".include /p/benches/conditions.sp\n" in text
    assert ".param ls3 = 0.250\n" in text
    assert ".include /p/build/sequence/sequencer_64.sp\n" in text
    assert "../spice/channel.sp" not in text
    # the rest of the deck is kept as it is
    assert text.split(".option")[1] == deck_text().split(".option")[1]


@pytest.mark.parametrize("old, new", [
    (".include ../spice/channel.sp\n", ""),
    (".include conditions.sp\n", ""),
    (".param inputs  = 5\n", ".param inputs  = 5\n.param inputs  = 4\n"),
    ("sequencer_64.sp", "sequencer_128.sp"),
])
def test_garbled_deck_fails(old, new):
    assert old in deck_text()
    with pytest.raises(BenchError):
        agreement.conversion_deck(deck_text().replace(old, new), "/h", "/n", "CHANNEL")


def test_failed_run_fails(tmp_path):
    deck = "failed run\n.include /nokit/models.spice\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n"
    with pytest.raises(BenchError):
        agreement.run_conversion(tmp_path / "run", deck)


# Model at the run's levels

@pytest.mark.parametrize("signal", [1.05, 0.85, 0.25])
def test_model_count_ideal(tmp_path, signal):
    expected = ideal_count(1.05 - VREFN, signal - VREFN, 64).count
    assert agreement.model_count(tmp_path, IDEAL, 1.05, signal, 10e6)[0] == expected


def test_model_count_known(tmp_path):
    # N (x_R - x_S)/Vr = 56.9 at 1.05 and 0.25 V, 14.2 at 1.05 and 0.85 V
    # residues -0.889 and -0.222 of a step, a Vr/4
    count, residue = agreement.model_count(tmp_path / "low", IDEAL, 1.05, 0.25, 10e6)
    assert (count, residue) == (56, pytest.approx(-0.2, abs=1e-6))
    count, residue = agreement.model_count(tmp_path / "mid", IDEAL, 1.05, 0.85, 10e6)
    assert (count, residue) == (14, pytest.approx(-0.05, abs=1e-6))


def test_model_level_garbled(tmp_path):
    with pytest.raises(BenchError):
        agreement.model_count(tmp_path, IDEAL, float("nan"), 0.25, 10e6)


# Bench

def test_bench_without_corner_fails(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError):
        agreement.main()
