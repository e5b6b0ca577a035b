# ----------------------------------------------------------------------------
# test_sequence.py  --  sequencer log, PWL sources and pin check
# ----------------------------------------------------------------------------

import pytest

from ourcolsd import sequence
from ourcolsd.wave import BadInput, Trace

N = 2
LENGTH = 2 * N + 7


def levels(number):
    """clr rst up en flip tx done of a conversion's cycle, -1 before the first edge."""
    if number < 0:
        return [1, 1, 1, 0, 0, 0, 0]
    return [int(number == 0), int(number < 2), int(number < N + 2),
            int(2 <= number < N + 2 or N + 6 <= number < 2 * N + 6),
            int(number >= N + 2), int(number in (N + 3, N + 4)), int(number == LENGTH - 1)]


def log_text(conversions=2, n=N, length=LENGTH, cycles=None):
    rows = [f"# sequencer RTL run: n {n} conversions {conversions} length {length}", "# cycle bits"]
    rows.append("-1 " + " ".join(map(str, levels(-1))))
    for number in range(conversions * length if cycles is None else cycles):
        rows.append(f"{number} " + " ".join(map(str, levels(number % length))))
    return "\n".join(rows) + "\n"


@pytest.fixture
def log_path(tmp_path):
    path = tmp_path / "sequencer.log"
    path.write_text(log_text())
    return path


def test_log_reads_every_cycle(log_path):
    log = sequence.read_log(log_path)
    assert (log.n, log.conversions, log.length, log.cycles) == (N, 2, LENGTH, 2 * LENGTH)
    assert log.levels[N + 2]["flip"] == 1 and log.levels[N + 1]["flip"] == 0
    assert log.levels[LENGTH]["clr"] == 1 and log.levels[LENGTH - 1]["done"] == 1


@pytest.mark.parametrize("text", [
    "",
    "# no header\n-1 1 1 1 0 0 0 0\n",
    log_text(length=LENGTH + 1),
    log_text(cycles=2 * LENGTH - 1),
    log_text().replace("\n3 ", "\n4 ", 1),
    log_text().replace("\n3 0", "\n3 x", 1),
    log_text().replace("\n3 0 0", "\n3 0", 1),
])
def test_garbled_log_fails(tmp_path, text):
    path = tmp_path / "sequencer.log"
    path.write_text(text)
    with pytest.raises(BadInput):
        sequence.read_log(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(BadInput):
        sequence.read_log(tmp_path / "absent.log")


def test_sources_put_each_edge_at_its_cycle(log_path):
    text = sequence.pwl_sources(sequence.read_log(log_path))
    lines = text.replace("\n+ ", " ").splitlines()
    flip = next(line for line in lines if line.startswith("VFLIP"))
    # FLIP rises with the first gap cycle and falls with the next clear
    assert f"{{twarm+{N + 2}*tcyc+tseq}} 0 {{twarm+{N + 2}*tcyc+tseq+tedge}} {{vdd}}" in flip
    assert f"{{twarm+{LENGTH}*tcyc+tseq}} {{vdd}} {{twarm+{LENGTH}*tcyc+tseq+tedge}} 0" in flip
    rst = next(line for line in lines if line.startswith("VRST"))
    assert rst.startswith("VRST  rst_s 0 PWL(0 {vdd} {twarm+2*tcyc+tseq} {vdd}")
    # the bench pixel's transfer gate: up with TX, held to the next clear
    tx = next(line for line in lines if line.startswith("VTX"))
    assert f"{{twarm+{N + 3}*tcyc+tseq+tedge}} {{vpix}}" in tx
    assert f"{{twarm+{LENGTH}*tcyc+tseq}} {{vpix}} {{twarm+{LENGTH}*tcyc+tseq+tedge}} 0" in tx
    assert f"{{twarm+{N + 5}*tcyc" not in tx
    assert "RFLIP flip_s flip 1k" in lines


def pins_from(log, warm, period, vdd, fault=None):
    """Traces at the pins as the log says, a level inverted through one (pin, cycle)."""
    traces = {}
    for pin in sequence.PINS:
        time, values = [0.0], [vdd * log.levels[-1][pin]]
        for cycle in range(log.cycles):
            level = log.levels[cycle][pin]
            if fault == (pin, cycle):
                level = 1 - level
            start = warm + cycle * period
            time += [start + 0.03 * period, start + 0.97 * period]
            values += [vdd * level, vdd * level]
        traces[pin] = Trace(time, values)
    return traces


def test_pins_on_the_log_read_no_mismatch(log_path):
    log = sequence.read_log(log_path)
    traces = pins_from(log, 1e-6, 1e-7, 1.8)
    assert sequence.check_pins(traces, log, 1e-6, 1e-7, 1.8, log.cycles) == (5 * log.cycles, 0)


@pytest.mark.parametrize("fault", [("en", 2), ("up", N + 2), ("clr", LENGTH)])
def test_one_pin_off_shows(log_path, fault):
    log = sequence.read_log(log_path)
    traces = pins_from(log, 1e-6, 1e-7, 1.8, fault)
    assert sequence.check_pins(traces, log, 1e-6, 1e-7, 1.8, log.cycles)[1] == 1


def test_pins_a_cycle_late_show(log_path):
    log = sequence.read_log(log_path)
    traces = pins_from(log, 1e-6 + 1e-7, 1e-7, 1.8)
    assert sequence.check_pins(traces, log, 1e-6, 1e-7, 1.8, log.cycles - 1)[1] > 0


def test_run_longer_than_log_fails(log_path):
    log = sequence.read_log(log_path)
    with pytest.raises(BadInput):
        sequence.check_pins(pins_from(log, 1e-6, 1e-7, 1.8), log, 1e-6, 1e-7, 1.8, log.cycles + 1)


def test_command_writes_sources(log_path, tmp_path):
    out = tmp_path / "sources.sp"
    assert sequence.main([str(log_path), str(out)]) == 0
    assert "VCLR" in out.read_text()
    assert sequence.main([str(tmp_path / "absent.log"), str(out)]) != 0
