# ------------------------------------------------------------------------------
# mirrors.py    current-mirror relations on the device tables
# ------------------------------------------------------------------------------
# The current-mirror paper (Effect of MOSFET aspect ratio on current mirror
# using different current sources, section 2, equations 1 to 5) gives
# Iout/Iref = (W/L)2/(W/L)1 (1 + lambda VDS2)/(1 + lambda VDS1). Here lambda
# is the tables' own gds/ID at each device's bias, corner and temperature,
# and the exact form reads ID/W at both drain voltages.

from dataclasses import dataclass

import numpy as np


class MirrorError(Exception):
    pass


@dataclass(frozen=True)
class Bias:
    device: str
    corner: str
    temp:   float
    length: float
    vgs:    float
    vsb:    float = 0.0


def _check(bias, *voltages):
    if bias.length <= 0:
        raise MirrorError(f"{bias.device}: length {bias.length!r} um is not above zero")
    for value in voltages:
        if not np.all(np.isfinite(value)):
            raise MirrorError(f"{bias.device}: drain voltage {value!r} is not a number")


# ------------------------------------------------------------------------------
# Simple mirror
# ------------------------------------------------------------------------------

def ideal_ratio(w_out, l_out, w_in, l_in):
    """(W/L)2 / (W/L)1, the paper's equation 1."""
    if min(w_out, l_out, w_in, l_in) <= 0:
        raise MirrorError("widths and lengths must be above zero")
    return (w_out / l_out) / (w_in / l_in)


def ratio_error(table, bias, vds_in, vds_out):
    """Output against input of equal units at one VGS, less 1, from ID/W at both drain voltages."""
    _check(bias, vds_in, vds_out)
    inside = table.mos(bias.device, "id_w", bias.corner, bias.temp, bias.length, bias.vgs, vds_in, bias.vsb)
    outside = table.mos(bias.device, "id_w", bias.corner, bias.temp, bias.length, bias.vgs, vds_out, bias.vsb)
    return outside / inside - 1


def lambda_error(table, bias, vds_in, vds_out):
    """The paper's first-order form, lambda taken as gds/ID at the input's own bias."""
    _check(bias, vds_in, vds_out)
    slope = table.mos(bias.device, "gds_id", bias.corner, bias.temp, bias.length, bias.vgs, vds_in, bias.vsb)
    return (1 + slope * vds_out) / (1 + slope * vds_in) - 1


# ------------------------------------------------------------------------------
# Output resistance
# ------------------------------------------------------------------------------

def output_resistance(table, bias, vds, current):
    """1 / gds of one device carrying current at its drain voltage."""
    _check(bias, vds)
    if current <= 0:
        raise MirrorError(f"{bias.device}: current {current!r} A is not above zero")
    return 1.0 / (table.mos(bias.device, "gds_id", bias.corner, bias.temp, bias.length, bias.vgs, vds,
                            bias.vsb) * current)


def cascode_resistance(table, lower, lower_vds, upper, upper_vds, current):
    """ro of the mirror device times the cascode's own gain, gm ro + 1, plus the cascode's ro."""
    ro_lower = output_resistance(table, lower, lower_vds, current)
    ro_upper = output_resistance(table, upper, upper_vds, current)
    gm_upper = table.mos(upper.device, "gm_id", upper.corner, upper.temp, upper.length, upper.vgs, upper_vds,
                         upper.vsb) * current
    return ro_upper + ro_lower * (1 + gm_upper * ro_upper)
