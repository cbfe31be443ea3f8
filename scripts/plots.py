"""Plots for the documents, drawn from the run folders of a finished sign-off run of signoff/celgm.toml."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet  # noqa: E402
import figures  # noqa: E402

CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "black", "slow": "tab:blue", "fast": "tab:red"}
TEMPERATURE_ENDS = (-40, 125)


def printed(path, name):
    """One figure of a run's log."""
    values = datasheet.printed(path)
    if name not in values:
        raise datasheet.DatasheetError(f"{path}: no figure {name}")
    return values[name]


def read_csv(path):
    return {name: np.asarray(column) for name, column in datasheet.csv_columns(path).items()}


def finish(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


# PLOTS

def startup(spec, out):
    table = figures.read_table(spec / "top" / "typ" / "top.txt")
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
    supply_axis.set_title("start-up, power-down from 31 to 50 µs (typical corner)", fontsize=9)
    finish(figure, out)


def gmr_temperature(spec, out):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        record = read_csv(spec / "model" / f"{corner}_temp_-40" / f"model_temperature_{corner}.csv")
        axis.plot(record["celsius"], record["gmr"], color=COLOURS[corner], linewidth=0.9, label=f"{corner}, model")
        temperatures = list(TEMPERATURE_ENDS)
        values = [printed(spec / "gmr" / f"{corner}_temp_{t}" / "post.log", "gmr") for t in TEMPERATURE_ENDS]
        if corner == "typ":
            temperatures.append(27)
            values.append(printed(spec / "gmr" / "typ" / "post.log", "gmr"))
        axis.plot(temperatures, values, "o", color=COLOURS[corner], markersize=4, label=f"{corner}, transistors")
    typical = printed(spec / "gmr" / "typ" / "post.log", "gmr")
    for share in (0.94, 1.06):
        axis.axhline(typical * share, color="0.6", linewidth=0.6, linestyle="--")
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("gm·R")
    axis.set_ylim(typical * 0.93, typical * 1.07)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=6, ncol=3, loc="lower center")
    axis.set_title("client gm·R, model lines and transistor points; dashed ±6% of typical", fontsize=9)
    finish(figure, out)


def noise_spectrum(spec, out):
    table = figures.read_table(spec / "noise" / "typ" / "noise_spectrum.txt")
    frequency = figures.column(table, "frequency")
    figure, axis = plt.subplots(figsize=(6, 3.4))
    axis.loglog(frequency, figures.column(table, "onoise_spectrum") * 1e12, color="black", linewidth=0.9)
    axis.axvline(1e6, color="0.6", linewidth=0.6, linestyle="--")
    axis.axhline(10, color="tab:red", linewidth=0.6, linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (pA/√Hz)")
    axis.grid(linewidth=0.3, which="both")
    axis.set_title("current noise of tail_i1 on its client (typical corner); limit 10 pA/√Hz at 1 MHz", fontsize=9)
    finish(figure, out)


def mismatch_histogram(spec, out):
    folders = sorted((spec / "mismatch").glob("typ_sample_*"))
    if len(folders) < 10:
        raise datasheet.DatasheetError(f"{spec / 'mismatch'}: fewer than ten mismatch samples")
    transistors = np.array([printed(folder / "post.log", "gmr") for folder in folders])
    samples = read_csv(spec / "model" / "typ_temp_-40" / "model_mismatch_typ.csv")["gmr"]
    figure, axis = plt.subplots(figsize=(6, 3.4))
    bins = np.linspace(min(samples.min(), transistors.min()), max(samples.max(), transistors.max()), 31)
    axis.hist(samples, bins=bins, density=True, color="0.75", label=f"model, {len(samples)} samples")
    axis.hist(transistors, bins=bins, density=True, histtype="step", color="black",
              label=f"transistors, {len(transistors)} samples")
    axis.set_xlabel("gm·R")
    axis.set_ylabel("density")
    axis.legend(fontsize=7)
    axis.grid(linewidth=0.3)
    axis.set_title("gm·R before trim under mismatch (typical corner, 27 °C)", fontsize=9)
    finish(figure, out)


PLOTS = {"startup": startup, "gmr_temperature": gmr_temperature, "noise_spectrum": noise_spectrum,
         "mismatch_histogram": mismatch_histogram}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="build/signoff/celgm of a finished sign-off run")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args(argv)
    spec = options.run / "spec"
    options.out.mkdir(parents=True, exist_ok=True)
    try:
        for name, plot in PLOTS.items():
            plot(spec, options.out / f"{name}.png")
    except (figures.BenchError, datasheet.DatasheetError) as error:
        raise SystemExit(f"plots.py: {error}")


if __name__ == "__main__":
    main()
