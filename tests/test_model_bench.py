# ----------------------------------------------------------------------------
# test_model_bench.py  --  model parameters from made-up block figures
# ----------------------------------------------------------------------------

import math

import pytest

from ourcolsd import model_bench
from ourcolsd.model_bench import BenchError


# Settling: slew then an exponential tail

def test_slew_and_tail_recovered():
    # 0.225 V at 15 V/us into a 6 ns tail: 0.09 V linear, 9 ns of slew
    settle = model_bench.settle_time(0.225, 0.015, 6.0)
    assert settle == pytest.approx(9.0 + 6.0 * math.log(0.09 / 0.000225))
    tau, slew = model_bench.settling_parameters(0.225, settle, 6.0 * math.log(10))
    assert tau == pytest.approx(6.0)
    assert slew == pytest.approx(15.0, rel=1e-6)


def test_falling_step_uses_its_size():
    tau, slew = model_bench.settling_parameters(-0.225, 45.0, 6.0 * math.log(10))
    assert tau == pytest.approx(6.0)
    assert model_bench.settle_time(0.225, slew * 1e-3, tau) == pytest.approx(45.0)


def test_fast_settling_is_one_exponential():
    # settles sooner than its tail allows: tau from the settling time alone
    tau, slew = model_bench.settling_parameters(0.225, 30.0, 20.0)
    assert tau == pytest.approx(30.0 / math.log(1000))
    assert model_bench.settle_time(0.225, slew * 1e-3, tau) == pytest.approx(30.0)


def test_bad_settling_figures_fail():
    with pytest.raises(BenchError):
        model_bench.settling_parameters(0.0, 40.0, 10.0)
    with pytest.raises(BenchError):
        model_bench.settling_parameters(0.2, -1.0, 10.0)


# Figures printed by the decks

def test_figures_read():
    text = "gain at 0.7 V: 70 dB\ngain_db = 71.5\na_ratio = 0.2495\n"
    assert model_bench.read_figures(text, ["gain_db", "a_ratio"], "deck") == {
        "gain_db": 71.5, "a_ratio": 0.2495}


def test_missing_figure_fails():
    with pytest.raises(BenchError):
        model_bench.read_figures("gain_db = 71.5\n", ["gain_db", "a_ratio"], "deck")


def test_empty_or_garbled_figure_fails():
    with pytest.raises(BenchError):
        model_bench.read_figures("out_low = \n", ["out_low"], "deck")
    with pytest.raises(BenchError):
        model_bench.read_figures("out_low = nan\n", ["out_low"], "deck")
    with pytest.raises(BenchError):
        model_bench.read_figures("out_low = 1\nout_low = 2\n", ["out_low"], "deck")


# INL grid

def test_grid_spans_the_range():
    clusters = model_bench.grid()
    assert len(clusters) == model_bench.CLUSTERS
    assert clusters[0][0] == 0.0
    assert clusters[-1][-1] == pytest.approx(model_bench.SPAN)
    for cluster in clusters:
        assert cluster[-1] - cluster[0] > model_bench.LSB


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError):
        model_bench.environment()


# Per-cycle offset from the two steps

def test_step_offset_known_answer():
    # a = 0.25 and c = -3 mV: up 0.222 V, down -0.228 V
    offset, a_step = model_bench.step_offset(0.222, -0.228, 1.0)
    assert offset == pytest.approx(-0.003)
    assert a_step == pytest.approx(0.25)
    offset, _ = model_bench.step_offset(0.228, -0.222, 1.0)
    assert offset == pytest.approx(0.003)


def test_step_offset_with_cr_ratio():
    # Cr/Cs = 1.02 lengthens only the falling step
    offset, a_step = model_bench.step_offset(0.225 + 0.001, -1.02 * 0.225 + 0.001, 1.02)
    assert offset == pytest.approx(0.001)
    assert a_step == pytest.approx(0.25)


def test_steps_the_wrong_way_fail():
    with pytest.raises(BenchError):
        model_bench.step_offset(-0.22, 0.22, 1.0)
    with pytest.raises(BenchError):
        model_bench.step_offset(0.22, 0.0, 1.0)
