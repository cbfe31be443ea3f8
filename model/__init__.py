"""Python model of celgm: EKV equations of the core, the client's gm*R, mismatch and noise."""

from .celgm import (Device, Parameters, Pelgrom, branch_current, client_gm, client_source_voltage,
                    core_current, current_gain, gmr, gmr_mismatch_shares, gmr_samples, interpolate,
                    m1_inversion, mismatch_terms, noise_shares, output_mismatch, tail_current)
from .ekv import g_of_ic, ic_of_g, ic_of_pinch_off, noise_gamma, pinch_off, thermal_voltage
from .fit import FitError, at_source, large_signal_device, weak_inversion_device
