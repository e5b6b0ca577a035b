# ----------------------------------------------------------------------------
# agreement.py  --  model against transistors, 64+64 conversions
# ----------------------------------------------------------------------------

import math
import re
import subprocess
import sys
import time
from pathlib import Path

from . import conversion, inl, model_bench
from .model_bench import ROOT, BenchError, subcircuit
from .wave import BadInput

CYCLES = 64
INPUTS = 3
CONVERSION_MINUTES = 40

# Inputs, reset then signal: 1.05 and 1.05 V, 1.05 and 0.85 V, 1.05 and
# 0.25 V. At equal levels N (x_R - x_S)/Vr is 0, so the count is the
# flipped residue's alone: 0 only if the signal phase, started from -V_R,
# retraces the reset phase's decisions, and its ideal final residue, 0,
# lies a(Vr - x_S) = 0.06 of a step above the edge where the count steps,
# so an error of the flip moves the count here first. 0.25 V is the
# window's low end, the largest count, where a gain error shows most.
SIGNAL_3 = 0.25

# conversion deck lines that this bench writes anew, each found once
INPUTS_LINE = r"^\.param\s+inputs\s*=\s*\d+[ \t]*$"
CHANNEL_LINE = r"^\.include\s+\.\./spice/channel\.sp[ \t]*$"
CONDITIONS_LINE = r"^\.include\s+conditions\.sp[ \t]*$"
SEQUENCE_LINE = r"^\.include\s+\.\./build/sequence/sequencer_(\d+)\.sp[ \t]*$"


# ============================================================================
# Deck
# ============================================================================

def _replace_once(text, pattern, new, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise BenchError(f"the conversion deck holds {len(found)} {what} lines, not one")
    return re.sub(pattern, lambda _: new, text, flags=re.M)


def conversion_deck(deck, header, netlist, channel, root=ROOT, inputs=INPUTS, signal_3=SIGNAL_3):
    """The conversion deck's text on the corner's header and netlist.

    The deck's cells come from the netlist, its channel subcircuits from
    the channel's text, and its conditions and sequencer levels by path
    from the project; only the number of inputs and the third signal
    level change.
    """
    if not 1 <= inputs <= 5:
        raise BenchError(f"{inputs} inputs; the sequence holds 1 to 5")
    sequence = re.findall(SEQUENCE_LINE, deck, re.M)
    if sequence != [str(CYCLES)]:
        raise BenchError(f"the conversion deck includes sequencer levels for N = {sequence}, not {CYCLES}")
    text = _replace_once(deck, INPUTS_LINE, f".param inputs  = {inputs}", "inputs")
    text = _replace_once(text, CHANNEL_LINE, f".include {header}\n.include {netlist}\n\n{channel}",
                         "channel include")
    text = _replace_once(
        text, CONDITIONS_LINE,
        f".include {root}/benches/conditions.sp\n\n* third input at the window's low end\n"
        f".param ls3 = {signal_3:.3f}", "conditions include")
    return _replace_once(text, SEQUENCE_LINE,
                         f".include {root}/build/sequence/sequencer_{CYCLES}.sp", "sequencer include")


def run_conversion(folder, text):
    """One transistor run of the deck in folder; ngspice's log is run.log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "conversion.sp").write_text(text)
    log = folder / "run.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run(
                ["ngspice", "-b", "conversion.sp"], cwd=folder, stdout=handle,
                stderr=subprocess.STDOUT, timeout=60 * CONVERSION_MINUTES)
    except subprocess.TimeoutExpired:
        raise BenchError(f"conversion: ngspice ran past {CONVERSION_MINUTES} minutes") from None
    if result.returncode != 0:
        raise BenchError(f"conversion: ngspice exited with {result.returncode}, see {log}")
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if re.match(r"\s*error\b", line, re.I)]
    if errors:
        raise BenchError(f"conversion: {errors[0].strip()} ({log})")


# ============================================================================
# Figures
# ============================================================================

def worst_difference(model_counts, transistor_counts):
    """The largest |model count - transistor count| over the inputs."""
    if not model_counts or len(model_counts) != len(transistor_counts):
        raise BenchError(f"{len(model_counts)} model and {len(transistor_counts)} transistor counts")
    for count in [*model_counts, *transistor_counts]:
        if isinstance(count, bool) or not isinstance(count, int):
            raise BenchError(f"a count must be a whole number, not {count!r}")
    return max(abs(model - transistor) for model, transistor in zip(model_counts, transistor_counts))


def model_count(folder, parameters, level_reset, level_signal, fclk):
    """The model's count and final residue at the transistor run's unloaded levels."""
    for level in (level_reset, level_signal):
        if not math.isfinite(level):
            raise BenchError(f"column level {level} is no number")
    settings = {**parameters, "period": 1e9 / fclk}
    folder.mkdir(parents=True, exist_ok=True)
    grouped = model_bench.run_model(folder, settings, [[level_reset - level_signal]], cycles=CYCLES,
                                    reset_level=level_reset)
    _, count, residue = inl.read_counts(folder / "counts.txt", 1)[0]
    if count != grouped[0][0][1]:
        raise BenchError(f"{folder}: the model's count was read as {count} and {grouped[0][0][1]}")
    return count, residue


# ============================================================================
# Bench
# ============================================================================

def main():
    started = time.process_time()
    env = model_bench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]

    # Block runs and parameters, as the model bench
    corner = model_bench.corner_parameters(folder, header, netlist)

    # Transistor conversion, as the conversion bench
    channel_text = ROOT / "spice/channel.sp"
    channel = (subcircuit(channel_text, "channel_analog") + "\n\n"
               + subcircuit(channel_text, "channel_core"))
    deck = conversion_deck((ROOT / "benches/conversion.sp").read_text(), header, netlist, channel)
    run = folder / "conversion"
    spice_started = time.time()
    run_conversion(run, deck)
    conversion_seconds = time.time() - spice_started
    settings, cycles, results, slips, pins, analysis = conversion.measure(run)
    if cycles != CYCLES or len(results) != INPUTS:
        raise BenchError(f"the run gave {len(results)} conversions of N = {cycles}")

    # Model at the run's unloaded levels
    model_started = time.time()
    model = [model_count(folder / f"model_{number}", corner.parameters, result.level_reset,
                         result.level_signal, settings["fclk_hz"])
             for number, result in enumerate(results, 1)]
    model_seconds = time.time() - model_started
    counts = [count for count, _ in model]
    difference = worst_difference(counts, [result.count for result in results])

    # Figures
    for name, value in corner.parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"a_step = {corner.a_step:.6g}")
    for number, ((count, residue), result) in enumerate(zip(model, results), 1):
        print(f"level_reset_{number}_v = {result.level_reset:.6f}")
        print(f"level_signal_{number}_v = {result.level_signal:.6f}")
        print(f"model_count_{number} = {count}")
        print(f"transistor_count_{number} = {result.count}")
        print(f"applied_{number} = {result.applied}")
        print(f"ideal_{number} = {result.ideal}")
        print(f"residue_{number}_v = {result.residue_final:.6g}")
        print(f"model_residue_{number}_v = {residue:.6g}")
    print(f"sequence_mismatches = {pins[1]}")
    print(f"decision_slips = {slips[0]}")
    print(f"block_s = {corner.spice_seconds:.1f}")
    print(f"conversion_s = {conversion_seconds:.1f}")
    print(f"analysis_s = {analysis:.1f}")
    print(f"model_s = {model_seconds:.1f}")
    print(f"cpu_s = {time.process_time() - started + model_bench.children_cpu():.1f}")
    # the row's figure
    print(f"diff_counts = {difference}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, BadInput, ValueError, OSError) as error:
        print(f"agreement bench: {error}", file=sys.stderr)
        sys.exit(1)
