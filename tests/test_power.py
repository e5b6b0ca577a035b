# ----------------------------------------------------------------------------
# test_power.py  --  power bench counter figures on made-up runs
# ----------------------------------------------------------------------------

import pytest

from ourcolsd import power

CYCLES = 4
LENGTH = 2 * CYCLES + 7
PERIOD = 100e-9
WARM = 10 * PERIOD
STEP = 5e-9
# reset and signal levels: ideal counts 3 and -2 at four cycles
LEVELS = [(1.05, 0.25), (0.45, 1.05)]
IDEAL = [3, -2]


def make_run(folder, counts=None, applied=None, reset_counts=None, seconds=50):
    """A run folder as the deck leaves it: DEC high in the first enabled
    cycles of a phase gives the applied decisions, D0 to D11 hold the reset
    count until the first EN fall and the count after it."""
    counts = IDEAL if counts is None else counts
    applied = IDEAL if applied is None else applied
    reset_counts = [max(high, 0) for high in applied] if reset_counts is None else reset_counts
    (folder / "run.log").write_text(
        f"fclk_hz = {1 / PERIOD:.6e}\nn_cycles = {CYCLES}\nn_inputs = {len(LEVELS)}\n"
        f"t_warm = {WARM:.6e}\nn_period = {LENGTH}\nvdd_v = 1.8\n"
        f"power_uw = 400\nTotal analysis time (seconds) = {seconds}\n")
    rows = []
    for step in range(int(round((WARM + len(LEVELS) * LENGTH * PERIOD) / STEP)) + 1):
        time = step * STEP
        index = min(max(int((time - WARM) // (LENGTH * PERIOD)), 0), len(LEVELS) - 1)
        cycle = (time - WARM - index * LENGTH * PERIOD) / PERIOD
        number = int(cycle // 1)
        reset, signal = LEVELS[index]
        level = reset if cycle < CYCLES + 2.5 else signal
        en = 2.02 <= cycle < CYCLES + 2.02 or CYCLES + 6.02 <= cycle < 2 * CYCLES + 6.02
        high = applied[index]
        dec = 0 <= number - 2 < max(high, 0) or 0 <= number - CYCLES - 6 < max(-high, 0)
        held = reset_counts[index] if cycle < CYCLES + 2.1 else counts[index]
        bits = [(held >> bit) & 1 for bit in range(12)]
        columns = [level, 1.8 * dec, 1.8 * en, *(1.8 * bit for bit in bits)]
        rows.append(" ".join(f"{time:.9e} {column:.9e}" for column in columns))
    (folder / "power.dat").write_text("\n".join(rows) + "\n")


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_known_run(tmp_path, capsys):
    make_run(tmp_path)
    assert power.main([str(tmp_path)]) == 0
    found = printed(capsys)
    assert [found[f"count_{n}"] for n in (1, 2)] == ["3", "-2"]
    assert [found[f"applied_{n}"] for n in (1, 2)] == ["3", "-2"]
    assert [found[f"ideal_{n}"] for n in (1, 2)] == ["3", "-2"]
    assert [found[f"count_reset_{n}"] for n in (1, 2)] == ["3", "0"]
    assert found["counter_error"] == "0"
    assert found["error_counts"] == "0"
    assert float(found["cpu_s_per_conversion"]) == pytest.approx(25)


@pytest.mark.parametrize("slip", [0, 1])
def test_slip_shows(tmp_path, capsys, slip):
    counts = list(IDEAL)
    counts[slip] -= 1
    make_run(tmp_path, counts=counts)
    assert power.main([str(tmp_path)]) == 0
    found = printed(capsys)
    assert found["counter_error"] == "1"
    assert found["error_counts"] == "1"
    assert int(found[f"applied_{slip + 1}"]) - int(found[f"count_{slip + 1}"]) == 1


@pytest.mark.parametrize("shifts", [(1, -3), (-3, 1)])
def test_worst_error_is_picked(tmp_path, capsys, shifts):
    counts = [ideal + shift for ideal, shift in zip(IDEAL, shifts)]
    make_run(tmp_path, counts=counts)
    assert power.main([str(tmp_path)]) == 0
    found = printed(capsys)
    assert found["counter_error"] == "3"
    assert found["error_counts"] == "3"


def test_slips_that_cancel_show(tmp_path, capsys):
    # one extra count in each phase leaves the final count right
    make_run(tmp_path, reset_counts=[4, 0])
    assert power.main([str(tmp_path)]) == 0
    found = printed(capsys)
    assert found["count_1"] == found["applied_1"] == "3"
    assert found["counter_error"] == "1"


def test_analog_error_is_no_counter_error(tmp_path, capsys):
    shifted = [IDEAL[0] - 2, IDEAL[1]]
    make_run(tmp_path, counts=shifted, applied=shifted)
    assert power.main([str(tmp_path)]) == 0
    found = printed(capsys)
    assert found["counter_error"] == "0"
    assert found["error_counts"] == "2"


def test_missing_or_garbled_run_fails(tmp_path):
    assert power.main([str(tmp_path)]) == 1
    make_run(tmp_path)
    with open(tmp_path / "power.dat", "a") as stream:
        stream.write("1e-3 oops\n")
    assert power.main([str(tmp_path)]) == 1


def test_log_without_inputs_fails(tmp_path):
    make_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("n_inputs", "n_other"))
    assert power.main([str(tmp_path)]) == 1


def test_undecided_bit_fails(tmp_path):
    make_run(tmp_path)
    data = tmp_path / "power.dat"
    rows = [line.split() for line in data.read_text().splitlines()]
    for row in rows:
        row[7] = "9.000000000e-01"
    data.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    assert power.main([str(tmp_path)]) == 1
