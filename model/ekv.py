"""EKV relations in normalised form: inversion coefficient IC, pinch-off voltage v, gm efficiency g."""

import numpy as np

BOLTZMANN = 1.380649e-23  # J/K
CHARGE = 1.602176634e-19  # C
ZERO_CELSIUS = 273.15


def thermal_voltage(celsius):
    return BOLTZMANN * (np.asarray(celsius) + ZERO_CELSIUS) / CHARGE


def g_of_ic(ic):
    """gm n U_T / I_D, for IC = ln^2(1 + exp(v / 2))."""
    root = np.sqrt(ic)
    return (1 - np.exp(-root)) / root


def ic_of_g(g):
    """Inversion coefficient at a gm efficiency 0 < g < 1, by bisection on log IC."""
    if not 0 < g < 1:
        raise ValueError(f"gm n U_T / I_D = {g:g} lies outside (0, 1)")
    low, high = -20.0, 20.0
    for _ in range(200):
        middle = (low + high) / 2
        if g_of_ic(np.exp(middle)) > g:
            low = middle
        else:
            high = middle
    return float(np.exp((low + high) / 2))


def pinch_off(ic):
    """(V_P - V_S) / U_T of a device at an inversion coefficient."""
    return 2 * np.log(np.expm1(np.sqrt(ic)))


def ic_of_pinch_off(v):
    """Inversion coefficient at (V_P - V_S) / U_T = v."""
    return np.log1p(np.exp(np.asarray(v) / 2)) ** 2


def noise_gamma(ic):
    """Thermal noise factor of S_id = 4 k T n gamma gm, from 1/2 in weak to 2/3 in strong inversion."""
    return 0.5 + ic / (6 * (1 + ic))
