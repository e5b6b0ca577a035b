# ----------------------------------------------------------------------------
# counter.py  --  gate-level counter replay and applied decisions
# ----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

from .wave import BadInput

BITS = 12
REPLAY = Path("build/replay/counter_replay")
LINES = ("clearb", "en", "countb")


def crossings(trace, threshold):
    """(time, level) at each crossing of threshold, time by linear interpolation."""
    found = []
    level = int(trace.values[0] > threshold)
    for index in range(1, len(trace.time)):
        value = trace.values[index]
        if int(value > threshold) == level:
            continue
        t0, t1 = trace.time[index - 1], trace.time[index]
        v0 = trace.values[index - 1]
        found.append((t0 + (t1 - t0) * (threshold - v0) / (value - v0), 1 - level))
        level = 1 - level
    return found


def line_events(traces, threshold):
    """Levels of the clear, enable and count lines after each crossing, in time order."""
    missing = [name for name in LINES if name not in traces]
    if missing:
        raise BadInput(f"no trace of {', '.join(missing)}")
    state = [int(traces[name].values[0] > threshold) for name in LINES]
    events = [(traces[LINES[0]].time[0], *state)]
    changes = sorted((time, place, level) for place, name in enumerate(LINES)
                     for time, level in crossings(traces[name], threshold))
    for time, place, level in changes:
        state[place] = level
        events.append((time, *state))
    return events


def replay(events, folder, program=REPLAY):
    """Run the gate-level counter on the events; [(time, value or None)] at each change."""
    folder = Path(folder)
    program = Path(program)
    if not program.is_file():
        raise BadInput(f"{program} is missing: run make first")
    events_path, counts_path = folder / "counter_events.txt", folder / "counter_counts.txt"
    events_path.write_text("".join(f"{1e9 * time:.4f} {c} {e} {p}\n" for time, c, e, p in events))
    counts_path.unlink(missing_ok=True)
    run = subprocess.run(["vvp", "-n", str(program), f"+events={events_path}", f"+counts={counts_path}"],
                         capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"})
    if run.returncode != 0 or not counts_path.is_file():
        raise BadInput(f"counter replay failed: {(run.stdout + run.stderr).strip()[-300:]}")
    return read_counts(counts_path, len(events))


def read_counts(path, lines):
    """Count changes from the replay's output, which must end with its line total."""
    text = Path(path).read_text().splitlines()
    if not text or text[-1] != f"end {lines}":
        raise BadInput(f"{path} is cut off or replayed another number of events")
    changes = []
    for line in text[:-1]:
        words = line.split()
        if len(words) != 2 or len(words[1]) != BITS or set(words[1]) - set("01xz"):
            raise BadInput(f"{path}: garbled line: {line[:60]}")
        value = None if set(words[1]) - set("01") else int(words[1], 2)
        changes.append((1e-9 * float(words[0]), value))
    return changes


def count_at(changes, when):
    """The signed count held at a time; an unknown count is an error."""
    held = [value for time, value in changes if time <= when]
    if not held:
        raise BadInput(f"no count before {when:.6g} s")
    if held[-1] is None:
        raise BadInput(f"the count is unknown at {when:.6g} s")
    return held[-1] - (1 << BITS) if held[-1] >> (BITS - 1) else held[-1]


def applied_decisions(dec, en, reset_times, signal_times, threshold):
    """Decisions the DAC applied: DEC high in each enabled phi2, reset phase less signal phase."""
    def applied(times):
        return sum(1 for time in times if dec.at(time) > threshold and en.at(time) > threshold)
    return applied(reset_times) - applied(signal_times)


def decision_checks(dec, phi2e, clearb, cmpq, strobe, threshold, settle, margin):
    """Slips of the decision latch and decisions that differ from the comparator's.

    A slip is an edge of DEC while PHI2E is high, or within margin of it,
    when the top plates carry charge to VG, other than a clear. A wrong decision is a DEC in
    the middle of the next PHI2E that differs from the comparator output
    settle seconds after a STROBE rise; cycles under clear are left out.
    Returns (slips, wrong decisions, decisions compared).
    """
    def near(trace, time, high):
        times = [max(trace.time[0], time - margin), time, min(trace.time[-1], time + margin)]
        return any((trace.at(moment) > threshold) == high for moment in times)

    slips = sum(1 for time, _ in crossings(dec, threshold)
                if near(phi2e, time, True) and not near(clearb, time, False))
    rises = [time for time, level in crossings(strobe, threshold) if level]
    edges = crossings(phi2e, threshold)
    wrong = compared = 0
    for rise in rises:
        opens = [time for time, level in edges if level and time > rise]
        if not opens or rise + settle > cmpq.time[-1]:
            continue
        closes = [time for time, level in edges if not level and time > opens[0]]
        if not closes:
            continue
        middle = (opens[0] + closes[0]) / 2
        if clearb.at(rise) < threshold or clearb.at(middle) < threshold:
            continue
        compared += 1
        wrong += (cmpq.at(rise + settle) > threshold) != (dec.at(middle) > threshold)
    return slips, wrong, compared
