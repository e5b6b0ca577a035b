# ----------------------------------------------------------------------------
# test_ideal.py  --  ideal count, offset and decoding
# ----------------------------------------------------------------------------

import pytest

from ourcolsd.ideal import GAIN, VR, ideal_count, offset_volts, twos_complement, worst_error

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
