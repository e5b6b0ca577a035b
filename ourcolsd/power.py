# ----------------------------------------------------------------------------
# power.py  --  transistor counter figures of the power bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from .conversion import GAP
from .counter import BITS, applied_decisions
from .ideal import VREFN, ideal_count, twos_complement, worst_error
from .wave import BadInput, analysis_seconds, post_step, read_log_values, read_wrdata

BIT_NAMES = [f"d{bit}" for bit in range(BITS)]
TRACES = ["colrep", "dec", "en", *BIT_NAMES]
SETTINGS = ["fclk_hz", "n_cycles", "n_inputs", "t_warm", "n_period", "vdd_v"]
# count reads, share of a cycle before the first EN fall and after the second
READ_EARLY = 0.05
READ_LATE = 0.4


def count_read(traces, when, vdd):
    """Signed count on D0 to D11; a bit between a quarter and three quarters of vdd is an error."""
    levels = [traces[name].at(when) for name in BIT_NAMES]
    for name, level in zip(BIT_NAMES, levels):
        if 0.25 * vdd < level < 0.75 * vdd:
            raise BadInput(f"{name} is undecided at {when:.6g} s: {level:.3f} V")
    return twos_complement([int(level > vdd / 2) for level in levels])


def measure(folder):
    """[(count, applied, ideal, reset count, reset applied)] of each conversion, and analysis seconds."""
    folder = Path(folder)
    settings = read_log_values(folder / "run.log", SETTINGS)
    traces = read_wrdata(folder / "power.dat", TRACES)
    period, cycles = 1 / settings["fclk_hz"], int(round(settings["n_cycles"]))
    length, warm, vdd = int(round(settings["n_period"])), settings["t_warm"], settings["vdd_v"]
    inputs = int(round(settings["n_inputs"]))
    if length != 2 * cycles + GAP + 3 or inputs < 1:
        raise BadInput(f"{inputs} conversions of {length} cycles do not fit N = {cycles}")
    results = []
    for index in range(inputs):
        start = warm + index * length * period
        middle_phi2 = [start + (number + 0.75) * period for number in range(length)]
        reset_phi2, signal_phi2 = middle_phi2[:cycles + GAP], middle_phi2[cycles + GAP:]
        reset_count = count_read(traces, start + (cycles + 2 - READ_EARLY) * period, vdd)
        count = count_read(traces, start + (2 * cycles + 6 + READ_LATE) * period, vdd)
        reset_applied = applied_decisions(traces["dec"], traces["en"], reset_phi2, [], vdd / 2)
        applied = applied_decisions(traces["dec"], traces["en"], reset_phi2, signal_phi2, vdd / 2)
        level_reset = traces["colrep"].at(start + cycles * period)
        level_signal = traces["colrep"].at(start + (2 * cycles + 4) * period)
        ideal = ideal_count(level_reset - VREFN, level_signal - VREFN, cycles).count
        results.append((count, applied, ideal, reset_count, reset_applied))
    return results, analysis_seconds(folder / "run.log")


def figures(results, seconds):
    """The post step's figures, in order."""
    counts, applied, ideals, reset_counts, reset_applied = (list(column) for column in zip(*results))
    # Equal slips in both phases cancel in the final count, so the count
    # before the first inversion is held to the reset phase's decisions too
    found = {"counter_error": worst_error(counts + reset_counts, applied + reset_applied),
             "error_counts": worst_error(counts, ideals)}
    for number, result in enumerate(results, 1):
        for name, value in zip(("count", "applied", "ideal", "count_reset", "applied_reset"), result):
            found[f"{name}_{number}"] = value
    found["cpu_s_per_conversion"] = seconds / len(results)
    return found


def main(argv=None):
    return post_step("power", lambda folder: figures(*measure(folder)), argv)


if __name__ == "__main__":
    sys.exit(main())
