"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice, and the EKV quantities read from them."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spiceinit  # noqa: E402
from model.ekv import g_of_ic, ic_of_g, pinch_off, thermal_voltage  # noqa: E402

WIDTH_UM = 10.0
DRAIN_V = 0.6
LENGTHS_UM = [0.13, 0.5, 1.0, 2.0, 4.0, 10.0]
CORNERS = {  # name: (MOS section, temperature in C)
    "typ": ("mos_tt", 27),
    "slow": ("mos_ss", -40),
    "fast": ("mos_ff", 125),
    "slow_hot": ("mos_ss", 125),
    "fast_cold": ("mos_ff", -40),
}
DEVICES = ("nmos", "pmos")
LEAST_CURRENT_A = 1e-10  # below this the derivative is simulator noise


class TableError(Exception):
    """A sweep that did not run, or an output that can't be read."""


# EKV RELATIONS

def beta_multiplier_gmr(ic, k, n):
    """gm1 R_S of a beta multiplier: M1 at IC, M2 = K M1 on R_S, equal currents, bulk of M2 on the substrate.

    gm1 R_S = g(IC) [v(IC) - v(IC/K)] / n, so ln K / n in weak inversion and 2 (1 - 1/sqrt K) / n in strong.
    """
    return g_of_ic(ic) * (pinch_off(ic) - pinch_off(ic / k)) / n


def replica_gmr(ic, k, n, rho, share):
    """gm R_S of a replica device at rho times M1's inversion coefficient, carrying share times M1's current.

    gm R_S = share g(rho IC) [v(IC) - v(IC/K)] / n: share ln K / n in weak inversion and
    share 2 (1 - 1/sqrt K) / (n sqrt rho) in strong.
    """
    return share * g_of_ic(rho * ic) * (pinch_off(ic) - pinch_off(ic / k)) / n


def slope_factor(gm_over_id, celsius):
    """n from the highest gm/ID of a sweep, where the device is deepest in weak inversion."""
    best = float(np.max(gm_over_id))
    if not best > 0:
        raise TableError("no positive gm/ID in the sweep")
    return 1 / (thermal_voltage(celsius) * best)


def specific_current(current, gm_over_id, n, celsius):
    """I_spec from the sweep point nearest to gm n U_T / I_D = 0.5 (IC near 2.5)."""
    g = np.asarray(gm_over_id) * n * thermal_voltage(celsius)
    k = int(np.argmin(np.abs(g - 0.5)))
    if not 0.35 < g[k] < 0.65:
        raise TableError("the sweep does not reach moderate inversion (IC near 2)")
    return float(current[k]) / ic_of_g(float(g[k]))


# SWEEPS

def deck(device, section, celsius, lengths):
    sign = 1 if device == "nmos" else -1
    lines = [f"* gm/ID sweep of sg13_lv_{device}",
             f".lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib {section}",
             f".temp {celsius}",
             f"vg g 0 0",
             f"vd d 0 {sign * DRAIN_V}",
             f"vd2 d2 0 {sign * (DRAIN_V + 0.05)}"]
    for index, length in enumerate(lengths):
        area, perimeter = WIDTH_UM * 0.34, 2 * (WIDTH_UM + 0.34)
        geometry = f"w={WIDTH_UM}u l={length}u as={area:g}p ad={area:g}p ps={perimeter:g}u pd={perimeter:g}u"
        lines.append(f"vs{index} s{index} 0 0")
        lines.append(f"x{index} d g s{index} 0 sg13_lv_{device} {geometry}")
        lines.append(f"vt{index} t{index} 0 0")
        lines.append(f"xo{index} d2 g t{index} 0 sg13_lv_{device} {geometry}")
    currents = " ".join(f"i(vs{index}) i(vt{index})" for index in range(len(lengths)))
    lines += [".control", f"dc vg 0 {sign * 1.2} {sign * 0.005}", "set wr_singlescale", "set wr_vecnames",
              f"wrdata sweep.txt {currents}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_sweep(device, corner, lengths=LENGTHS_UM):
    """{length: (vgs, id, gm, gds)} at one corner, magnitudes for both device types."""
    section, celsius = CORNERS[corner]
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "sweep.sp").write_text(deck(device, section, celsius, lengths))
        spiceinit.write(folder)
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        if done.returncode != 0 or not Path(folder, "sweep.txt").exists():
            raise TableError(f"ngspice failed for {device} at {corner}: {done.stdout[-400:]}{done.stderr[-400:]}")
        return parse_sweep(Path(folder, "sweep.txt").read_text(), lengths)


def parse_sweep(text, lengths):
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 10 or len(rows[0]) != 1 + 2 * len(lengths):
        raise TableError(f"sweep output has {len(rows)} rows of {len(rows[0]) if rows else 0} columns, "
                         f"expected {1 + 2 * len(lengths)}")
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise TableError(f"unparsed number in sweep output ({error})") from None
    vgs = np.abs(data[:, 0])
    tables = {}
    for index, length in enumerate(lengths):
        current = np.abs(data[:, 1 + 2 * index])
        current_high = np.abs(data[:, 2 + 2 * index])
        tables[length] = (vgs, current, np.gradient(current, vgs), (current_high - current) / 0.05)
    return tables


# TABLES

def write_tables(folder, device, corner, tables):
    folder.mkdir(parents=True, exist_ok=True)
    for length, (vgs, current, gm, gds) in tables.items():
        path = folder / f"{device}_{corner}_l{length:g}.csv"
        with path.open("w", newline="") as stream:
            out = csv.writer(stream)
            out.writerow(["vgs_v", "id_per_um_a", "gm_over_id_per_v", "gm_over_gds", "id_per_square_a"])
            for v, i, g, o in zip(vgs, current, gm, gds):
                if i > LEAST_CURRENT_A:
                    out.writerow([f"{v:.4f}", f"{i / WIDTH_UM:.6e}", f"{g / i:.5g}", f"{g / o if o > 0 else 0:.5g}",
                                  f"{i * length / WIDTH_UM:.6e}"])


def summary_row(device, corner, length, table):
    vgs, current, gm, _ = table
    celsius = CORNERS[corner][1]
    keep = current > LEAST_CURRENT_A
    ratio = gm[keep] / current[keep]
    n = slope_factor(ratio, celsius)
    spec = specific_current(current[keep], ratio, n, celsius) * length / WIDTH_UM
    at8 = int(np.argmin(np.abs(ratio - 8)))
    return {"device": device, "corner": corner, "l_um": length, "n": n, "ispec_per_square_ua": 1e6 * spec,
            "vgs_at_gmid8_v": float(vgs[keep][at8]), "id_per_square_at_gmid8_ua": 1e6 * float(current[keep][at8]) * length / WIDTH_UM}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid", type=Path)
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    options = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("gmid.py: PDK_ROOT is not set")
    rows = []
    for device in DEVICES:
        for corner in options.corners:
            tables = run_sweep(device, corner)
            write_tables(options.out, device, corner, tables)
            rows += [summary_row(device, corner, length, table) for length, table in tables.items()]
    with (options.out / "summary.csv").open("w", newline="") as stream:
        out = csv.DictWriter(stream, fieldnames=list(rows[0]))
        out.writeheader()
        out.writerows(rows)
    print(f"{'device':6} {'corner':9} {'L/um':>5} {'n':>6} {'Ispec/sq uA':>12} {'VGS@8 V':>8} {'ID/sq@8 uA':>11}")
    for row in rows:
        print(f"{row['device']:6} {row['corner']:9} {row['l_um']:5g} {row['n']:6.3f} {row['ispec_per_square_ua']:12.3f} "
              f"{row['vgs_at_gmid8_v']:8.3f} {row['id_per_square_at_gmid8_ua']:11.3f}")


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        raise SystemExit(f"gmid.py: {error}")
