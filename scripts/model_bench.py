"""The model bench: block runs at three temperatures, the model's parameters and figures, and the
whole IP's gmr deck at the same corner, compared."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

import figures  # noqa: E402
import model  # noqa: E402
import spiceinit  # noqa: E402

TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (1.08, 1.32)
SOURCES_V = (0.0, 0.25, 0.4, 0.5, 0.6)  # the unit: M1's source, above M2's, and about the client's tail
CORE_RANGE_A = (0.3e-6, 15e-6)  # per unit, from M2's 1.25 uA to M1's 10 uA with margin
DRAIN_V = 0.8  # the client's drains
SINK_V = 0.5  # the bank's outputs, about the client's tail
GMR_CELLS = ("celgm_core", "celgm_ota", "celgm_startup", "celgm_bank", "celgm_test", "celgm_follow", "celgm_servo")
VCMI = 0.9
MISMATCH_SAMPLES = 1000
MISMATCH_SEED = 1

# CORE FIXTURE TIMING
# Supply ramped over 10 us, then the corner's supply, 1.08 V and 1.32 V, then the corner's supply
# again with an offset at the OTA's input, first positive and then negative.
CORE_WINDOWS = {"corner": (18e-6, 20e-6), "low": (28e-6, 30e-6), "high": (38e-6, 40e-6),
                "raised": (48e-6, 50e-6), "lowered": (58e-6, 60e-6)}
OTA_OFFSET_V = 5e-3

# DEVICE FIXTURE
# name: (model, w, l, sources); gate swept from 0 to 1.3 V, magnitudes for the PMOS.
DEVICES = {
    "unit": ("nmos", 1.5, 1.0, SOURCES_V),
    "sink": ("nmos", 10.0, 4.0, (0.0,)),
    "ota_input": ("nmos", 10.0, 8.0, (0.0,)),
    "pmos": ("pmos", 10.0, 4.0, (0.0,)),
    "ota_load": ("pmos", 10.0, 4.0, (0.0,)),
}


class ModelBenchError(Exception):
    """A block run that failed or left output that can't be read."""


# DECKS

def header(text, celsius, vdd):
    """The corner's header at another temperature and supply."""
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".temp"):
            line = f".temp {celsius:g}"
        elif line.lower().startswith(".param vdd"):
            line = f".param vdd={vdd:g}"
        lines.append(line)
    if not any(line.startswith(".temp") for line in lines):
        raise ModelBenchError("the corner's header sets no temperature")
    return "\n".join(lines) + "\n"


def device_deck(head):
    lines = ["* celgm model: device sweeps", head.rstrip(), "vg g 0 0"]
    saves = []
    for name, (kind, width, length, sources) in DEVICES.items():
        sign = 1 if kind == "nmos" else -1
        area, perimeter = width * 0.34, 2 * (width + 0.34)
        geometry = f"w={width}u l={length}u as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u"
        for index, source in enumerate(sources):
            node = f"{name}_{index}"
            lines += [f"vs_{node} s_{node} 0 {sign * source}",
                      f"vd_{node} d_{node} 0 {sign * DRAIN_V}",
                      f"eg_{node} g_{node} s_{node} g 0 {sign}",
                      f"x_{node} d_{node} g_{node} s_{node} 0 sg13_lv_{kind} {geometry}"]
            saves.append(f"i(vs_{node})")
    lines += [".control", "dc vg 0 1.3 0.002", "set wr_singlescale", "set wr_vecnames",
              f"wrdata devices.txt {' '.join(saves)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_deck(head):
    return (f"* celgm model: product resistor\n{head}Vss vss 0 0\n.include {ROOT}/bench/resistor.inc\n"
            ".control\nop\nprint v(r0)\n.endc\n.end\n")


def core_deck(head, netlist, vdd):
    """Core, OTA, start-up and bank, VP loaded by the test block's gates, the sinks held at SINK_V."""
    low, high = SUPPLIES
    return f"""* celgm model: core fixture
{head}.include {netlist}
Vsupply vdd 0 pwl(0 0 10u {vdd} 20u {vdd} 20.1u {low} 30u {low} 30.1u {high} 40u {high} 40.1u {vdd})
Vss vss 0 0
Vcore vdd vdd_core 0
Vrun run 0 pwl(0 0 10u {vdd} 20u {vdd} 20.1u {low} 30u {low} 30.1u {high} 40u {high} 40.1u {vdd})
Vrun_n run_n 0 0
Xcore vdd_core vss vp a b run run_n celgm_core
Voffset b_ota b pwl(0 0 40u 0 40.1u {OTA_OFFSET_V} 50u {OTA_OFFSET_V} 50.1u {-OTA_OFFSET_V})
Xota vdd vss b_ota a vp run run_n celgm_ota
Xstartup vdd vss vp a run run_n celgm_startup
Xbank vdd vss vp run run_n s1 s2 s3 s4 s5 s6 s7 s8 celgm_bank
Cvp vp vss 1p
Vsink1 s1 0 {SINK_V}
Vsink2 s2 0 {SINK_V}
Vsink3 s3 0 {SINK_V}
Vsink4 s4 0 {SINK_V}
Vsink5 s5 0 {SINK_V}
Vsink6 s6 0 {SINK_V}
Vsink7 s7 0 {SINK_V}
Vsink8 s8 0 {SINK_V}
.control
tran 20n 60u 0 100n
set wr_singlescale
set wr_vecnames
let i_core = i(vcore) / 2
let i_output = -i(vsink1)
let v_ab = v(a) - v(b)
wrdata core.txt i_core i_output v_ab
.endc
.end
"""


def gmr_deck(head, netlist):
    """bench/gmr.sp with the listed cells from the netlist, the decoder's kit cells, and every other
    include made absolute."""
    deck = (ROOT / "bench" / "gmr.sp").read_text().splitlines()
    cells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    lines = [deck[0], head.rstrip(), f".include {netlist}", f".include {cells}"]
    dropped = set()
    for line in deck[1:]:
        found = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if found:
            path = (ROOT / "bench" / found.group(1)).resolve()
            if path.stem in GMR_CELLS:
                dropped.add(path.stem)
                continue
            line = f".include {path}"
        elif line.lower().startswith(".param"):
            line = re.sub(r"\bvdd=\S+\s*", "", line)
        lines.append(line)
    if dropped != set(GMR_CELLS):
        raise ModelBenchError(f"bench/gmr.sp no longer includes {sorted(set(GMR_CELLS) - dropped)}")
    return "\n".join(lines) + "\n"


# RUNS

def simulate(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit.write(folder)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise ModelBenchError(f"ngspice failed on {folder / name}.sp, see {name}.log")
    return output


def read_devices(folder, celsius):
    table = figures.read_table(folder / "devices.txt")
    gate = figures.column(table, "v-sweep")
    devices, unit_sweeps = {}, []
    for name, (kind, _, _, sources) in DEVICES.items():
        sweeps = [(source, gate + source, np.abs(figures.column(table, f"i(vs_{name}_{index})")))
                  for index, source in enumerate(sources)]
        devices[name] = model.weak_inversion_device(sweeps[0][1], sweeps[0][2], celsius)
        if name == "unit":
            devices["unit_large"] = model.large_signal_device(sweeps[:2], celsius, *CORE_RANGE_A)
            unit_sweeps = sweeps
    return devices, unit_sweeps


def read_resistor(output):
    found = re.search(r"^v\(r0\)\s*=\s*(\S+)", output, re.MULTILINE)
    if not found:
        raise ModelBenchError("the resistor fixture printed no v(r0)")
    return float(found.group(1)) / 20e-6 / model.celgm.R_UNITS


def read_core(folder):
    table = figures.read_table(folder / "core.txt")
    time = figures.column(table, "time")
    current = {name: figures.window_mean(time, figures.column(table, "i_core"), *window)
               for name, window in CORE_WINDOWS.items()}
    figures.require_running(1e6 * current["corner"], "core fixture")
    output = figures.window_mean(time, figures.column(table, "i_output"), *CORE_WINDOWS["corner"])
    figures.require_running(1e6 * output, "bank output in the core fixture")
    low, high = SUPPLIES
    slope = (current["high"] - current["low"]) / (high - low) / current["corner"]
    drain_slope = (current["raised"] - current["lowered"]) / (2 * OTA_OFFSET_V) / current["corner"]
    return current["corner"], output / current["corner"], slope, drain_slope


def block_parameters(folder, head_text, netlist, celsius, vdd):
    """Parameters from the device, resistor and core runs; the client's device at its own tail voltage."""
    head = header(head_text, celsius, vdd)
    simulate(folder, "devices", device_deck(head))
    devices, unit_sweeps = read_devices(folder, celsius)
    r_unit = read_resistor(simulate(folder, "resistor", resistor_deck(head)))
    simulate(folder, "core", core_deck(head, netlist, vdd))
    current, copy_gain, slope, drain_slope = read_core(folder)
    p = model.Parameters(celsius=celsius, r_unit=r_unit, core_current=current, copy_gain=copy_gain, supply_slope=slope,
                         drain_slope=drain_slope, client=devices["unit"], **devices)
    # The client's n and I_spec at its own current, between the sweeps around its tail voltage
    unit_current = current * copy_gain / 2 / model.celgm.CLIENT_UNITS
    clients = [model.weak_inversion_device(gate, drain, celsius, s, anchor=unit_current)
               for s, gate, drain in unit_sweeps]
    source = model.client_source_voltage(p, VCMI)
    return replace(p, client=model.at_source(clients, SOURCES_V, source))


def transistor_gmr(folder, head_text, netlist, celsius, vdd):
    simulate(folder, "gmr", gmr_deck(header(head_text, celsius, vdd), netlist))
    return figures.gmr_figures(folder)


def kit_pelgrom():
    """Pelgrom coefficients of the kit's mismatch parameters (V um and relative um)."""
    path = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")
    text = path.read_text()
    values = {}
    for key in ("nmos_delvto", "nmos_factuo", "pmos_delvto", "pmos_factuo"):
        found = re.search(rf"sg13g2_lv_{key}_mm\s*=\s*(\S+)", text)
        if not found:
            raise ModelBenchError(f"{path.name} has no sg13g2_lv_{key}_mm")
        values[key] = float(found.group(1))
    return model.Pelgrom(nmos_vt=values["nmos_delvto"], nmos_beta=values["nmos_factuo"],
                         pmos_vt=values["pmos_delvto"], pmos_beta=values["pmos_factuo"])


# RECORDS
# Long sweeps that CI can't afford on the transistors, written beside the run for the datasheet.

def write_records(folder, parameters, pelgrom, corner):
    rows = ["celsius,gmr,core_ua,model_core_ua"]
    for celsius in np.union1d(np.arange(-40, 126, 5.0), TEMPERATURES):
        p = model.interpolate(parameters, celsius)
        rows.append(f"{celsius:g},{model.gmr(p):.6g},{1e6 * p.core_current:.6g},{1e6 * model.core_current(p):.6g}")
    (folder / f"model_temperature_{corner}.csv").write_text("\n".join(rows) + "\n")

    room = parameters[TEMPERATURES.index(27.0)]
    rows = ["vdd,core_ua,gmr"]
    for vdd in np.arange(1.08, 1.3201, 0.02):
        current = model.branch_current(room, vdd)
        rows.append(f"{vdd:.2f},{1e6 * current:.6g},{model.gmr(room, current):.6g}")
    (folder / f"model_supply_{corner}.csv").write_text("\n".join(rows) + "\n")

    samples = model.gmr_samples(room, pelgrom, MISMATCH_SAMPLES, MISMATCH_SEED)
    (folder / f"model_mismatch_{corner}.csv").write_text("gmr\n" + "".join(f"{value:.6g}\n" for value in samples))
    return samples


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD", "PDK_ROOT"):
        if name not in os.environ:
            raise SystemExit(f"model_bench.py: {name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    head_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    celsius, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    if celsius not in TEMPERATURES:
        raise SystemExit(f"model_bench.py: {celsius:g} C is not one of the block runs' {TEMPERATURES}")

    # The block runs at three temperatures and the whole IP's gmr deck run side by side, one
    # ngspice process each, because the gmr deck alone sets the bench's time.
    try:
        with ThreadPoolExecutor(max_workers=len(TEMPERATURES) + 1) as pool:
            whole = pool.submit(transistor_gmr, folder, head_text, netlist, celsius, vdd)
            blocks = [pool.submit(block_parameters, folder / f"blocks_{t:g}", head_text, netlist, t, vdd)
                      for t in TEMPERATURES]
            parameters = [block.result() for block in blocks]
            transistors = whole.result()
        pelgrom = kit_pelgrom()
        here = parameters[TEMPERATURES.index(celsius)]
        samples = write_records(folder, parameters, pelgrom, corner)
    except (ModelBenchError, model.FitError, figures.BenchError, spiceinit.SpiceinitError, ValueError) as error:
        raise SystemExit(f"model_bench.py: {error}")

    # AGREEMENT
    predicted = model.gmr(here)
    figures.say("gmr", predicted)
    figures.say("transistor_gmr", transistors["gmr"])
    figures.say("gmr_error_pct", 100 * (predicted / transistors["gmr"] - 1))

    # PARAMETERS
    figures.say("core_ua", 1e6 * here.core_current)
    figures.say("copy_gain", here.copy_gain)
    figures.say("equation_core_ua", 1e6 * model.core_current(here))
    figures.say("m1_ic", model.m1_inversion(here))
    figures.say("n", here.unit.n)
    figures.say("specific_na", 1e9 * here.unit.specific_current)
    figures.say("threshold_v", here.unit_large.threshold)
    figures.say("r_unit_ohm", here.r_unit)
    figures.say("supply_slope_pct_per_v", 100 * here.supply_slope)
    figures.say("drain_slope_pct_per_mv", 0.1 * here.drain_slope)
    figures.say("client_current_gain", model.current_gain(here))
    figures.say("client_tail_v", model.client_source_voltage(here, VCMI))
    figures.say("transistor_client_tail_v", transistors["client_tail_v"])

    # MISMATCH AND NOISE AT 27 C, BESIDE THE ROWS' OWN RUNS
    room = parameters[TEMPERATURES.index(27.0)]
    figures.say("output_mismatch_pct", 100 * model.output_mismatch(room, pelgrom))
    figures.say("gmr_sigma_pct", 100 * float(np.std(samples) / np.mean(samples)))
    for name, share in model.gmr_mismatch_shares(room, pelgrom).items():
        figures.say("gmr_sigma_pct_" + name.replace(" ", "_").lower(), 100 * share)
    for name, density in model.noise_shares(room).items():
        figures.say(f"noise_{name}_pa", 1e12 * density)

if __name__ == "__main__":
    main()
