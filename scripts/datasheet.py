"""The datasheet's tables, written from the run folders of a finished sign-off run of signoff/celgm.toml."""

import argparse
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WHOLE_IP = "transistors: extracted core, OTA, start-up, bank; schematic test block and follower"
SOURCES = {
    "top": WHOLE_IP, "gmr": WHOLE_IP, "testi": WHOLE_IP, "mismatch": WHOLE_IP, "noise": WHOLE_IP,
    "loop": WHOLE_IP, "linereg": WHOLE_IP, "compliance": WHOLE_IP,
    "follow": "transistors: schematic follower",
    "rnoise": "one rppd unit",
    "model": "model against the gmr deck",
    "logic": "RTL in Icarus",
    "flow": "routed decoder, OpenROAD",
}
RUN_ORDER = ("typ", "typ_temp_-40", "typ_temp_125", "slow_temp_-40", "slow_temp_125", "fast_temp_-40",
             "fast_temp_125")
OUTPUTS = ("tail_i1", "tail_i2", "tail_q1", "tail_q2", "dac_i", "dac_q")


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


def row_sources(config):
    """The bench of every row, by its 'about' text, from the configuration and its include."""
    text = tomllib.loads(config.read_text())
    specs = list(text.get("spec", []))
    if "include" in text:
        specs += tomllib.loads((ROOT / text["include"]).read_text()).get("spec", [])
    return {spec["about"]: SOURCES.get(spec["figure"].split(".")[0], "see the row") for spec in specs}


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
    sources = row_sources(config)
    body = []
    for row in markdown_rows(spec / "table.md"):
        figure = f"{row['Worst']} {row['Unit']}".strip() if row["Worst"] else "not measured"
        body.append([row["Row"], row["Limit"], figure, row["Where"] or "none", row["Status"],
                     sources.get(row["Row"], "see the row")])
    return list_table("Rows of the specification and the project", ["Row", "Limit", "Figure", "Where", "Status", "Source"],
                      body, [30, 14, 10, 12, 14, 20])


def gmr_table(spec):
    gmr = runs(spec, "gmr", "post.log")
    model = runs(spec, "model", "command.log")
    body = []
    for run, values in gmr.items():
        modelled = model.get(run, {})
        body.append([place(run), number(values["gmr"]), number(values["tester"]),
                     number(values["tester_error_pct"], 2), number(values["testi_settle_us"], 2),
                     number(modelled["gmr"]) if modelled else "not run",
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


def write(run, config, label):
    spec = run / "spec"
    parts = [f".. Generated by scripts/datasheet.py from {label}; do not edit.\n",
             rows_table(spec, config), gmr_table(spec), compliance_table(spec), model_table(spec)]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="build/signoff/celgm of a finished sign-off run")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "celgm.toml")
    parser.add_argument("--label", required=True, help="the run, in words, for the generated file's first line")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet_tables.rst")
    options = parser.parse_args(argv)
    try:
        options.out.write_text(write(options.run, options.config, options.label))
    except (DatasheetError, KeyError) as error:
        raise SystemExit(f"datasheet.py: {error}")


if __name__ == "__main__":
    main()
