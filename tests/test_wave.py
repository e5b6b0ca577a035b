# ----------------------------------------------------------------------------
# test_wave.py  --  wrdata and log readers
# ----------------------------------------------------------------------------

import pytest

from ourcolsd.wave import BadInput, Trace, analysis_seconds, read_log_values, read_wrdata


def test_interpolation_known_answer():
    trace = Trace([0.0, 1.0, 2.0], [0.0, 10.0, 30.0])
    assert trace.at(0.5) == pytest.approx(5.0)
    assert trace.at(1.5) == pytest.approx(20.0)
    assert trace.at(2.0) == 30.0
    with pytest.raises(BadInput):
        trace.at(2.5)


def test_times_must_rise():
    with pytest.raises(BadInput):
        Trace([0.0, 1.0, 1.0], [0, 1, 2])


def test_wrdata_pairs(tmp_path):
    path = tmp_path / "x.dat"
    path.write_text(" 0 1 0 -1\n 1e-9 2 1e-9 -2\n 2e-9 3 2e-9 -3\n")
    traces = read_wrdata(path, ["a", "b"])
    assert traces["a"].at(1.5e-9) == pytest.approx(2.5)
    assert traces["b"].at(2e-9) == pytest.approx(-3)


@pytest.mark.parametrize("text", ["", " 0 1 0\n", " 0 1 0 x\n 1 2 1 3\n", " 0 1 0 1\n 1 2 2 3\n"])
def test_wrdata_garbled(tmp_path, text):
    path = tmp_path / "x.dat"
    path.write_text(text)
    with pytest.raises(BadInput):
        read_wrdata(path, ["a", "b"])


def test_wrdata_missing(tmp_path):
    with pytest.raises(BadInput):
        read_wrdata(tmp_path / "none.dat", ["a"])


def test_log_values(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("fclk_hz             =  1.000000e+07\nn_cycles = 64\nother = failed\n"
                    "Total analysis time (seconds) = 12.5\n")
    assert read_log_values(path, ["fclk_hz", "n_cycles"]) == {"fclk_hz": 1e7, "n_cycles": 64}
    assert analysis_seconds(path) == 12.5
    with pytest.raises(BadInput):
        read_log_values(path, ["other"])
    with pytest.raises(BadInput):
        analysis_seconds(tmp_path / "none.log")


def test_wrdata_equal_times_keep_the_later(tmp_path):
    path = tmp_path / "x.dat"
    path.write_text(" 0 1\n 1e-9 2\n 1e-9 2.5\n 2e-9 3\n")
    trace = read_wrdata(path, ["a"])["a"]
    assert trace.time == [0.0, 1e-9, 2e-9]
    assert trace.at(1e-9) == pytest.approx(2.5)
    path.write_text(" 0 1\n 2e-9 2\n 1e-9 3\n")
    with pytest.raises(BadInput):
        read_wrdata(path, ["a"])
