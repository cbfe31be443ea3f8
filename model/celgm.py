"""celgm in EKV terms: the core's current, the client's gm*R, copy currents, mismatch and noise."""

from dataclasses import dataclass, fields

import numpy as np

from .ekv import BOLTZMANN, ZERO_CELSIUS, g_of_ic, ic_of_pinch_off, noise_gamma, pinch_off, thermal_voltage

# DESIGN
# Unit counts and areas of spice/; tests/test_model.py reads them back from the netlists.
M1_UNITS = 2
M2_UNITS = 16
RS_UNITS = 10
R_UNITS = 11
CLIENT_UNITS = 5  # replica device of the client pair, one side
UNIT_AREA_UM2 = 9 * 1.5 * 1.0  # a unit of M1 and M2: three in series of three replica devices in parallel
MP_FINGERS = 8  # MP1, MP2 and the bank's feed, 10/4 um fingers each
MP_AREA_UM2 = MP_FINGERS * 10 * 4.0
OTA_INPUT_FINGERS = 4  # 10/8 um, a side
OTA_INPUT_AREA_UM2 = OTA_INPUT_FINGERS * 10 * 8.0
OTA_LOAD_FINGERS = 1  # 10/4 um, a side
OTA_LOAD_AREA_UM2 = OTA_LOAD_FINGERS * 10 * 4.0
SINK_UNITS = 4  # 10/4 um
SINK_AREA_UM2 = SINK_UNITS * 10 * 4.0
FILTER_OHM = 10.4e3  # VNB filter, four 1/10 um rppd
FILTER_F = 14.8e-12  # its plates and the sinks' gates
NOISE_HZ = 1e6
NOMINAL_VDD = 1.2


@dataclass(frozen=True)
class Device:
    """EKV quantities of one device geometry at one corner and temperature."""

    n: float  # slope factor
    specific_current: float  # A, I_spec = 2 n beta U_T^2
    threshold: float  # V, V_T0 referred to the bulk


@dataclass(frozen=True)
class Parameters:
    """Everything the model takes from the block runs at one corner and temperature."""

    celsius: float
    unit: Device  # replica unit 1.5/1 um, source on the bulk: gm/ID quantities (weak-inversion n, I_spec at g = 0.5)
    client: Device  # the same unit with its source at the client's tail voltage
    unit_large: Device  # the same unit fitted on V_G against I over the core's range, body effect included
    sink: Device  # one 10/4 um unit of a bank sink
    ota_input: Device  # one 10/8 um finger of the OTA input pair
    pmos: Device  # one 10/4 um finger of MP1, MP2 and the feed
    ota_load: Device  # one 10/4 um finger of the OTA load
    r_unit: float  # ohm, one 2/5 um rppd unit at 20 uA
    core_current: float  # A, one branch of the core in its fixture
    copy_gain: float  # a bank output's current over the core's branch, in the same fixture
    supply_slope: float  # 1/V, d ln I / d VDD of the core in its fixture
    drain_slope: float  # 1/V, d ln I / d V_os of the core in its fixture, V_os at the OTA's input


# CORE

def core_current(p, offset=0.0, ratio=1.0):
    """Branch current I of the core from I R_S = U_T [v(I_A / (M1 I_spec)) - v(I / (M2 I_spec))] - offset / n.

    M1 and M2 share the gate, M2's source sits I R_S above the substrate, and the bulk-referred
    EKV pinch-off voltage makes both sides' n cancel except on an offset at the gate. ratio is
    I_A / I_B, the PMOS mirror's error; I is M2's branch.
    """
    ut = thermal_voltage(p.celsius)
    device = p.unit_large
    r_s = RS_UNITS * p.r_unit

    def excess(current):
        v1 = pinch_off(ratio * current / (M1_UNITS * device.specific_current))
        v2 = pinch_off(current / (M2_UNITS * device.specific_current))
        return current * r_s - ut * (v1 - v2) + offset / device.n

    low, high = 1e-8, 1e-3
    if not excess(low) < 0 < excess(high):
        raise ValueError("the core equation has no root between 10 nA and 1 mA")
    for _ in range(200):
        middle = np.sqrt(low * high)
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    return float(np.sqrt(low * high))


def m1_inversion(p, current=None):
    current = p.core_current if current is None else current
    return current / (M1_UNITS * p.unit.specific_current)


# CLIENT

def output_current(p):
    """The current of a bank output, which the client's tail carries."""
    return p.core_current * p.copy_gain


def client_gm(p, tail_current):
    """gm of one side of the client pair, replica device of CLIENT_UNITS units at half the tail."""
    current = tail_current / 2
    ic = current / (CLIENT_UNITS * p.client.specific_current)
    return current / (p.client.n * thermal_voltage(p.celsius)) * g_of_ic(ic)


def gmr(p, tail_current=None):
    """Client gm times R, R being R_UNITS rppd units; the tail carries a bank output's current by default."""
    tail_current = output_current(p) if tail_current is None else tail_current
    return client_gm(p, tail_current) * R_UNITS * p.r_unit


def client_source_voltage(p, vcmi, tail_current=None):
    """Tail node of the client pair: V_S = (V_G - V_T0) / n - U_T v(IC)."""
    tail_current = output_current(p) if tail_current is None else tail_current
    device = p.unit_large
    ic = tail_current / 2 / (CLIENT_UNITS * device.specific_current)
    return (vcmi - device.threshold) / device.n - thermal_voltage(p.celsius) * pinch_off(ic)


def current_gain(p, tail_current=None):
    """d ln gm / d ln I of the client, the share of a tail current error that reaches gm*R."""
    tail_current = output_current(p) if tail_current is None else tail_current
    step = 1e-4
    return float(np.log(client_gm(p, tail_current * (1 + step)) / client_gm(p, tail_current)) / np.log1p(step))


# OVER TEMPERATURE AND SUPPLY

def interpolate(parameters, celsius):
    """Parameters at any temperature, quadratic in T through block runs at three temperatures."""
    if len(parameters) != 3:
        raise ValueError("temperature interpolation needs block runs at exactly three temperatures")
    temperatures = np.array([p.celsius for p in parameters], dtype=float)
    if len(set(temperatures)) != 3:
        raise ValueError("the three block runs must be at three temperatures")

    def blend(values):
        return float(np.polyval(np.polyfit(temperatures, values, 2), celsius))

    def merge(name):
        values = [getattr(p, name) for p in parameters]
        if isinstance(values[0], Device):
            return Device(**{item.name: blend([getattr(v, item.name) for v in values]) for item in fields(Device)})
        return blend(values)

    merged = {item.name: merge(item.name) for item in fields(Parameters) if item.name != "celsius"}
    return Parameters(celsius=float(celsius), **merged)


def branch_current(p, vdd=NOMINAL_VDD):
    """The fixture's branch current carried to another supply by its slope about 1.2 V."""
    return p.core_current * (1 + p.supply_slope * (vdd - NOMINAL_VDD))


# MISMATCH
# Pelgrom terms of the devices that set gm*R and the copies. Each entry is a standard deviation:
# offsets in V at the core's gates (M1 against M2), ratios as relative errors.

@dataclass(frozen=True)
class Pelgrom:
    nmos_vt: float  # V um
    nmos_beta: float  # relative, um
    pmos_vt: float
    pmos_beta: float


def device_sigma(pelgrom_vt, pelgrom_beta, area_um2, gm_over_id):
    """Relative current error of one device at a fixed gate voltage."""
    return np.hypot(gm_over_id * pelgrom_vt, pelgrom_beta) / np.sqrt(area_um2)


def gm_over_id(p, device, current, units=1):
    ic = current / (units * device.specific_current)
    return g_of_ic(ic) / (device.n * thermal_voltage(p.celsius))


def mismatch_terms(p, pelgrom):
    """Sigma of each mismatch source, by name: 'offset' entries in V at the core's gates, 'drain'
    entries in V at the OTA's input, 'ratio' and 'copy' relative."""
    current = p.core_current
    ota_current = current / 10  # 2 uA a side, the tail at a fifth of M1's density
    m1 = 1 / gm_over_id(p, p.unit, current, M1_UNITS)
    m2 = 1 / gm_over_id(p, p.unit, current, M2_UNITS)
    input_gm = gm_over_id(p, p.ota_input, ota_current, OTA_INPUT_FINGERS) * ota_current
    load_gm = gm_over_id(p, p.ota_load, ota_current, OTA_LOAD_FINGERS) * ota_current
    pmos = gm_over_id(p, p.pmos, current, MP_FINGERS)
    sink = gm_over_id(p, p.sink, current, SINK_UNITS)
    return {
        "offset M1": np.hypot(pelgrom.nmos_vt, m1 * pelgrom.nmos_beta) / np.sqrt(M1_UNITS * UNIT_AREA_UM2),
        "offset M2": np.hypot(pelgrom.nmos_vt, m2 * pelgrom.nmos_beta) / np.sqrt(M2_UNITS * UNIT_AREA_UM2),
        "drain OTA input": np.sqrt(2) * pelgrom.nmos_vt / np.sqrt(OTA_INPUT_AREA_UM2),
        "drain OTA load": np.sqrt(2) * pelgrom.pmos_vt / np.sqrt(OTA_LOAD_AREA_UM2) * load_gm / input_gm,
        "ratio MP1 to MP2": np.sqrt(2) * device_sigma(pelgrom.pmos_vt, pelgrom.pmos_beta, MP_AREA_UM2, pmos),
        "copy feed": np.sqrt(1.5) * device_sigma(pelgrom.pmos_vt, pelgrom.pmos_beta, MP_AREA_UM2, pmos),
        "copy sink": np.sqrt(2) * device_sigma(pelgrom.nmos_vt, pelgrom.nmos_beta, SINK_AREA_UM2, sink),
    }


def output_mismatch(p, pelgrom):
    """sigma((I1 - I2) / I) of two outputs: their own sinks against each other, feed and reference shared."""
    sink = gm_over_id(p, p.sink, p.core_current, SINK_UNITS)
    return np.sqrt(2) * device_sigma(pelgrom.nmos_vt, pelgrom.nmos_beta, SINK_AREA_UM2, sink)


def tail_current(p, offset=0.0, ratio=1.0, copy=1.0, drain=0.0):
    """The client's tail: the core's branch current (mean of both branches) times the bank's copy error.

    The OTA's input offset only sets V(B) - V(A), which moves the current through the drains'
    conductance, so it enters by the fixture's slope and not as an offset at the core's gates.
    """
    branch = core_current(p, offset, ratio) * (1 + p.drain_slope * drain)
    return branch * (1 + ratio) / 2 * copy


def gmr_samples(p, pelgrom, count, seed):
    """gm*R of count mismatch samples, each source drawn from its own normal distribution."""
    terms = mismatch_terms(p, pelgrom)
    scale = output_current(p) / core_current(p)  # carry the fixture's output current
    draws = np.random.default_rng(seed).standard_normal((count, len(terms)))
    names = list(terms)
    values = np.empty(count)
    for index, draw in enumerate(draws):
        sample = dict(zip(names, draw * np.array([terms[name] for name in names])))
        offset = sample["offset M1"] - sample["offset M2"]
        drain = sample["drain OTA input"] + sample["drain OTA load"]
        ratio = 1 + sample["ratio MP1 to MP2"]
        copy = (1 + sample["copy feed"]) * (1 + sample["copy sink"])
        values[index] = gmr(p, scale * tail_current(p, offset, ratio, copy, drain))
    return values


def gmr_mismatch_shares(p, pelgrom):
    """Each source's share of sigma(gm*R) / gm*R, by first-order sensitivity."""
    terms = mismatch_terms(p, pelgrom)
    scale = output_current(p) / core_current(p)
    base = gmr(p, tail_current(p) * scale)
    shares = {}
    for name, sigma in terms.items():
        kind = name.split()[0]
        if kind == "offset":
            moved = tail_current(p, offset=sigma)
        elif kind == "drain":
            moved = tail_current(p, drain=sigma)
        elif kind == "ratio":
            moved = tail_current(p, ratio=1 + sigma)
        else:
            moved = tail_current(p, copy=1 + sigma)
        shares[name] = abs(gmr(p, moved * scale) / base - 1)
    return shares


# NOISE
# Thermal noise at 1 MHz, carried to one output at low frequency: the OTA loop still has gain there.

def thermal_current_density(p, device, current, units=1):
    """S_id of a device in A^2/Hz, 4 k T n gamma gm."""
    ic = current / (units * device.specific_current)
    gm = current * g_of_ic(ic) / (device.n * thermal_voltage(p.celsius))
    kelvin = p.celsius + ZERO_CELSIUS
    return 4 * BOLTZMANN * kelvin * device.n * noise_gamma(ic) * gm


def noise_shares(p):
    """Output current noise of one 20 uA output in A/rtHz, by share: VP (core and OTA) and bank."""
    current = p.core_current
    ota_current = current / 10
    scale = current / core_current(p)
    kelvin = p.celsius + ZERO_CELSIUS

    def per_volt_offset():
        step = 1e-5
        return (core_current(p, offset=step) - core_current(p, offset=-step)) / (2 * step) * scale

    def per_ratio():
        step = 1e-5
        return (core_current(p, ratio=1 + step) - core_current(p, ratio=1 - step)) / (2 * step) * scale

    def gate_density(device, device_current, units=1):
        gm = gm_over_id(p, device, device_current, units) * device_current
        return thermal_current_density(p, device, device_current, units) / gm**2

    input_gm = gm_over_id(p, p.ota_input, ota_current, OTA_INPUT_FINGERS) * ota_current
    offset_density = (gate_density(p.unit, current, M1_UNITS) + gate_density(p.unit, current, M2_UNITS)
                      + 2 * gate_density(p.ota_input, ota_current, OTA_INPUT_FINGERS)
                      + 2 * thermal_current_density(p, p.ota_load, ota_current, OTA_LOAD_FINGERS) / input_gm**2)
    # MP1's noise moves I_A, so the ratio; MP2's moves I_B, the ratio the other way, and
    # is not copied itself, because the output follows VP and not MP2's drain
    mirror = thermal_current_density(p, p.pmos, current, MP_FINGERS)
    slope = per_ratio() / current
    vp = offset_density * per_volt_offset() ** 2 + mirror * (slope**2 + (slope + 1) ** 2)

    sink_gm = gm_over_id(p, p.sink, current, SINK_UNITS) * current
    filter_gain = 1 / (1 + (2 * np.pi * NOISE_HZ * FILTER_OHM * FILTER_F) ** 2)
    bank = (thermal_current_density(p, p.pmos, current, MP_FINGERS)
            + 2 * thermal_current_density(p, p.sink, current, SINK_UNITS)
            + 4 * BOLTZMANN * kelvin * FILTER_OHM * sink_gm**2 * filter_gain)
    return {"vp": float(np.sqrt(vp)), "bank": float(np.sqrt(bank)), "total": float(np.sqrt(vp + bank))}

