"""EKV quantities fitted to the block runs' sweeps."""

import numpy as np

from .celgm import Device
from .ekv import ic_of_g, pinch_off, thermal_voltage

LEAST_CURRENT_A = 1e-10  # below this the derivative is simulator noise


class FitError(Exception):
    """A sweep that can't give the quantity asked for."""


def _checked(gate, current):
    gate, current = np.asarray(gate, dtype=float), np.asarray(current, dtype=float)
    if gate.shape != current.shape or gate.size < 10:
        raise FitError("a sweep needs equal gate and current vectors of ten points or more")
    if not np.all(np.diff(gate) > 0):
        raise FitError("the gate voltage of a sweep must rise")
    return gate, current


def weak_inversion_device(gate, current, celsius, source=0.0, anchor=None):
    """n from the highest gm/ID, I_spec where gm n U_T / I_D = 0.5, V_T0 through that point.

    gate and current are magnitudes (a PMOS sweep as V_SG and I_SD), the source at 'source'
    above the bulk. With an anchor current, I_spec is taken at that current instead, so that the
    EKV gm/ID is exact where the device works.
    """
    gate, current = _checked(gate, current)
    ut = thermal_voltage(celsius)
    usable = current > LEAST_CURRENT_A
    usable[[0, -1]] = False  # one-sided differences at the ends
    if usable.sum() < 10:
        raise FitError("the sweep carries no current")
    efficiency = np.gradient(current, gate) / current
    n = 1 / (ut * efficiency[usable].max())
    g = np.where(usable, efficiency * n * ut, np.inf)
    if anchor is None:
        index = int(np.argmin(np.abs(g - 0.5)))
        if not 0.4 < g[index] < 0.6:
            raise FitError("the sweep does not reach moderate inversion (IC near 2.5)")
    else:
        index = int(np.argmin(np.abs(np.log(current / anchor))))
        if not (usable[index] and abs(current[index] / anchor - 1) < 0.05 and 0.05 < g[index] < 1):
            raise FitError(f"the sweep has no usable point near {anchor:g} A")
    ic = ic_of_g(float(g[index]))
    specific = float(current[index]) / ic
    threshold = float(gate[index] - n * (source + ut * pinch_off(ic)))
    return Device(n=float(n), specific_current=specific, threshold=threshold)


def large_signal_device(sweeps, celsius, low, high):
    """V_T0, n and I_spec by least squares on V_G = V_T0 + n (V_S + U_T v(I / I_spec)).

    sweeps is a list of (source, gate, current) with the source above the bulk; only points
    with low < I < high take part.
    """
    ut = thermal_voltage(celsius)
    points = []
    for source, gate, current in sweeps:
        gate, current = _checked(gate, current)
        inside = (current > low) & (current < high)
        points += [(source, g, i) for g, i in zip(gate[inside], current[inside])]
    if len(points) < 10:
        raise FitError(f"fewer than ten sweep points between {low:g} and {high:g} A")
    source, gate, current = (np.array(column) for column in zip(*points))

    def residual(x):
        threshold, n, log_specific = x
        return gate - (threshold + n * (source + ut * pinch_off(current / np.exp(log_specific))))

    x = np.array([np.median(gate) - 0.1, 1.2, np.log(np.median(current))])
    for _ in range(60):
        r = residual(x)
        jacobian = np.empty((r.size, 3))
        for k in range(3):
            step = np.zeros(3)
            step[k] = 1e-6
            jacobian[:, k] = (residual(x + step) - r) / 1e-6
        move = np.linalg.lstsq(jacobian, -r, rcond=None)[0]
        x = x + move
        if np.max(np.abs(move)) < 1e-10:
            break
    else:
        raise FitError("the large-signal fit did not converge")
    threshold, n, log_specific = x
    if not 1 < n < 2:
        raise FitError(f"the large-signal fit gave n = {n:g}")
    return Device(n=float(n), specific_current=float(np.exp(log_specific)), threshold=float(threshold))


def at_source(devices, sources, source):
    """A device's quantities at a source voltage, linear between the sweeps that bracket it."""
    sources = np.asarray(sources, dtype=float)
    if not sources[0] <= source <= sources[-1]:
        raise FitError(f"source voltage {source:.3g} V lies outside the sweeps' {sources[0]:g} to {sources[-1]:g} V")
    return Device(**{name: float(np.interp(source, sources, [getattr(d, name) for d in devices]))
                     for name in ("n", "specific_current", "threshold")})
