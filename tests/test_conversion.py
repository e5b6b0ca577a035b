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
LEVELS = [(1.05, 1.05), (1.05, 0.85), (1.05, 0.65), (1.05, 0.45), (1.05, 0.25)]


def sequencer_levels(number):
    """clr rst up en flip tx done after the edge of a conversion's cycle number, -1 before the first."""
    if number < 0:
        return [1, 1, 1, 0, 0, 0, 0]
    return [int(number == 0), int(number < 2), int(number < CYCLES + 2),
            int(2 <= number < CYCLES + 2 or CYCLES + 6 <= number < 2 * CYCLES + 6),
            int(number >= CYCLES + 2), int(number in (CYCLES + 3, CYCLES + 4)), int(number == LENGTH - 1)]


def write_log(path, conversions=5, cycles=CYCLES, length=LENGTH):
    lines = [f"# sequencer RTL run: n {cycles} conversions {conversions} length {length}", "# cycle ..."]
    lines.append("-1 " + " ".join(str(bit) for bit in sequencer_levels(-1)))
    for number in range(conversions * length):
        lines.append(f"{number} " + " ".join(str(bit) for bit in sequencer_levels(number % length)))
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(autouse=True)
def sequencer_log(tmp_path, monkeypatch):
    log = tmp_path / "sequencer_{n}.log"
    write_log(tmp_path / f"sequencer_{CYCLES}.log")
    monkeypatch.setattr(conversion, "SEQUENCE_LOG", str(log))
    return tmp_path / f"sequencer_{CYCLES}.log"


def make_run(folder, counts=None, flip=True, residue=0.1, final=0.02, out_swing=0.0, slip=None,
             dec_glitch=None, cmp_glitch=None, kick=None, inputs=5, pin_fault=None):
    """A run folder as the deck leaves it, with chosen counts and residues.

    Each count is made of DEC high in its first enabled cycles; slip names a
    conversion whose count line misses its first pulse while DEC is high.
    The comparator decides 5% of a cycle after its start and DEC follows at
    10%, inside phi1; a glitch is a 10 ns pulse at the given time. kick maps
    (conversion, cycle) to COL's offset from its level through that phi1,
    which ends after phi1e. final is the residue after the last signal
    phi2, one for all conversions or a list of one each. pin_fault is a
    (pin, cycle of the run) whose level is inverted through that cycle.
    """
    counts = counts or [ideal_count(r - 0.2, s - 0.2, CYCLES).count for r, s in LEVELS]
    (folder / "run.log").write_text(
        f"fclk_hz = {1 / PERIOD:.6e}\nn_cycles = {CYCLES}\nn_inputs = {inputs}\nt_warm = {WARM:.6e}\n"
        f"n_period = {LENGTH}\nvdd_v = 1.8\nTotal analysis time (seconds) = 50\n")
    rows = []
    steps = int(round((WARM + inputs * LENGTH * PERIOD) / STEP))
    for step in range(steps + 1):
        time = step * STEP
        index = min(max(int((time - WARM) // (LENGTH * PERIOD)), 0), inputs - 1)
        cycle = (time - WARM - index * LENGTH * PERIOD) / PERIOD
        number, phi2 = int(cycle // 1), cycle % 1 >= 0.5
        latched, compared = int((cycle - 0.1) // 1), int((cycle - 0.05) // 1)
        reset, signal = LEVELS[index]
        level = reset if cycle < CYCLES + 2.5 else signal
        v = residue if cycle < CYCLES + 2.5 else (-residue if flip else residue)
        v = (final[index] if isinstance(final, list) else final) if cycle > 2 * CYCLES + 5 else v
        out = 0.7 + v + out_swing * (1 if int(cycle) % 2 else -1)
        clear = time < WARM or cycle < 1.02 or cycle >= LENGTH - 0.25
        en = 2.02 <= cycle < CYCLES + 2.02 or CYCLES + 6.02 <= cycle < 2 * CYCLES + 6.02

        def decision(number):
            reset_cycle, signal_cycle = number - 2, number - CYCLES - 6
            high = 0 <= reset_cycle < max(counts[index], 0) or 0 <= signal_cycle < max(-counts[index], 0)
            return high and time >= WARM

        dec, cmp = decision(latched), decision(compared)
        pulse = phi2 and en and dec and not (slip == index and number in (2, CYCLES + 6))
        dec = dec != (dec_glitch is not None and 0 <= time - dec_glitch < 10e-9)
        cmp = cmp != (cmp_glitch is not None and 0 <= time - cmp_glitch < 10e-9)
        phi2e = 0.52 <= cycle % 1 < 0.98
        phi1e = 0.02 <= cycle % 1 < 0.49
        phi1 = 0.02 <= cycle % 1 < 0.55
        col = level + ((kick or {}).get((index, number), 0.0) if phi1 and time >= WARM else 0.0)
        strobe = 0.02 <= cycle % 1 < 0.3
        run_cycle = int((time - WARM) // PERIOD) if time >= WARM + 0.02 * PERIOD else -1
        if time >= WARM and (time - WARM) % PERIOD < 0.02 * PERIOD:
            run_cycle -= 1
        pins = sequencer_levels(run_cycle % LENGTH if run_cycle >= 0 else -1)[:5]
        if pin_fault and run_cycle == pin_fault[1]:
            at = ["clr", "rst", "up", "en", "flip"].index(pin_fault[0])
            pins[at] = 1 - pins[at]
        columns = [out, 0.7, level, 1.8 * dec, 1.8 * en, 1.8 * (not pulse), 1.8 * (not clear),
                   1.8 * phi2e, 1.8 * strobe, 1.8 * cmp, col, 1.8 * phi1e,
                   1.8 * pins[0], 1.8 * pins[1], 1.8 * pins[2], 1.8 * pins[4]]
        rows.append(" ".join(f"{time:.9e} {column:.9e}" for column in columns))
    (folder / "conversion.dat").write_text("\n".join(rows) + "\n")


def test_ideal_run_reads_zero_error(tmp_path, capsys):
    make_run(tmp_path)
    assert conversion.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["error_counts"] == "0"
    assert float(printed["analog_error_counts"]) < 1
    assert float(printed["flip_error_pct"]) == pytest.approx(0, abs=1e-6)
    assert float(printed["col_min_v"]) == pytest.approx(0.25)
    assert float(printed["col_max_v"]) == pytest.approx(1.05)
    assert float(printed["out_max_v"]) == pytest.approx(0.8, abs=1e-6)
    assert float(printed["out_min_v"]) == pytest.approx(0.6, abs=1e-6)
    assert float(printed["cpu_s_per_conversion"]) == pytest.approx(10)
    assert float(printed["col_settle_pct"]) == pytest.approx(0, abs=1e-9)
    assert printed["counter_error"] == "0"
    assert printed["decision_slips"] == "0"
    assert printed["wrong_decisions"] == "0"
    assert int(printed["decisions_compared"]) >= 5 * 2 * CYCLES
    assert [int(printed[f"count_{n}"]) for n in range(1, 6)] == [int(printed[f"ideal_{n}"]) for n in range(1, 6)]


@pytest.mark.parametrize("slip", [0, 3])
def test_counter_slip_shows(tmp_path, capsys, slip):
    counts = [ideal_count(r - 0.2, s - 0.2, CYCLES).count for r, s in LEVELS]
    counts[0] = 2
    make_run(tmp_path, counts, slip=slip)
    assert conversion.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["counter_error"] == "1"
    assert int(printed[f"applied_{slip + 1}"]) - int(printed[f"count_{slip + 1}"]) == 1
    # an offset from a count that slipped is not printed
    assert ("offset_uv" in printed) == (slip != 0)


@pytest.mark.parametrize("wrong", [0, 4])
def test_worst_error_in_either_place(tmp_path, capsys, wrong):
    counts = [ideal_count(r - 0.2, s - 0.2, CYCLES).count for r, s in LEVELS]
    counts[wrong] -= 2
    make_run(tmp_path, counts)
    assert conversion.main([str(tmp_path)]) == 0
    assert "error_counts = 2" in capsys.readouterr().out


# Four cycles; N (x_R - x_S)/Vr is 0, 8/9, 16/9, 24/9 and 32/9 over the
# five inputs, and V_S/(a Vr) is 0.1 count for 22.5 mV. A doubled a or Vr
# moves every error by 0.05 count or more, a swapped sign by 0.2 or more.
@pytest.mark.parametrize("counts, finals, errors, worst", [
    ([0, 1, 2, 3, 4], [0.0225, 0.045, 0.045, 0.045, -0.045],
     [-0.1, -0.088889, 0.022222, 0.133333, 0.644444], 0.644444),
    ([-1, 1, 2, 3, 4], [0.0225, 0.045, 0.045, 0.045, 0.045],
     [-1.1, -0.088889, 0.022222, 0.133333, 0.244444], 1.1)])
def test_analog_error_known_answer(tmp_path, capsys, counts, finals, errors, worst):
    make_run(tmp_path, counts, final=finals)
    assert conversion.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert [int(printed[f"count_{n}"]) for n in range(1, 6)] == counts
    assert [float(printed[f"analog_error_{n}"]) for n in range(1, 6)] == pytest.approx(errors, abs=2e-6)
    assert float(printed["analog_error_counts"]) == pytest.approx(worst, abs=2e-6)


def test_garbled_residue_fails(tmp_path):
    # VG unreadable in the last row, where the final residue is read
    make_run(tmp_path)
    data = tmp_path / "conversion.dat"
    rows = [row.split() for row in data.read_text().splitlines()]
    rows[-1][3] = "nan"
    data.write_text("\n".join(" ".join(row) for row in rows) + "\n")
    assert conversion.main([str(tmp_path)]) != 0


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


def test_decision_faults_show(tmp_path, capsys):
    # DEC flips across the middle of the phi2 of cycle 10; the comparator
    # flips across its settled sample in cycle 20, inside phi1
    make_run(tmp_path, dec_glitch=WARM + 10.7 * PERIOD, cmp_glitch=WARM + 20.08 * PERIOD)
    assert conversion.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["decision_slips"] == "2"
    assert printed["wrong_decisions"] == "2"


@pytest.mark.parametrize("kicks", [(4e-4, -8e-4), (-8e-4, 4e-4)])
def test_column_error_at_phi1_end(tmp_path, capsys, kicks):
    # a reset-phase and a signal-phase sample left off their level, worst in
    # either order; a cycle outside the enabled ones does not count
    make_run(tmp_path, kick={(1, 3): kicks[0], (3, CYCLES + 7): kicks[1], (2, CYCLES + 3): 0.05})
    assert conversion.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["col_settle_pct"]) == pytest.approx(0.1, rel=0.02)


def test_missing_phi1e_fall_fails(tmp_path):
    make_run(tmp_path)
    data = tmp_path / "conversion.dat"
    rows = [row.split() for row in data.read_text().splitlines()]
    place = 2 * conversion.TRACES.index("phi1e") + 1
    data.write_text("\n".join(" ".join(row[:place] + ["0.0"] + row[place + 1:]) for row in rows) + "\n")
    assert conversion.main([str(tmp_path)]) != 0


def test_one_input_run(tmp_path, capsys):
    # the first input alone, equal levels, as the quick run makes it
    make_run(tmp_path, inputs=1)
    assert conversion.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["error_counts"] == "0"
    assert "count_2" not in printed
    assert float(printed["cpu_s_per_conversion"]) == pytest.approx(50)


def test_input_count_out_of_range_fails(tmp_path):
    make_run(tmp_path)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("n_inputs = 5", "n_inputs = 6"))
    assert conversion.main([str(tmp_path)]) != 0


def test_pins_follow_the_sequencer_log(tmp_path, capsys):
    make_run(tmp_path)
    conversion.main([str(tmp_path)])
    out = capsys.readouterr().out
    assert "sequence_mismatches = 0" in out
    assert f"sequence_checks = {5 * LENGTH * 5}" in out


@pytest.mark.parametrize("pin, cycle", [("flip", CYCLES + 1), ("rst", LENGTH + 1), ("clr", 2 * LENGTH)])
def test_pin_off_the_log_shows(tmp_path, capsys, pin, cycle):
    make_run(tmp_path, pin_fault=(pin, cycle))
    conversion.main([str(tmp_path)])
    assert "sequence_mismatches = 1" in capsys.readouterr().out


def test_missing_sequencer_log_fails(tmp_path, sequencer_log):
    make_run(tmp_path)
    sequencer_log.unlink()
    assert conversion.main([str(tmp_path)]) != 0


def test_sequencer_log_of_another_length_fails(tmp_path, sequencer_log):
    make_run(tmp_path)
    write_log(sequencer_log, conversions=2)
    assert conversion.main([str(tmp_path)]) != 0
