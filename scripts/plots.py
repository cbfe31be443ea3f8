"""Plots for the documents, drawn from the waveforms of a finished bench run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402


def startup(table, out, label):
    time = figures.column(table, "time") * 1e6
    figure, (supply_axis, current_axis) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    supply_axis.plot(time, figures.column(table, "i_supply") * 1e6, color="black", linewidth=0.8)
    supply_axis.set_ylabel("supply (µA)")
    for name in figures.OUTPUTS:
        current_axis.plot(time, figures.column(table, f"i_{name}") * 1e6, linewidth=0.8, label=name)
    current_axis.set_ylabel("output (µA)")
    current_axis.set_xlabel("time (µs)")
    current_axis.legend(fontsize=6, ncol=3, loc="lower right")
    for axis in (supply_axis, current_axis):
        axis.axvspan(31, 50, color="0.9")
        axis.grid(linewidth=0.3)
    supply_axis.set_title(f"celgm start-up, power-down 31 to 50 µs ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms", type=Path, help="top.txt of a finished top bench run")
    parser.add_argument("out", type=Path)
    parser.add_argument("--label", default="schematic, typical corner")
    options = parser.parse_args(argv)
    try:
        startup(figures.read_table(options.waveforms), options.out, options.label)
    except figures.BenchError as error:
        raise SystemExit(f"plots.py: {error}")


if __name__ == "__main__":
    main()
