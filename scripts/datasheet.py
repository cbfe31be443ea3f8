"""The datasheet's tables, written from the run folders of a finished sign-off run of signoff/celgm.toml."""

import argparse
import json
import re
import statistics
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# SOURCES
# Each row's source names the cells that one run of its bench simulated, as that run's cells.spice lists them,
# so that it says what the run used. Benches that simulate no cell are named here.
CELL_WORDS = {"celgm_core": "core", "celgm_ota": "OTA", "celgm_startup": "start-up", "celgm_bank": "bank",
              "celgm_test": "test block", "celgm_follow": "follower", "celgm_servo": "servo"}
BENCH_NOTES = {"loop_mismatch": "without the rest of the IP", "servo": "with its feed written in the deck"}
FIXED_SOURCES = {
    "rnoise": "one rppd unit",
    "model": "model against the gmr deck",
    "logic": "RTL in Icarus",
    "flow": "routed decoder, OpenROAD",
}
RUN_ORDER = ("typ", "typ_temp_-40", "typ_temp_125", "slow_temp_-40", "slow_temp_125", "fast_temp_-40",
             "fast_temp_125")
OUTPUTS = ("tail_i1", "tail_i2", "tail_q1", "tail_q2", "dac_i", "dac_q")
STATED_ROWS = ("loop_mismatch",)  # a run without their figure fails
LOOP_ROW = "loop_mismatch"


class DatasheetError(Exception):
    """A run folder, log or table that the datasheet needs and that is missing or garbled."""


# READING

def printed(path):
    """Every 'name = number' line of a run's log."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such log")
    values = {name: float(value) for name, value in
              re.findall(r"^(\w+) = ([-+0-9.eE]+)$", path.read_text(), re.MULTILINE)}
    if not values:
        raise DatasheetError(f"{path}: no figure printed")
    return values


def runs(spec, bench, log):
    folder = spec / bench
    found = {path.name: printed(path / log) for path in sorted(folder.glob("*")) if (path / log).is_file()}
    if not found:
        raise DatasheetError(f"{folder}: no run of {bench}")
    return dict(sorted(found.items(), key=lambda item: RUN_ORDER.index(item[0]) if item[0] in RUN_ORDER else 99))


def markdown_rows(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no rows")
    names = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(names):
            raise DatasheetError(f"{path}: a row of {len(cells)} cells under {len(names)} headings")
        rows.append(dict(zip(names, cells)))
    return rows


def spec_rows(config):
    """Every row of the configuration and its include."""
    text = tomllib.loads(config.read_text())
    specs = list(text.get("spec", []))
    if "include" in text:
        specs += tomllib.loads((ROOT / text["include"]).read_text()).get("spec", [])
    return specs


def spec_row(config, name):
    for spec in spec_rows(config):
        if spec["name"] == name:
            return spec
    raise DatasheetError(f"{config}: no row {name}")


def words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def cells_used(path):
    """The project's cells of a run's cells.spice by kind (extracted or schematic), and the number of kit cells."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such netlist")
    lines = path.read_text().splitlines()
    kinds, kit = {"extracted": [], "schematic": []}, 0
    for previous, line in zip([""] + lines, lines):
        if not line.lower().startswith(".subckt"):
            continue
        name = line.split()[1]
        if previous == f"* {name}, extracted by Magic":
            kind = "extracted"
        elif previous == f"* {name}":
            kind = "schematic"
        else:
            raise DatasheetError(f"{path}: subcircuit {name} is not under its name line")
        if name in CELL_WORDS:
            kinds[kind].append(CELL_WORDS[name])
        elif kind == "extracted":
            raise DatasheetError(f"{path}: extracted subcircuit {name} is none of the project's cells")
        else:
            kit += 1
    if not kinds["extracted"] and not kinds["schematic"] and not kit:
        raise DatasheetError(f"{path}: no subcircuit")
    return kinds, kit


def bench_source(spec, bench):
    """What one run of the bench simulated, in words."""
    if bench in FIXED_SOURCES:
        return FIXED_SOURCES[bench]
    netlists = sorted((spec / bench).glob("*/cells.spice"))
    if not netlists:
        raise DatasheetError(f"{spec / bench}: no run with a cells.spice")
    kinds, kit = cells_used(netlists[0])
    parts = [f"{kind} {words(names)}" for kind, names in kinds.items() if names]
    if kit:
        parts.append(f"the kit's SPICE netlists of {kit} standard cell{'s' if kit > 1 else ''}")
    text = "transistors: " + "; ".join(parts)
    return f"{text}, {BENCH_NOTES[bench]}" if bench in BENCH_NOTES else text


def row_benches(config):
    """The bench of every row, by its 'about' text."""
    return {row["about"]: row["figure"].split(".")[0] for row in spec_rows(config)}


# TABLES

def list_table(title, headings, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [headings, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def number(value, digits=4):
    return f"{value:.{digits}g}"


def place(run):
    return run.replace("_temp_", ", ").replace("typ", "typical") + (" °C" if "_temp_" in run else ", 27 °C")


def rows_table(spec, config):
    benches, sources = row_benches(config), {}
    rows = markdown_rows(spec / "table.md")
    measured = {row["Row"] for row in rows if row["Worst"]}
    for name in STATED_ROWS:
        if spec_row(config, name)["about"] not in measured:
            raise DatasheetError(f"{spec / 'table.md'}: the row {name} has no figure")
    body = []
    for row in rows:
        if row["Row"] not in benches:
            raise DatasheetError(f"{spec / 'table.md'}: the row '{row['Row']}' is in no configuration read")
        bench = benches[row["Row"]]
        if bench not in sources:
            sources[bench] = bench_source(spec, bench)
        figure = f"{row['Worst']} {row['Unit']}".strip() if row["Worst"] else "not measured"
        body.append([row["Row"], row["Limit"], figure, row["Where"] or "none", row["Status"], sources[bench]])
    return list_table("Rows of the specification and the project", ["Row", "Limit", "Figure", "Where", "Status", "Source"],
                      body, [30, 14, 10, 12, 14, 20])


def gmr_table(spec):
    gmr = runs(spec, "gmr", "post.log")
    model = runs(spec, "model", "command.log")
    body = []
    for run, values in gmr.items():
        modelled = model.get(run, {})
        body.append([place(run), number(values["gmr"], 5), number(values["tester"], 5),
                     number(values["tester_error_pct"], 2), number(values["testi_settle_us"], 2),
                     number(modelled["gmr"], 5) if modelled else "not run",
                     number(modelled["gmr_error_pct"], 2) if modelled else "not run"])
    return list_table("gm·R of the client and of the tester, and the model", [
        "Corner", "Client gm·R", "Tester gm·R", "Tester error (%)", "TESTI settles (µs)", "Model gm·R",
        "Model error (%)"], body)


def compliance_table(spec):
    body = []
    for run, values in runs(spec, "compliance", "post.log").items():
        body.append([place(run), *(number(values[f"{name}_v"], 3) for name in OUTPUTS),
                     number(values["client_vgs"], 3), number(values["vcmi_min"], 3)])
    return list_table("Compliance of each output (V) and the lowest input common mode", [
        "Corner", *OUTPUTS, "Client V_GS", "Lowest vcmi"], body)


def model_table(spec):
    body = []
    for run, values in runs(spec, "model", "command.log").items():
        body.append([place(run), number(values["core_ua"]), number(values["equation_core_ua"]),
                     number(values["m1_ic"], 3), number(values["client_tail_v"], 3),
                     number(values["transistor_client_tail_v"], 3), number(values["output_mismatch_pct"], 3),
                     number(values["noise_total_pa"], 3)])
    return list_table("The model's block runs and figures", [
        "Corner", "Core fixture (µA)", "Core equation (µA)", "IC of M1", "Tail, model (V)",
        "Tail, transistors (V)", "σ(ΔI/I) at 27 °C, model (%)", "Noise at 27 °C, model (pA/√Hz)"], body)


def loop_samples(spec, config):
    """The phase margin of every mismatch sample of the loop's row, by corner and sample number."""
    row = spec_row(config, LOOP_ROW)
    bench, figure = row["figure"].split(".")
    found = {}
    for path in (spec / bench).glob("*_sample_*"):
        match = re.fullmatch(r"(.+)_sample_(\d+)", path.name)
        if not match:
            raise DatasheetError(f"{path}: not a sample's folder")
        values = printed(path / "post.log")
        if figure not in values:
            raise DatasheetError(f"{path / 'post.log'}: no {figure}")
        corner = re.sub(r"\.0$", "", match[1])
        found.setdefault(corner, {})[int(match[2])] = values[figure]
    if not found:
        raise DatasheetError(f"{spec / bench}: no mismatch sample of {LOOP_ROW}")
    for corner, samples in found.items():
        if sorted(samples) != list(range(1, row["samples"] + 1)):
            raise DatasheetError(f"{spec / bench}: {len(samples)} samples at {corner}, not the row's {row['samples']}")
    return dict(sorted(found.items(), key=lambda item: RUN_ORDER.index(item[0]) if item[0] in RUN_ORDER else 99))


def loop_table(spec, config):
    body = []
    for corner, samples in loop_samples(spec, config).items():
        lowest = min(samples, key=samples.get)
        margins = list(samples.values())
        body.append([place(corner), str(len(margins)), f"{samples[lowest]:.2f}", str(lowest),
                     f"{statistics.mean(margins):.2f}", f"{max(margins):.2f}", f"{statistics.stdev(margins):.2f}"])
    return list_table("Phase margin of the OTA loop around the core over mismatch (deg)", [
        "Corner", "Samples", "Lowest", "Lowest sample", "Mean", "Highest", "σ"], body)


def gmr_budget(figures):
    """gm*R against its typical value over PVT alone, over three sigma of mismatch alone, and both together."""
    try:
        typical, lowest, highest = (figures[f"spec.gmr_{name}"] for name in ("typical", "lowest", "highest"))
        sigma = figures["spec.gmr_mismatch"]
    except KeyError as error:
        raise DatasheetError(f"the sign-off report has no figure {error}") from None
    if not typical > 0 or not 0 <= sigma < 1 / 3:
        raise DatasheetError(f"typical gm*R {typical:g} or sigma/mean {sigma:g} can't be right")
    low, high = lowest / typical - 1, highest / typical - 1
    both_low, both_high = (1 + low) * (1 - 3 * sigma) - 1, (1 + high) * (1 + 3 * sigma) - 1
    rows = [["process, supply, R and temperature", f"{100 * low:+.2f}", f"{100 * high:+.2f}"],
            ["three σ of mismatch, 30 samples at typical", f"{-300 * sigma:+.2f}", f"{300 * sigma:+.2f}"],
            ["both together, untrimmed", f"{100 * both_low:+.2f}", f"{100 * both_high:+.2f}"]]
    return list_table(f"gm·R against its typical {typical:.4f} (%)", ["Source", "Lowest", "Highest"], rows)


# TESTER

def gmr_limits(typical, drift, error, band=0.06):
    """Lowest and highest reading at 27 C that keeps gm*R within typical x (1 +- band) at every temperature.

    drift is the (lowest, highest) of gm*R(T) / gm*R(27 C), error the (lowest, highest) relative tester error.
    """
    low = (1 - band) * typical * (1 + error[1]) / drift[0]
    high = (1 + band) * typical * (1 + error[0]) / drift[1]
    if not low < high:
        raise DatasheetError("drift and tester error leave no window for gm*R")
    return low, high


def csv_columns(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such record")
    lines = path.read_text().split()
    names = lines[0].split(",")
    try:
        rows = [[float(word) for word in line.split(",")] for line in lines[1:]]
    except ValueError:
        raise DatasheetError(f"{path}: unparsed number") from None
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise DatasheetError(f"{path}: rows of another width, or fewer than two")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def model_records(spec):
    """gm*R and core current against temperature, and gm*R against supply, of each corner's model run."""
    records = {}
    for corner in ("typ", "slow", "fast"):
        folder = spec / "model" / f"{corner}_temp_-40"
        records[corner] = (csv_columns(folder / f"model_temperature_{corner}.csv"),
                           csv_columns(folder / f"model_supply_{corner}.csv"))
    return records


def at(record, key, name, value):
    """A record's column at a value of its key, linear between the two rows around it."""
    keys = record[key]
    if not keys[0] <= value <= keys[-1] or any(b <= a for a, b in zip(keys, keys[1:])):
        raise DatasheetError(f"the model's record does not span {key} = {value:g} in rising order")
    upper = next(index for index, key_value in enumerate(keys) if key_value >= value)
    if keys[upper] == value:
        return record[name][upper]
    share = (value - keys[upper - 1]) / (keys[upper] - keys[upper - 1])
    return record[name][upper - 1] + share * (record[name][upper] - record[name][upper - 1])


def tester_tables(spec, figures):
    gmr = runs(spec, "gmr", "post.log")
    body = [[place(run), number(values["i7_ua"]), number(values["i8_ua"]), number(values["i9_ua"]),
             number(values["tester"], 5), number(values["gmr"], 5), number(values["tester_error_pct"], 2),
             number(values["testi_settle_us"], 2)] for run, values in gmr.items()]
    parts = [list_table("The tester's reading against the client's gm·R", [
        "Corner", "I7 (µA)", "I8 (µA)", "I9 (µA)", "Tester gm·R", "Client gm·R", "Error (%)",
        "TESTI settles (µs)"], body)]

    typical = gmr["typ"]["gmr"]
    error = [values["tester_error_pct"] / 100 for values in gmr.values()]
    records = model_records(spec)
    drift, supply, currents = [], [], []
    for temperature, voltage in records.values():
        room = at(temperature, "celsius", "gmr", 27.0)
        drift += [value / room for value in temperature["gmr"]]
        nominal = at(voltage, "vdd", "gmr", 1.2)
        supply += [value / nominal for value in voltage["gmr"]]
        currents.append(at(temperature, "celsius", "core_ua", 27.0))
    drift_range = (min(drift) * min(supply), max(drift) * max(supply))
    low, high = gmr_limits(typical, drift_range, (min(error), max(error)))

    one_output = figures["spec.branch_mismatch"] / 100 / 2**0.5
    copy = figures["spec.testi_accuracy"] / 100
    spread = 4 * one_output + figures["spec.outputs_match"] / 100
    rows = [
        ["gm·R = 22·(I7 − I8)/I9", f"{low:.3f}", f"{high:.3f}",
         f"±6% of {typical:.4f}, less drift {100 * (drift_range[0] - 1):+.2f} to {100 * (drift_range[1] - 1):+.2f}% "
         f"and tester error {100 * min(error):+.2f} to {100 * max(error):+.2f}%"],
        ["I1 to I6 and I9 (µA)", f"{min(currents) * (1 - 4 * one_output - copy):.2f}",
         f"{max(currents) * (1 + 4 * one_output + copy):.2f}",
         f"model's core current at 27 °C over the corners ({min(currents):.2f} to {max(currents):.2f} µA), "
         f"four σ of one output's mismatch ({100 * one_output:.2f}%) and TESTI's error ({100 * copy:.2f}%)"],
        ["each of I1 to I6 against their mean", f"{-100 * spread:.1f}%", f"{100 * spread:.1f}%",
         "four σ of one output's mismatch and the worst design spread"],
        ["supply current, PD low (µA)", "", "400", "the specification's limit"],
        ["supply current, PD high (µA)", "", "2", "the specification's limit"],
    ]
    parts.append(list_table("Limits at 27 °C and 1.20 V", ["Quantity", "Lowest", "Highest", "From"], rows))
    return parts


def write(run, config, label, only=None):
    """The datasheet's tables by the name of the file that each goes to, or the one named by only."""
    spec = run / "spec"
    first = f".. Generated by scripts/datasheet.py from {label}; do not edit.\n\n"
    tables = {"datasheet_rows.rst": lambda: rows_table(spec, config), "datasheet_gmr.rst": lambda: gmr_table(spec),
              "datasheet_compliance.rst": lambda: compliance_table(spec), "datasheet_model.rst": lambda: model_table(spec),
              "datasheet_loop.rst": lambda: loop_table(spec, config)}
    if only is not None and only not in tables:
        raise DatasheetError(f"no table {only}; the tables are {', '.join(tables)}")
    return {name: first + table() for name, table in tables.items() if only in (None, name)}


def write_tester(run, label):
    """The tester's error table and its limits, as two texts."""
    report = run / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: no such report")
    figures = json.loads(report.read_text())["figures"]
    first = f".. Generated by scripts/datasheet.py from {label}; do not edit.\n\n"
    return [first + part for part in (*tester_tables(run / "spec", figures), gmr_budget(figures))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="build/signoff/celgm of a finished sign-off run")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "celgm.toml")
    parser.add_argument("--label", required=True, help="the run, in words, for the generated file's first line")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--only", help="one table, such as datasheet_loop.rst, from the run of its bench alone")
    options = parser.parse_args(argv)
    try:
        for name, text in write(options.run, options.config, options.label, options.only).items():
            (options.out / name).write_text(text)
        if options.only:
            return
        error, limits, budget = write_tester(options.run, options.label)
        (options.out / "tester_error.rst").write_text(error)
        (options.out / "tester_limits.rst").write_text(limits)
        (options.out / "datasheet_budget.rst").write_text(budget)
    except DatasheetError as error:
        raise SystemExit(f"datasheet.py: {error}")
    except KeyError as error:
        raise SystemExit(f"datasheet.py: a run printed no figure {error}")


if __name__ == "__main__":
    main()
