# ----------------------------------------------------------------------------
# test_ideal.py  --  ideal count, offset and decoding
# ----------------------------------------------------------------------------

import pytest

from ourcolsd.ideal import GAIN, VR, analog_error, ideal_count, offset_volts, twos_complement, worst_error

# Column levels 1.05 V reset and 1.05 to 0.25 V signal, N = 64: the reset
# phase counts 60 and leaves 0.444 a Vr, and the five counts step by 14.


@pytest.mark.parametrize("signal, count", [(1.05, 0), (0.85, 14), (0.65, 28), (0.45, 42), (0.25, 56)])
def test_counts_of_the_five_inputs(signal, count):
    result = ideal_count(1.05 - 0.2, signal - 0.2, 64)
    assert result.count == count
    assert result.reset_count == 60
    assert result.reset_residue / (GAIN * VR) == pytest.approx(4 / 9, abs=1e-6)


def test_flip_changes_the_count_where_the_residue_is_large():
    working = ideal_count(1.055 - 0.2, 0.65 - 0.2, 64)
    dead = ideal_count(1.055 - 0.2, 0.65 - 0.2, 64, flip=False)
    assert (working.count, dead.count) == (29, 27)


def test_count_follows_the_identity():
    result = ideal_count(0.7311, 0.2457, 64)
    expected = 64 * (0.7311 - 0.2457) / VR + result.signal_residue / (GAIN * VR)
    assert result.count == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("offset", [5e-3, -5e-3, 0.3e-3, -0.3e-3])
def test_offset_has_its_own_sign_and_size(offset):
    result = ideal_count(0.5 + offset, 0.5, 64)
    assert offset_volts(result.count, result.signal_residue, 64) == pytest.approx(offset, abs=1e-9)


def test_offset_is_not_count_plus_residue():
    result = ideal_count(0.505, 0.5, 64)
    plus = (result.count + result.signal_residue / (GAIN * VR)) * VR / 64
    assert abs(plus - 5e-3) > 1e-3


# Four cycles, reset 0.85 V and signal 0.05 V above VREFN, D = 4, V_S =
# -45 mV: 4 - 4 (0.8/0.9) + 0.045/0.225. A doubled a reads 0.5444, a
# doubled Vr 2.3222, a swapped residue sign 0.2444, swapped levels 7.7556.
def test_analog_error_known_answer():
    assert analog_error(4, 0.85, 0.05, -0.045, 4) == pytest.approx(0.644444, abs=1e-6)
    assert analog_error(-1, 0.85, 0.85, 0.0225, 4) == pytest.approx(-1.1, abs=1e-9)


@pytest.mark.parametrize("reset, signal", [(1.05, 1.05), (1.05, 0.85), (1.05, 0.65), (0.7311, 0.2457), (0.25, 0.25)])
def test_analog_error_of_ideal_parts_is_zero(reset, signal):
    result = ideal_count(reset - 0.2, signal - 0.2, 64)
    assert analog_error(result.count, reset - 0.2, signal - 0.2, result.signal_residue, 64) == pytest.approx(0, abs=1e-9)


def test_dead_flip_reads_twice_the_reset_residue():
    # reset 1.05 V leaves 4/9 of a Vr, so a dead flip reads -8/9 count at
    # every signal level, though the count itself does not move
    for signal in (1.05, 0.65, 0.25):
        working = ideal_count(0.85, signal - 0.2, 64)
        dead = ideal_count(0.85, signal - 0.2, 64, flip=False)
        assert analog_error(dead.count, 0.85, signal - 0.2, dead.signal_residue, 64) == pytest.approx(-8 / 9, abs=1e-9)
        assert dead.count == working.count


@pytest.mark.parametrize("count, reset, residue, cycles", [
    (1, 0.5, float("nan"), 64), (1, float("inf"), 0.0, 64), (None, 0.5, 0.0, 64), (1, "0.5", 0.0, 64),
    (1, 0.5, 0.0, 0)])
def test_analog_error_refuses_garbled_input(count, reset, residue, cycles):
    with pytest.raises(ValueError):
        analog_error(count, reset, 0.5, residue, cycles)


def test_worst_error_in_both_orders():
    assert worst_error([3, 7, 9], [3, 5, 9]) == 2
    assert worst_error([9, 7, 3], [9, 5, 3]) == 2
    assert worst_error([1, 1], [0, 2]) == 1


def test_worst_error_refuses_unequal_lists():
    with pytest.raises(ValueError):
        worst_error([1, 2], [1])
    with pytest.raises(ValueError):
        worst_error([], [])


def test_twos_complement():
    assert twos_complement([1, 0, 1] + [0] * 9) == 5
    assert twos_complement([1, 0, 1, 1] + [1] * 8) == -3
    assert twos_complement([0] * 11 + [1]) == -2048
    with pytest.raises(ValueError):
        twos_complement([0, 2])


def test_cycles_must_be_positive():
    with pytest.raises(ValueError):
        ideal_count(0.5, 0.5, 0)
