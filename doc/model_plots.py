# ----------------------------------------------------------------------------
# model_plots.py  --  datasheet plot of the model's transfer and INL
# ----------------------------------------------------------------------------

"""python3 doc/model_plots.py MODEL_RUNS OUT.png

MODEL_RUNS is the model bench's folder of one signoff run, holding one
folder a corner (tt, ss, ff) with the bench's counts.txt and inl.csv."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss", "ff"]
COLOURS = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}


def read_counts(path):
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 3 for row in rows):
        raise SystemExit(f"{path}: expected input, count, residue on each line")
    return [float(row[0]) for row in rows], [int(row[1]) for row in rows]


def read_inl(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: no transitions")
    return ([float(row["transition_v"]) for row in rows], [float(row["inl_endpoint_lsb"]) for row in rows],
            [float(row["inl_bestfit_lsb"]) for row in rows])


def main(folder, output):
    folder = Path(folder)
    figure, (transfer, error) = plt.subplots(2, 1, figsize=(6.4, 4.6))
    for corner in CORNERS:
        run = folder / corner
        inputs, counts = read_counts(run / "counts.txt")
        levels, endpoint, _ = read_inl(run / "inl.csv")
        transfer.plot([1e3 * v for v in inputs], counts, ".", markersize=2, color=COLOURS[corner], label=corner)
        error.plot([1e3 * v for v in levels], endpoint, "o-", markersize=3, linewidth=0.8,
                   color=COLOURS[corner], label=corner)
    transfer.set_ylabel("D")
    transfer.set_xlabel("reset minus signal level (mV)")
    transfer.set_title("Model, 1024+1024 cycles, each corner's block parameters", fontsize=10)
    error.axhline(0, color="grey", linewidth=0.5)
    error.set_ylabel("INL, endpoint (LSB)")
    error.set_xlabel("transition (mV)")
    for axis in (transfer, error):
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
