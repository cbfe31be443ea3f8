"""Scan of the core's K, replica size and R_S: gm*R_S of a client transconductor over corners and crossings."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import spiceinit

ROOT = Path(__file__).resolve().parent.parent
if "PDK_ROOT" not in os.environ:
    sys.exit("scan_core.py: PDK_ROOT is not set")
MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
UNIT = "w=1.5u l=1u as=0.51p ad=0.51p ps=3.68u pd=3.68u"
RPPD_UNIT = "rppd w=2u l=5u"
CLIENT_DRAIN_V = 0.8
VCMI = 0.9

# CASES
# name: (transistors, vdd, temp, resistors); capacitors follow the transistors.
CASES = {
    "typ": ("tt", 1.20, 27, "typ"),
    "typ_cold": ("tt", 1.20, -40, "typ"),
    "typ_hot": ("tt", 1.20, 125, "typ"),
    "slow_cold": ("ss", 1.08, -40, "bcs"),
    "slow_hot": ("ss", 1.08, 125, "bcs"),
    "fast_cold": ("ff", 1.32, -40, "wcs"),
    "fast_hot": ("ff", 1.32, 125, "wcs"),
    "ff_108_hot": ("ff", 1.08, 125, "wcs"),
    "ss_132_hot": ("ss", 1.32, 125, "bcs"),
    "sf_hot": ("sf", 1.08, 125, "typ"),
    "sf_cold": ("sf", 1.08, -40, "typ"),
    "fs_hot": ("fs", 1.08, 125, "typ"),
    "fs_cold": ("fs", 1.08, -40, "typ"),
    "tt_rlow": ("tt", 1.20, 27, "bcs"),
    "tt_rhigh": ("tt", 1.20, 27, "wcs"),
    "ss_rhigh_hot": ("ss", 1.08, 125, "wcs"),
    "ss_rhigh_cold": ("ss", 1.08, -40, "wcs"),
    "ff_rlow_hot": ("ff", 1.32, 125, "bcs"),
    "ff_rlow_cold": ("ff", 1.32, -40, "bcs"),
}
CAPACITORS = {"tt": "typ", "ss": "wcs", "ff": "bcs", "sf": "typ", "fs": "typ"}

FIGURES = ("core_ua", "inject_ua", "va", "vb", "vp", "ota_tail", "r_ohm", "gm_us", "gmr")


class ScanError(Exception):
    """A run that failed or printed no figure."""


# NETLISTS

def m1_unit(text):
    """Geometry of the devices of M1's units in the core subcircuit, which M2's units copy."""
    for line in text.splitlines():
        if line.startswith("Xm1_1_1 "):
            return " ".join(line.split(";")[0].split()[6:])
    raise ScanError("no Xm1_1_1 in the core subcircuit")


def unit_lines(name, number, drain, gate, source, geometry):
    """One unit: three layers in series, each of three devices in parallel."""
    nodes = [drain, f"{name}_{number}x", f"{name}_{number}y", source]
    return [f"X{name}_{number}_{3 * layer + column + 1} {nodes[layer]} {gate} {nodes[layer + 1]} vss "
            f"sg13_lv_nmos {geometry}" for layer in range(3) for column in range(3)]


def core_variant(text, k, rs_units):
    """The core subcircuit with 2k M2 units like M1's and rs_units rppd units in R_S."""
    geometry = m1_unit(text)
    kept = [line for line in text.splitlines()
            if not re.match(r"X(m2_\d+_|rs)\d+ ", line) and not re.match(r"Cw_r\d+ ", line)]
    m2 = [line for number in range(1, 2 * k + 1) for line in unit_lines("m2", number, "b", "a", "s", geometry)]
    nodes = ["s"] + [f"r{i}" for i in range(1, rs_units)] + ["foot"]
    rs = [f"Xrs{i} {nodes[i - 1]} {nodes[i]} vss {RPPD_UNIT}" for i in range(1, rs_units + 1)]
    end = kept.index(".ends")
    return "\n".join(kept[:end] + m2 + rs + kept[end:]) + "\n"


def deck(case, core_file, replica_units, r_units, vp_drop=0.6):
    process, vdd, temp, res = CASES[case]
    client = []
    for side in ("a", "b"):
        client += [f"Xc{side}{i} d{side} g{side} s1 vss sg13_lv_nmos {UNIT}" for i in range(1, replica_units + 1)]
    string = ["r0"] + [f"q{i}" for i in range(1, r_units)] + ["0"]
    resistor = [f"Xr{i} {string[i - 1]} {string[i]} 0 {RPPD_UNIT}" for i in range(1, r_units + 1)]
    blocks = "\n".join(f".include {ROOT / 'spice' / name}" for name in
                       ("celgm_ota.spice", "celgm_startup.spice", "celgm_bank.spice"))
    return f"""* core scan {case}
.lib {MODELS}/cornerMOSlv.lib mos_{process}
.lib {MODELS}/cornerRES.lib res_{res}
.lib {MODELS}/cornerCAP.lib cap_{CAPACITORS[process]}
.temp {temp}
.options method=gear reltol=1e-5
.include {core_file}
{blocks}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vrun run 0 {vdd}
Vrun_n run_n 0 0
Xcore vdd vss vp a b run run_n celgm_core
Xota vdd vss b a vp run run_n celgm_ota
Xstartup vdd vss vp a run run_n celgm_startup
Xbank vdd vss vp run run_n s1 s2 s3 s4 s5 s6 s7 s8 celgm_bank
.nodeset v(vp)={vdd - vp_drop} v(a)=0.45 v(b)=0.45

* CLIENT ON S1, DRAINS HELD
Vcm cm 0 {VCMI}
Vga ga cm dc 0 ac 0.5
Vgb gb cm dc 0 ac 0.5 180
{chr(10).join(client)}
Vda da 0 {CLIENT_DRAIN_V}
Vdb db 0 {CLIENT_DRAIN_V}

* OTHER SINKS
{chr(10).join(f"Vs{i} s{i} 0 0.6" for i in range(2, 9))}

* PRODUCT RESISTOR R AT 20 UA
Ir 0 r0 20u
{chr(10).join(resistor)}

.control
op
let core = 2e6 * (@n.xcore.xm1_1_1.nsg13_lv_nmos[ids] + @n.xcore.xm1_1_2.nsg13_lv_nmos[ids]
+ + @n.xcore.xm1_1_3.nsg13_lv_nmos[ids])
echo core_ua = $&core
let inject = 1e6 * @n.xstartup.xmi.nsg13_lv_pmos[ids]
echo inject_ua = $&inject
echo va = $&v(a)
echo vb = $&v(b)
echo vp = $&v(vp)
echo ota_tail = $&v(xota.tail)
let r = v(r0) / 20u
echo r_ohm = $&r
ac lin 1 1k 1k
let gm = real(i(vdb) - i(vda))
let gm_us = 1e6 * gm
echo gm_us = $&gm_us
let gmr = gm * op1.r
echo gmr = $&gmr
.endc
.end
"""


def parse(log):
    """Figures printed as 'name = number'; every figure of FIGURES must be there."""
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in FIGURES:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ScanError(f"unparsed figure line: {line!r}") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ScanError(f"no figure {', '.join(missing)} in the log")
    return figures


def spread_pct(values, typical):
    """Lowest and highest deviation from the typical value, in percent."""
    deviations = [100 * (value / typical - 1) for value in values]
    return min(deviations), max(deviations)


# RUNS

def prepare(folder):
    """A run folder with the ngspice start-up file that loads the kit's compiled models."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit.write(folder)


def run(folder, case, core_file, replica_units, r_units, vp_drop):
    path = folder / f"{case}.sp"
    path.write_text(deck(case, core_file, replica_units, r_units, vp_drop))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / f"{case}.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise ScanError(f"{path}: ngspice exited {result.returncode}")
    return parse(result.stdout)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/scan")
    parser.add_argument("--k", type=int, nargs="+", default=[8])
    parser.add_argument("--replica", type=int, nargs="+", default=[4, 5, 6])
    parser.add_argument("--rs", type=int, nargs="+", default=[10])
    parser.add_argument("--cases", nargs="+", default=list(CASES))
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--vp-drop", type=float, default=0.6, help="VDD - VP at which the operating point search starts")
    args = parser.parse_args(argv)
    out = Path(args.out)
    core_text = (ROOT / "spice/celgm_core.spice").read_text()

    jobs = {}
    with ThreadPoolExecutor(args.jobs) as pool:
        for k in args.k:
            for rs_units in args.rs:
                core_file = out / f"core_k{k}_rs{rs_units}.spice"
                core_file.parent.mkdir(parents=True, exist_ok=True)
                core_file.write_text(core_variant(core_text, k, rs_units))
                for replica in args.replica:
                    folder = out / f"k{k}_rs{rs_units}_m{replica}"
                    prepare(folder)
                    for case in args.cases:
                        jobs[(k, rs_units, replica, case)] = pool.submit(
                            run, folder, case, core_file.resolve(), replica, rs_units, args.vp_drop)

    failed = 0
    print("| K | R_S units | replica units | case | core uA | injected uA | V(A)-V(B) mV | VP V | OTA tail V | gm*R_S | vs typ % |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for (k, rs_units, replica), cases in group(jobs).items():
        typical = None
        for case, future in cases:
            try:
                figures = future.result()
            except ScanError as error:
                failed += 1
                print(f"| {k} | {rs_units} | {replica} | {case} | failed: {error} |")
                continue
            if case == "typ":
                typical = figures["gmr"]
            share = f"{100 * (figures['gmr'] / typical - 1):+.2f}" if typical else "no typical"
            print(f"| {k} | {rs_units} | {replica} | {case} | {figures['core_ua']:.2f} | {figures['inject_ua']:.3f} | "
                  f"{1e3 * (figures['va'] - figures['vb']):.1f} | {figures['vp']:.3f} | {figures['ota_tail']:.3f} | "
                  f"{figures['gmr']:.4f} | {share} |")
    print()
    print("| K | R_S units | replica units | gm*R_S at typical | lowest % | highest % | largest abs V(A)-V(B) mV |")
    print("|---|---|---|---|---|---|---|")
    for (k, rs_units, replica), cases in group(jobs).items():
        try:
            figures = {case: future.result() for case, future in cases}
        except ScanError:
            print(f"| {k} | {rs_units} | {replica} | a case failed | | | |")
            continue
        low, high = spread_pct([f["gmr"] for f in figures.values()], figures["typ"]["gmr"])
        offset = max(abs(1e3 * (f["va"] - f["vb"])) for f in figures.values())
        print(f"| {k} | {rs_units} | {replica} | {figures['typ']['gmr']:.4f} | {low:+.2f} | {high:+.2f} | {offset:.1f} |")
    return 1 if failed else 0


def group(jobs):
    grouped = {}
    for (k, rs_units, replica, case), future in jobs.items():
        grouped.setdefault((k, rs_units, replica), []).append((case, future))
    for cases in grouped.values():
        cases.sort(key=lambda item: item[0] != "typ")
    return grouped


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
