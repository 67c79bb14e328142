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

from meerkat_bias import kits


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


# ------------------------------------------------------------------------------
# Bank on the tables
# ------------------------------------------------------------------------------
# The input current runs down the resistor string from iin through the
# cascode tap cg to the mirror gate ng, then through the input cascode and
# unit. Each nMOS output is units of the input's size under cascodes whose
# gates share cg, so its source node settles where both carry one current.

@dataclass(frozen=True)
class InputBranch:
    vng: float
    vcg: float
    vni: float
    vin: float


def _kit(sizing):
    try:
        return kits.get(sizing["block"]["kit"])
    except (KeyError, kits.KitError) as error:
        raise MirrorError(f"bank sizing: no known [block] kit ({error})") from None


def _unit(sizing, name):
    if name not in sizing.get("device", {}):
        raise MirrorError(f"bank sizing has no [device.{name}]")
    device = sizing["device"][name]
    kit, w = _kit(sizing), float(device["w"])
    if device["model"] not in kit.drawn:
        raise MirrorError(f"[device.{name}]: {device['model']} is not a {kit.name} device")
    return kit.table_device(kit.drawn[device["model"]], w), w, float(device["l"]), int(device["fingers"])


def _current(table, model, corner, temp, w, l, vgs, vds, vsb=0.0):
    return w * table.mos(model, "id_w", corner, temp, l, vgs, vds, vsb)


def _root(function, low, high, what):
    from scipy.optimize import brentq

    if function(low) * function(high) > 0:
        raise MirrorError(f"{what}: no solution between {low:g} and {high:g} V")
    return brentq(function, low, high, xtol=1e-7)


def unit_resistance(table, sizing, corner, temp):
    resistor, kit = sizing["resistor"], _kit(sizing)
    if resistor["model"] not in kit.drawn:
        raise MirrorError(f"[resistor]: {resistor['model']} is not a {kit.name} device")
    return float(table.resistance(kit.drawn[resistor["model"]], corner, temp, resistor["unit_l"]))


def input_branch(table, sizing, corner, temp):
    current = sizing["block"]["iin_ua"] * 1e-6
    model, w, l, _ = _unit(sizing, "mi")
    cascode, cw, cl, _ = _unit(sizing, "mci")
    drop = current * unit_resistance(table, sizing, corner, temp)
    lower = drop * sizing["resistor"]["lower_units"]

    def gate(vni):
        return float(table.vgs_for(model, corner, temp, l, current / w, vni))

    def balance(vni):
        vng = gate(vni)
        return _current(table, cascode, corner, temp, cw, cl, vng + lower - vni, vng - vni, vni) - current

    vni = _root(balance, 0.02, float(table.vsb[-1]) - 0.01, "input branch")
    vng = gate(vni)
    return InputBranch(vng, vng + lower, vni, vng + drop * (lower / drop + sizing["resistor"]["upper_units"]))


def output_current(table, sizing, corner, temp, branch, unit, cascode, v_out):
    model, w, l, units = _unit(sizing, unit)
    cmodel, cw, cl, _ = _unit(sizing, cascode)

    def balance(node):
        return (_current(table, model, corner, temp, w, l, branch.vng, node)
                - _current(table, cmodel, corner, temp, cw, cl, branch.vcg - node, v_out - node, node))

    # the cascode's source stays within the tables' body-bias axis
    high = min(branch.vcg, v_out, float(table.vsb[-1])) - 0.01
    node = _root(balance, 0.01, high, f"output {unit} at {v_out:g} V")
    return units * _current(table, model, corner, temp, w, l, branch.vng, node)


def load_figures(table, sizing, corner, temp, unit, cascode, v_low, v_high, step=0.01):
    """Error against units times iin at both ends of the range, and the least rout between them."""
    branch = input_branch(table, sizing, corner, temp)
    ideal = _unit(sizing, unit)[3] * sizing["block"]["iin_ua"] * 1e-6
    figures = {"vin_v": branch.vin}
    for end, v_out in (("low", v_low), ("high", v_high)):
        current = output_current(table, sizing, corner, temp, branch, unit, cascode, v_out)
        inner = v_out + step if end == "low" else v_out - step
        other = output_current(table, sizing, corner, temp, branch, unit, cascode, inner)
        figures[f"err_{end}_pct"] = (current / ideal - 1) * 100
        figures[f"rout_{end}_mohm"] = abs(inner - v_out) / abs(other - current) / 1e6
    return figures
