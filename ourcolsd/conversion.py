# ----------------------------------------------------------------------------
# conversion.py  --  figures of the conversion bench
# ----------------------------------------------------------------------------

import dataclasses
import sys
from pathlib import Path

from .counter import REPLAY, applied_decisions, count_at, crossings, decision_checks, line_events, replay
from .ideal import GAIN, VR, VREFN, analog_error, ideal_count, offset_volts, worst_error
from .sequence import check_pins, read_log
from .wave import BadInput, analysis_seconds, post_step, read_log_values, read_wrdata

GAP = 4
TRACES = ["out", "vg", "colrep", "dec", "en", "countb", "clearb", "phi2e", "strobe", "cmpq", "col", "phi1e",
          "clr", "rst", "up", "flip"]
# the sequencer RTL's run that wrote the deck's sources, from the project root
SEQUENCE_LOG = "build/sequence/sequencer_{n}.log"
SETTINGS = ["fclk_hz", "n_cycles", "n_inputs", "t_warm", "n_period", "vdd_v"]
SAMPLE_EARLY = 5e-9
COMPARATOR_SETTLE = 10e-9
WINDOW_MARGIN = 1e-9
FULL_SCALE = 0.8


@dataclasses.dataclass
class Result:
    count: int
    ideal: int
    applied: int
    level_reset: float
    level_signal: float
    residue_before_flip: float
    residue_after_flip: float
    residue_final: float
    out_least: float
    out_greatest: float
    column_error: float


def measure(folder, program=REPLAY):
    folder = Path(folder)
    settings = read_log_values(folder / "run.log", SETTINGS)
    traces = read_wrdata(folder / "conversion.dat", TRACES)
    period, cycles = 1 / settings["fclk_hz"], int(round(settings["n_cycles"]))
    length, warm, vdd = int(round(settings["n_period"])), settings["t_warm"], settings["vdd_v"]
    inputs = int(round(settings["n_inputs"]))
    if not 1 <= inputs <= 5:
        raise BadInput(f"{inputs} inputs; the sequence holds 1 to 5")
    if length != 2 * cycles + GAP + 3:
        raise BadInput(f"a conversion of {length} cycles does not fit N = {cycles}")
    log = read_log(SEQUENCE_LOG.format(n=cycles))
    if log.length != length or log.conversions < inputs:
        raise BadInput(f"the sequencer log holds {log.conversions} conversions of {log.length} cycles, "
                       f"the run {inputs} of {length}")
    pins = check_pins(traces, log, warm, period, vdd, inputs * length)
    changes = replay(line_events(traces, vdd / 2), folder, program)

    def residue(when):
        return traces["out"].at(when) - traces["vg"].at(when)

    # Cs takes COL when phi1e falls; COL at the cycle's start, with Cs away
    # through phi2, is its unloaded level
    samples = [time for time, level in crossings(traces["phi1e"], vdd / 2) if level == 0]

    def column_error(begin):
        taken = [time for time in samples if begin < time < begin + period]
        if len(taken) != 1:
            raise BadInput(f"{len(taken)} falls of phi1e in the cycle at {begin:.4e} s")
        return traces["col"].at(taken[0]) - traces["col"].at(begin)

    results = []
    for index in range(inputs):
        start = warm + index * length * period

        def cycle(number):
            return start + number * period

        count = count_at(changes, cycle(2 * cycles + 6) + 0.4 * period)
        middle_phi2 = [cycle(number) + 0.75 * period for number in range(2 * cycles + GAP + 3)]
        applied = applied_decisions(traces["dec"], traces["en"], middle_phi2[:cycles + GAP],
                                    middle_phi2[cycles + GAP:], vdd / 2)
        level_reset = traces["colrep"].at(cycle(cycles))
        level_signal = traces["colrep"].at(cycle(2 * cycles + 4))
        enabled = [*range(3, cycles + 3), *range(cycles + 7, 2 * cycles + 7)]
        outs = [traces["out"].at(cycle(number) - SAMPLE_EARLY) for number in enabled]
        ideal = ideal_count(level_reset - VREFN, level_signal - VREFN, cycles)
        sampled = [*range(2, cycles + 2), *range(cycles + 6, 2 * cycles + 6)]
        column = max((column_error(cycle(number)) for number in sampled), key=abs)
        results.append(Result(
            count, ideal.count, applied, level_reset, level_signal,
            residue(cycle(cycles + 2) - SAMPLE_EARLY), residue(cycle(cycles + 3) - SAMPLE_EARLY),
            residue(cycle(2 * cycles + 6) - SAMPLE_EARLY), min(outs), max(outs), column))
    slips = decision_checks(traces["dec"], traces["phi2e"], traces["clearb"], traces["cmpq"], traces["strobe"],
                            vdd / 2, COMPARATOR_SETTLE, WINDOW_MARGIN)
    if slips[2] < inputs * 2 * cycles:
        raise BadInput(f"only {slips[2]} decisions could be compared with the comparator's")
    return settings, cycles, results, slips, pins, analysis_seconds(folder / "run.log")


def figures(cycles, results, slips, pins):
    """The bench's figures, in order."""
    zero = [result for result in results if abs(result.level_reset - result.level_signal) < 1e-3]
    if not zero:
        raise BadInput("no input has equal reset and signal levels, so no offset can be read")
    step = GAIN * VR
    analog = [analog_error(r.count, r.level_reset - VREFN, r.level_signal - VREFN, r.residue_final, cycles)
              for r in results]
    found = {
        "error_counts": worst_error([r.count for r in results], [r.ideal for r in results]),
        "analog_error_counts": max(abs(error) for error in analog),
        "counter_error": worst_error([r.count for r in results], [r.applied for r in results]),
        "decision_slips": slips[0],
        "wrong_decisions": slips[1],
        "decisions_compared": slips[2],
        "flip_error_pct": max(100 * abs(r.residue_after_flip + r.residue_before_flip) / step for r in results),
        "flip_largest_residue": max(abs(r.residue_before_flip) / step for r in results),
        "out_min_v": min(r.out_least for r in results),
        "out_max_v": max(r.out_greatest for r in results),
        "col_min_v": min(min(r.level_reset, r.level_signal) for r in results),
        "col_max_v": max(max(r.level_reset, r.level_signal) for r in results),
        "col_settle_pct": max(100 * abs(r.column_error) / FULL_SCALE for r in results),
    }
    # channel pins against the sequencer RTL's log, cycle by cycle
    found["sequence_checks"], found["sequence_mismatches"] = pins
    # A count that differs from the applied decisions is a counter slip,
    # which says nothing of the offset
    if zero[0].count == zero[0].applied:
        found["offset_uv"] = 1e6 * offset_volts(zero[0].count, zero[0].residue_final, cycles)
    for number, result in enumerate(results, 1):
        found[f"count_{number}"] = result.count
        found[f"ideal_{number}"] = result.ideal
        found[f"analog_error_{number}"] = analog[number - 1]
        found[f"applied_{number}"] = result.applied
        found[f"residue_{number}_before_flip_v"] = result.residue_before_flip
        found[f"residue_{number}_after_flip_v"] = result.residue_after_flip
    return found


def run_figures(folder):
    settings, cycles, results, slips, pins, seconds = measure(folder)
    found = figures(cycles, results, slips, pins)
    found["cpu_s_per_conversion"] = seconds / len(results)
    return found


def main(argv=None):
    return post_step("conversion", run_figures, argv)


if __name__ == "__main__":
    sys.exit(main())
