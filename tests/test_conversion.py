# ----------------------------------------------------------------------------
# test_conversion.py  --  conversion bench figures on made-up runs
# ----------------------------------------------------------------------------

import pytest

from ourcolsd import conversion
from ourcolsd.ideal import GAIN, VR, ideal_count

CYCLES = 4
LENGTH = 2 * CYCLES + 7
PERIOD = 100e-9
WARM = 10 * PERIOD
STEP = 5e-9
LEVELS = [(1.05, 1.05), (1.05, 0.85), (1.055, 0.65), (1.05, 0.45), (1.05, 0.25)]


def make_run(folder, counts=None, flip=True, residue=0.1, final=0.02, out_swing=0.0):
    """A run folder as the deck leaves it, with chosen counts and residues."""
    counts = counts or [ideal_count(r - 0.2, s - 0.2, CYCLES).count for r, s in LEVELS]
    (folder / "run.log").write_text(
        f"fclk_hz = {1 / PERIOD:.6e}\nn_cycles = {CYCLES}\nt_warm = {WARM:.6e}\n"
        f"n_period = {LENGTH}\nvdd_v = 1.8\nTotal analysis time (seconds) = 50\n")
    rows = []
    steps = int(round((WARM + 5 * LENGTH * PERIOD) / STEP))
    for step in range(steps + 1):
        time = step * STEP
        index = min(max(int((time - WARM) // (LENGTH * PERIOD)), 0), 4)
        cycle = (time - WARM - index * LENGTH * PERIOD) / PERIOD
        reset, signal = LEVELS[index]
        level = reset if cycle < CYCLES + 2.5 else signal
        v = residue if cycle < CYCLES + 2.5 else (-residue if flip else residue)
        v = final if cycle > 2 * CYCLES + 5 else v
        out = 0.7 + v + out_swing * (1 if int(cycle) % 2 else -1)
        value = counts[index] & 0xFFF
        bits = [1.8 * ((value >> bit) & 1) for bit in range(12)]
        columns = [out, 0.7, level, *bits]
        rows.append(" ".join(f"{time:.9e} {column:.9e}" for column in columns))
    (folder / "conversion.dat").write_text("\n".join(rows) + "\n")


def test_ideal_run_reads_zero_error(tmp_path, capsys):
    make_run(tmp_path)
    assert conversion.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["error_counts"] == "0"
    assert float(printed["flip_error_pct"]) == pytest.approx(0, abs=1e-6)
    assert float(printed["col_min_v"]) == pytest.approx(0.25)
    assert float(printed["col_max_v"]) == pytest.approx(1.055)
    assert float(printed["out_max_v"]) == pytest.approx(0.8, abs=1e-6)
    assert float(printed["out_min_v"]) == pytest.approx(0.6, abs=1e-6)
    assert float(printed["cpu_s_per_conversion"]) == pytest.approx(10)


@pytest.mark.parametrize("wrong", [0, 4])
def test_worst_error_in_either_place(tmp_path, capsys, wrong):
    counts = [ideal_count(r - 0.2, s - 0.2, CYCLES).count for r, s in LEVELS]
    counts[wrong] -= 2
    make_run(tmp_path, counts)
    assert conversion.main([str(tmp_path)]) == 0
    assert "error_counts = 2" in capsys.readouterr().out


def test_dead_flip_shows(tmp_path, capsys):
    make_run(tmp_path, flip=False, residue=0.1)
    assert conversion.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["flip_error_pct"]) == pytest.approx(100 * 0.2 / (GAIN * VR), rel=1e-3)


def test_out_extremes_follow_the_swing(tmp_path, capsys):
    make_run(tmp_path, residue=0.0, final=0.0, out_swing=0.15)
    assert conversion.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["out_max_v"]) == pytest.approx(0.85, abs=1e-6)
    assert float(printed["out_min_v"]) == pytest.approx(0.55, abs=1e-6)


def test_offset_sign(tmp_path, capsys):
    counts = [ideal_count(r - 0.2, s - 0.2, CYCLES).count for r, s in LEVELS]
    counts[0] = 1
    make_run(tmp_path, counts, final=0.0)
    assert conversion.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_uv"]) == pytest.approx(1e6 * VR / CYCLES, rel=1e-4)


def test_missing_or_garbled_run_fails(tmp_path):
    assert conversion.main([str(tmp_path)]) == 1
    make_run(tmp_path)
    with open(tmp_path / "conversion.dat", "a") as stream:
        stream.write("1e-3 oops\n")
    assert conversion.main([str(tmp_path)]) == 1


def test_log_without_settings_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "run.log").write_text("nothing here\n")
    assert conversion.main([str(tmp_path)]) == 1
