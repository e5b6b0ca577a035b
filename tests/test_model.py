# ----------------------------------------------------------------------------
# test_model.py  --  channel model and column logic against the ideal count
# ----------------------------------------------------------------------------

import shutil

import pytest

from ourcolsd import model_bench
from ourcolsd.ideal import VREFN, ideal_count

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")

# an OTA near ideal: 200 dB, settled in a few ns, no offsets
IDEAL_PARTS = {"gain_db": 200.0, "tau_up_ns": 0.5, "tau_down_ns": 0.5,
               "slew_up": 1e6, "slew_down": 1e6}
DIFFERENCES = [0.0, 0.123456, 0.4, 0.8]


def run(tmp_path, parameters, cycles=64):
    clusters = [[level, level + 1e-4] for level in DIFFERENCES]
    grouped = model_bench.run_model(tmp_path, parameters, clusters, cycles)
    rows = model_bench.inl.read_counts(tmp_path / "counts.txt", 2 * len(DIFFERENCES))
    return [points[0][1] for points in grouped], rows[::2]


def test_ideal_parts_give_the_ideal_count(tmp_path):
    counts, rows = run(tmp_path, IDEAL_PARTS)
    for difference, count, (_, _, residue) in zip(DIFFERENCES, counts, rows):
        x_reset = model_bench.RESET_LEVEL - VREFN
        ideal = ideal_count(x_reset, x_reset - difference, 64)
        assert count == ideal.count
        assert residue == pytest.approx(ideal.signal_residue, abs=1e-6)


def test_cr_ratio_scales_the_count(tmp_path):
    # Cr/Cs 5% high: full scale reads 5% low
    counts, _ = run(tmp_path, {**IDEAL_PARTS, "cr_cs": 1.05}, cycles=1024)
    assert counts[-1] == pytest.approx(0.8 / 0.9 * 1024 / 1.05, abs=1.5)
    assert counts[0] == 0
