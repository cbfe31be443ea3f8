import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

import model  # noqa: E402
import model_bench  # noqa: E402
from model import celgm  # noqa: E402

UT27 = float(model.thermal_voltage(27.0))


def device(n=1.25, specific=0.8e-6, threshold=0.25):
    return model.Device(n=n, specific_current=specific, threshold=threshold)


def parameters(celsius=27.0, specific=0.8e-6, r_unit=680.0, current=20e-6, n=1.25):
    unit = device(n, specific)
    return model.Parameters(celsius=celsius, unit=unit, client=unit, unit_large=unit, sink=device(n, 1e-6),
                            ota_input=device(n, 3e-6), pmos=device(1.3, 0.5e-6), ota_load=device(1.3, 0.3e-6),
                            r_unit=r_unit, core_current=current, copy_gain=1.0, supply_slope=0.01,
                            drain_slope=0.3)


def ekv_sweep(n, specific, threshold, celsius, source=0.0):
    gate = np.arange(0.0, 1.3, 0.002)
    ut = float(model.thermal_voltage(celsius))
    current = specific * model.ic_of_pinch_off(((gate - threshold) / n - source) / ut)
    return gate, current


# EKV

def test_gm_efficiency_limits():
    assert model.g_of_ic(1e-6) == pytest.approx(1, abs=1e-3)
    assert model.g_of_ic(400.0) == pytest.approx(1 / 20, rel=1e-6)


def test_inverse_relations():
    for ic in (0.05, 1.0, 12.0):
        assert model.ic_of_pinch_off(model.pinch_off(ic)) == pytest.approx(ic, rel=1e-9)
        assert model.ic_of_g(model.g_of_ic(ic)) == pytest.approx(ic, rel=1e-6)
    with pytest.raises(ValueError):
        model.ic_of_g(1.2)


def test_thermal_noise_is_shot_noise_in_weak_inversion():
    p = parameters(specific=1.0)
    assert celgm.thermal_current_density(p, p.unit, 1e-6) == pytest.approx(2 * 1.602176634e-19 * 1e-6, rel=1e-3)


# CORE AND CLIENT

def test_core_current_in_weak_inversion():
    p = parameters(specific=1.0)  # every device deep in weak inversion
    r_s = celgm.RS_UNITS * p.r_unit
    expected = UT27 * math.log(celgm.M2_UNITS / celgm.M1_UNITS) / r_s
    assert model.core_current(p) == pytest.approx(expected, rel=1e-3)


def test_gmr_in_weak_inversion():
    p = parameters(specific=1.0)
    p = replace(p, core_current=model.core_current(p))
    expected = celgm.R_UNITS / celgm.RS_UNITS * math.log(celgm.M2_UNITS / celgm.M1_UNITS) / (2 * 1.25)
    assert model.gmr(p) == pytest.approx(expected, rel=1e-3)


def test_offset_lowers_current_and_mirror_error_moves_it():
    p = parameters()
    assert model.core_current(p, offset=1e-3) < model.core_current(p) < model.core_current(p, offset=-1e-3)
    assert model.core_current(p, ratio=1.01) != pytest.approx(model.core_current(p), rel=1e-4)


def test_client_source_voltage():
    p = parameters()
    ic = 10e-6 / (celgm.CLIENT_UNITS * 0.8e-6)
    expected = (0.9 - 0.25) / 1.25 - UT27 * model.pinch_off(ic)
    assert model.client_source_voltage(p, 0.9) == pytest.approx(expected, rel=1e-9)


def test_current_gain_between_strong_and_weak_inversion():
    assert model.current_gain(parameters(specific=1.0)) == pytest.approx(1, abs=0.01)
    assert model.current_gain(parameters(specific=1e-9)) == pytest.approx(0.5, abs=0.02)


def test_interpolation_is_exact_at_the_block_runs():
    runs = [parameters(t, r_unit=680 + 0.2 * (t - 27)) for t in (-40, 27, 125)]
    assert model.interpolate(runs, 125).r_unit == pytest.approx(699.6)
    assert model.interpolate(runs, 76).r_unit == pytest.approx(689.8)
    with pytest.raises(ValueError):
        model.interpolate(runs[:2], 27)
    with pytest.raises(ValueError):
        model.interpolate([runs[0]] * 3, 27)


# MISMATCH AND NOISE

PELGROM = model.Pelgrom(nmos_vt=3.9e-3, nmos_beta=0.005, pmos_vt=2.2e-3, pmos_beta=0.0033)


def test_output_mismatch_known_answer():
    p = parameters()
    efficiency = celgm.gm_over_id(p, p.sink, p.core_current, celgm.SINK_UNITS)
    expected = math.sqrt(2) * math.hypot(efficiency * 3.9e-3, 0.005) / math.sqrt(celgm.SINK_AREA_UM2)
    assert model.output_mismatch(p, PELGROM) == pytest.approx(expected, rel=1e-9)


def test_gmr_samples_follow_the_pelgrom_terms():
    p = parameters()
    single = model.gmr_samples(p, PELGROM, 400, 1)
    double = model.gmr_samples(p, model.Pelgrom(*(2 * value for value in vars(PELGROM).values())), 400, 1)
    sigma = np.std(single) / np.mean(single)
    assert np.std(double) / np.mean(double) == pytest.approx(2 * sigma, rel=0.1)
    first_order = math.sqrt(sum(share**2 for share in model.gmr_mismatch_shares(p, PELGROM).values()))
    assert sigma == pytest.approx(first_order, rel=0.15)


def test_ota_offset_enters_through_the_drain_slope():
    p = parameters()
    assert model.tail_current(p, drain=1e-3) / model.tail_current(p) == pytest.approx(1 + 0.3e-3, rel=1e-12)
    assert model.tail_current(p, drain=-1e-3) / model.tail_current(p) == pytest.approx(1 - 0.3e-3, rel=1e-12)
    shares = model.gmr_mismatch_shares(p, PELGROM)
    sigma = celgm.mismatch_terms(p, PELGROM)["drain OTA input"]
    assert shares["drain OTA input"] == pytest.approx(0.3 * sigma * model.current_gain(p), rel=1e-3)
    # an offset at the core's gates moves the current far more than the same offset at the OTA
    assert model.core_current(p, offset=1e-3) / model.core_current(p) - 1 < -10 * 0.3e-3


def test_noise_shares_add_in_quadrature():
    shares = model.noise_shares(parameters())
    assert shares["total"] == pytest.approx(math.hypot(shares["vp"], shares["bank"]))
    assert 1e-12 < shares["total"] < 1e-10


# FITS

def test_weak_inversion_fit_recovers_the_device():
    gate, current = ekv_sweep(1.22, 0.8e-6, 0.27, 27.0)
    fitted = model.weak_inversion_device(gate, current, 27.0)
    assert fitted.n == pytest.approx(1.22, rel=0.01)
    assert fitted.specific_current == pytest.approx(0.8e-6, rel=0.03)
    assert fitted.threshold == pytest.approx(0.27, abs=0.005)


def test_anchored_fit_is_exact_at_its_current():
    gate, current = ekv_sweep(1.22, 0.8e-6, 0.27, 27.0)
    current = current * (1 - 0.05 * current / (current + 5e-6))  # bends away from EKV in strong inversion
    fitted = model.weak_inversion_device(gate, current, 27.0, anchor=2e-6)
    index = int(np.argmin(np.abs(current - 2e-6)))
    efficiency = np.gradient(current, gate)[index] / current[index]
    expected = model.g_of_ic(current[index] / fitted.specific_current) / (fitted.n * UT27)
    assert expected == pytest.approx(efficiency, rel=1e-9)
    with pytest.raises(model.FitError):
        model.weak_inversion_device(gate, current, 27.0, anchor=1.0)


def test_large_signal_fit_recovers_the_device():
    sweeps = [(source, *ekv_sweep(1.18, 0.75e-6, 0.22, 27.0, source)) for source in (0.0, 0.25)]
    fitted = model.large_signal_device(sweeps, 27.0, 0.3e-6, 15e-6)
    assert (fitted.n, fitted.specific_current, fitted.threshold) == pytest.approx((1.18, 0.75e-6, 0.22), rel=1e-4)


def test_device_between_source_voltages():
    devices = [device(1.25, 0.8e-6, 0.25), device(1.21, 0.76e-6, 0.27)]
    middle = model.at_source(devices, [0.0, 0.5], 0.125)
    assert (middle.n, middle.specific_current, middle.threshold) == pytest.approx((1.24, 0.79e-6, 0.255))
    with pytest.raises(model.FitError):
        model.at_source(devices, [0.0, 0.5], 0.6)


def test_fits_refuse_bad_sweeps():
    gate, current = ekv_sweep(1.22, 0.8e-6, 0.27, 27.0)
    with pytest.raises(model.FitError):
        model.weak_inversion_device(gate[::-1], current[::-1], 27.0)
    with pytest.raises(model.FitError):
        model.weak_inversion_device(gate, np.zeros_like(gate), 27.0)
    with pytest.raises(model.FitError):
        model.large_signal_device([(0.0, gate, current)], 27.0, 1.0, 2.0)


# DESIGN CONSTANTS AGAINST THE NETLISTS

def count(path, pattern):
    return len(re.findall(pattern, (ROOT / path).read_text(), re.MULTILINE))


def test_constants_match_the_netlists():
    assert count("spice/celgm_core.spice", r"^Xm1_\d+_1 ") == celgm.M1_UNITS
    assert count("spice/celgm_core.spice", r"^Xm2_\d+_1 ") == celgm.M2_UNITS
    assert count("spice/celgm_core.spice", r"^Xm1_1_\d+ .* w=1.5u l=1u") * 1.5 * 1.0 == celgm.UNIT_AREA_UM2
    assert count("spice/celgm_core.spice", r"^Xmp1_\d+ .* w=10u l=4u") == celgm.MP_FINGERS
    assert count("spice/celgm_bank.spice", r"^Xpf\d+ .* w=10u l=4u") == celgm.MP_FINGERS
    assert count("spice/celgm_ota.spice", r"^Xmin1_\d+ .* w=10u l=8u") == celgm.OTA_INPUT_FINGERS
    assert count("spice/celgm_ota.spice", r"^Xml1 .* w=10u l=4u") == celgm.OTA_LOAD_FINGERS
    assert count("spice/celgm_core.spice", r"^Xrs\d+ .* rppd w=2u l=5u") == celgm.RS_UNITS
    assert count("bench/resistor.inc", r"^Xr\d+ .* rppd w=2u l=5u") == celgm.R_UNITS
    assert count("bench/loads.inc", r"^Xclient_a\d+ .* w=1.5u l=1u") == celgm.CLIENT_UNITS
    assert count("spice/celgm_bank.spice", r"^Xn1_\d+ .* w=10u l=4u") == celgm.SINK_UNITS


# BENCH SCRIPT

HEADER = "* typ\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n"


def test_header_moves_temperature_and_supply():
    text = model_bench.header(HEADER, -40, 1.08)
    assert ".temp -40\n" in text and ".param vdd=1.08\n" in text and ".temp 27" not in text
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.header("* typ\n.param vdd=1.2\n", 27, 1.2)


def test_gmr_deck_takes_the_cells_from_the_netlist(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    deck = model_bench.gmr_deck(HEADER, Path("/run/cells.spice"))
    assert ".include /run/cells.spice" in deck
    assert "spice/celgm_core.spice" not in deck and "celgm_decode.spice" in deck
    assert re.search(r"^\.param vtesti=0.8 client_step=2m", deck, re.MULTILINE)


def write_core_table(path, currents):
    """A core fixture's waveforms: the branch current constant in each window, 1 ns apart."""
    rows = ["time i_core i_output v_ab"]
    for (start, stop), current in zip(model_bench.CORE_WINDOWS.values(), currents):
        for time in np.linspace(start, stop, 5):
            rows.append(f"{time:.6e} {current:.6e} {1.01 * current:.6e} 0.0")
    path.write_text("\n".join(rows) + "\n")


def test_core_reading_known_slopes(tmp_path):
    offset = model_bench.OTA_OFFSET_V
    write_core_table(tmp_path / "core.txt", [20e-6, 19.9e-6, 20.3e-6, 20e-6 * (1 + 0.3 * offset),
                                             20e-6 * (1 - 0.3 * offset)])
    current, copy_gain, supply_slope, drain_slope = model_bench.read_core(tmp_path)
    assert current == pytest.approx(20e-6) and copy_gain == pytest.approx(1.01)
    assert supply_slope == pytest.approx(0.4e-6 / 0.24 / 20e-6)
    assert drain_slope == pytest.approx(0.3, rel=1e-6)
    write_core_table(tmp_path / "core.txt", [20e-6, 20.3e-6, 19.9e-6, 20e-6 * (1 - 0.3 * offset),
                                             20e-6 * (1 + 0.3 * offset)])
    _, _, supply_slope, drain_slope = model_bench.read_core(tmp_path)
    assert supply_slope == pytest.approx(-0.4e-6 / 0.24 / 20e-6)
    assert drain_slope == pytest.approx(-0.3, rel=1e-6)


def test_core_reading_refuses_missing_and_stuck_runs(tmp_path):
    with pytest.raises(model_bench.figures.BenchError):
        model_bench.read_core(tmp_path)
    write_core_table(tmp_path / "core.txt", [1e-9] * 5)
    with pytest.raises(model_bench.figures.BenchError):
        model_bench.read_core(tmp_path)


def test_resistor_reading():
    assert model_bench.read_resistor("v(r0) = 1.650000e-01\n") == pytest.approx(0.165 / 20e-6 / celgm.R_UNITS)
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.read_resistor("v(r0) is not printed\n")


def test_kit_pelgrom(monkeypatch, tmp_path):
    folder = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models"
    folder.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = "".join(f".param sg13g2_lv_{key}_mm = {value}\n" for key, value in
                   (("nmos_delvto", 0.0039), ("nmos_factuo", 0.005), ("pmos_delvto", 0.0022), ("pmos_factuo", 0.0033)))
    (folder / "sg13g2_moslv_mismatch.lib").write_text(text)
    assert model_bench.kit_pelgrom() == PELGROM
    (folder / "sg13g2_moslv_mismatch.lib").write_text(text.replace("pmos_delvto", "pmos_vto"))
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.kit_pelgrom()
