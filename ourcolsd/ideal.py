# ----------------------------------------------------------------------------
# ideal.py  --  ideal count and residual offset of a CDS conversion
# ----------------------------------------------------------------------------

import dataclasses
import math

VREFP = 1.10
VREFN = 0.20
VR = VREFP - VREFN
GAIN = 0.25


@dataclasses.dataclass
class Conversion:
    count: int
    reset_count: int
    signal_count: int
    reset_residue: float
    signal_residue: float


def _phase(v, x, cycles, a, vr):
    """N cycles of V(k+1) = V(k) + a (x - b vr), b decided on V at the start of each phi1."""
    count = 0
    for _ in range(cycles):
        b = 1 if v > 0 else 0
        v += a * (x - b * vr)
        count += b
    return v, count


def ideal_count(x_reset, x_signal, cycles, a=GAIN, vr=VR, flip=True):
    """The count that ideal parts give for inputs x = COL - VREFN.

    The integrator starts at 0 after RST, and Cf is flipped between the phases
    unless flip is False, which models a dead flip for comparison.
    """
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, not {cycles}")
    v_reset, d_reset = _phase(0.0, x_reset, cycles, a, vr)
    v_signal, d_signal = _phase(-v_reset if flip else v_reset, x_signal, cycles, a, vr)
    return Conversion(d_reset - d_signal, d_reset, d_signal, v_reset, v_signal)


def analog_error(count, x_reset, x_signal, signal_residue, cycles, a=GAIN, vr=VR):
    """D - N (x_R - x_S)/Vr - V_S/(a Vr) in counts, zero for ideal parts.

    The count's identity holds exactly for ideal parts, so what is left is
    the loop's analog error, free of the quantisation step.
    """
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, not {cycles}")
    values = [count, x_reset, x_signal, signal_residue]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"count, levels and residue must be finite numbers: {values}")
    return count - cycles * (x_reset - x_signal) / vr - signal_residue / (a * vr)


def offset_volts(count, signal_residue, cycles, a=GAIN, vr=VR):
    """Residual offset after CDS at a zero input: (D - V_S/(a Vr)) Vr/N."""
    return analog_error(count, 0.0, 0.0, signal_residue, cycles, a, vr) * vr / cycles


def worst_error(counts, ideals):
    """The largest |count - ideal| over the inputs."""
    if len(counts) != len(ideals) or not counts:
        raise ValueError("counts and ideals must be equal, non-empty lists")
    return max(abs(count - ideal) for count, ideal in zip(counts, ideals))


def twos_complement(bits):
    """Value of bits given least significant first, each 0 or 1."""
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"bits must be 0 or 1: {bits}")
    value = sum(bit << place for place, bit in enumerate(bits))
    return value - (1 << len(bits)) if bits[-1] else value
