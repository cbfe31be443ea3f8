import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import gmid  # noqa: E402


def ekv_sweep(n, ispec, celsius, vt0=0.3):
    """Drain current and gm/ID of an ideal EKV device over a gate sweep."""
    ut = gmid.thermal_voltage(celsius)
    vgs = np.linspace(0, 1.2, 2401)
    ic = np.log1p(np.exp((vgs - vt0) / (2 * n * ut))) ** 2
    current = ispec * ic
    return vgs, current, np.gradient(current, vgs) / current


def test_weak_and_strong_limits_of_beta_multiplier():
    assert gmid.beta_multiplier_gmr(1e-7, 8, 1.0) == pytest.approx(math.log(8), rel=1e-3)
    assert gmid.beta_multiplier_gmr(1e4, 8, 1.0) == pytest.approx(2 * (1 - 1 / math.sqrt(8)), rel=2e-2)
    assert gmid.beta_multiplier_gmr(1e-7, 8, 1.2) == pytest.approx(math.log(8) / 1.2, rel=1e-3)


def test_inversion_coefficient_round_trip():
    for ic in (0.01, 0.5, 2.0, 30.0):
        assert gmid.ic_of_g(gmid.g_of_ic(ic)) == pytest.approx(ic, rel=1e-9)
    assert gmid.g_of_ic(gmid.ic_of_g(0.5)) == pytest.approx(0.5)


def test_slope_factor_and_specific_current_of_ideal_device():
    vgs, current, ratio = ekv_sweep(1.25, 0.6e-6, 27)
    n = gmid.slope_factor(ratio, 27)
    assert n == pytest.approx(1.25, rel=0.01)
    assert gmid.specific_current(current, ratio, n, 27) == pytest.approx(0.6e-6, rel=0.03)


def test_slope_factor_takes_the_highest_ratio_in_either_order():
    ut = gmid.thermal_voltage(27)
    rising = np.array([1.0, 10.0, 1 / (1.1 * ut)])
    assert gmid.slope_factor(rising, 27) == pytest.approx(1.1)
    assert gmid.slope_factor(rising[::-1], 27) == pytest.approx(1.1)


def test_sweep_without_moderate_inversion_fails():
    vgs, current, ratio = ekv_sweep(1.2, 1e-6, 27, vt0=5.0)
    with pytest.raises(gmid.TableError):
        gmid.specific_current(current, ratio, 1.2, 27)


def test_garbled_or_short_sweep_output_fails():
    with pytest.raises(gmid.TableError):
        gmid.parse_sweep("", [1.0])
    rows = "v-sweep i(vs0) i(vt0)\n" + "\n".join(f"{k * 0.01} -1e-6 oops" for k in range(20))
    with pytest.raises(gmid.TableError):
        gmid.parse_sweep(rows, [1.0])
    with pytest.raises(gmid.TableError):
        gmid.parse_sweep(rows, [1.0, 2.0])


def test_parse_sweep_gives_magnitudes_and_slopes():
    rows = ["v-sweep i(vs0) i(vt0)"] + [f"{-k * 0.01} {-k * 1e-6} {-k * 1.1e-6}" for k in range(20)]
    vgs, current, gm, gds = gmid.parse_sweep("\n".join(rows), [1.0])[1.0]
    assert current[5] == pytest.approx(5e-6)
    assert gm[5] == pytest.approx(1e-4)
    assert gds[5] == pytest.approx(0.1 * 5e-6 / 0.05)


def test_replica_gmr_limits_and_rho():
    assert gmid.replica_gmr(1e-6, 8, 1.2, 0.2, 0.5) == pytest.approx(0.5 * math.log(8) / 1.2, rel=1e-3)
    strong = 0.5 * 2 * (1 - 1 / math.sqrt(8)) / (1.2 * math.sqrt(0.2))
    assert gmid.replica_gmr(1e4, 8, 1.2, 0.2, 0.5) == pytest.approx(strong, rel=2e-2)
    assert gmid.replica_gmr(10, 8, 1.2, 1.0, 1.0) == pytest.approx(gmid.beta_multiplier_gmr(10, 8, 1.2))
