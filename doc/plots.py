# ----------------------------------------------------------------------------
# plots.py  --  datasheet plot of one conversion, from a run
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ourcolsd.conversion import TRACES  # noqa: E402
from ourcolsd.counter import count_at, read_counts  # noqa: E402
from ourcolsd.wave import read_log_values, read_wrdata  # noqa: E402


def main(folder, output, index=3):
    folder = Path(folder)
    settings = read_log_values(folder / "run.log", ["fclk_hz", "n_cycles", "t_warm", "n_period", "vdd_v"])
    traces = read_wrdata(folder / "conversion.dat", TRACES)
    period, length = 1 / settings["fclk_hz"], int(settings["n_period"])
    start = settings["t_warm"] + (index - 1) * length * period
    cycles = list(range(length))
    residue = [traces["out"].at(start + c * period - 5e-9 if c else start) - traces["vg"].at(start + c * period - 5e-9 if c else start)
               for c in cycles]
    events = len((folder / "counter_events.txt").read_text().splitlines())
    changes = read_counts(folder / "counter_counts.txt", events)
    counts = [count_at(changes, start + (c + 0.3) * period) for c in cycles]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    upper.step(cycles, [1e3 * v for v in residue], where="post", color="tab:blue")
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("OUT - VG (mV)")
    upper.set_title(f"Conversion {index}, {settings['fclk_hz'] / 1e6:g} MHz, OTA, comparator, array extracted")
    lower.step(cycles, counts, where="post", color="tab:red")
    lower.set_ylabel("D")
    lower.set_xlabel("cycle (start of phi1)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
