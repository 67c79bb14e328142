# ------------------------------------------------------------------------------
# mirrors.py    current-mirror relations on the device tables
# ------------------------------------------------------------------------------
# The current-mirror paper (Effect of MOSFET aspect ratio on current mirror
# using different current sources, section 2, equations 1 to 5) gives
# Iout/Iref = (W/L)2/(W/L)1 (1 + lambda VDS2)/(1 + lambda VDS1). Here lambda
# is the tables' own gds/ID at each device's bias, corner and temperature,
# and the exact form reads ID/W at both drain voltages.

import math
from dataclasses import dataclass

import numpy as np

from meerkat_bias.tables import TableError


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
# unit. The nMOS outputs and the tail copy are units of the input's size
# under cascodes on cg. The copy feeds the pMOS diode, a unit under a
# cascode with both gates on pg, and the tail is units of that diode's size.
# Voltages of pMOS devices are taken from vdd, so every solve below works on
# magnitudes from the device's own rail.

OUTPUTS = ("tail", "load_a", "load_b")
NMOS    = ("mi", "mci", "mt", "mct", "ma", "mca", "mb", "mcb", "mdn", "mdc")
PMOS    = ("mpd", "mpcd", "mpo", "mpco", "mdp", "mdpc")
GROUPS  = {"load_a": ("ma", "mca"), "load_b": ("mb", "mcb"), "copy": ("mt", "mct")}
RATIOS  = {"tail": ("mt", "mpo", "mpd"), "load_a": ("ma",), "load_b": ("mb",)}
NODE_TOL = 1e-9
COPY_PASSES = 4
STEP_V      = 0.01


@dataclass(frozen=True)
class InputBranch:
    vng: float
    vcg: float
    vni: float
    vin: float


@dataclass(frozen=True)
class Unit:
    device:  str
    w:       float
    l:       float
    fingers: int


def _root(function, low, high, what):
    from scipy.optimize import brentq

    if not low < high or function(low) * function(high) > 0:
        raise MirrorError(f"{what}: no solution between {low:g} and {high:g} V")
    return brentq(function, low, high, xtol=NODE_TOL)


class Bank:
    def __init__(self, table, sizing, kit):
        if sizing.get("block", {}).get("kit") != kit.name:
            raise MirrorError(f"bank sizing: [block] kit is not {kit.name}")
        self.table, self.sizing, self.kit = table, sizing, kit
        self.vdd = float(sizing["block"]["vdd"])
        self.iin = float(sizing["block"]["iin_ua"]) * 1e-6
        self.units = {name: self._unit(name) for name in NMOS + PMOS}
        resistor = sizing["resistor"]
        if resistor["model"] not in kit.drawn:
            raise MirrorError(f"[resistor]: {resistor['model']} is not a {kit.name} device")
        self.resistor = kit.drawn[resistor["model"]]

    def _unit(self, name):
        if name not in self.sizing.get("device", {}):
            raise MirrorError(f"bank sizing has no [device.{name}]")
        device = self.sizing["device"][name]
        if device["model"] not in self.kit.drawn:
            raise MirrorError(f"[device.{name}]: {device['model']} is not a {self.kit.name} device")
        w = float(device["w"])
        return Unit(self.kit.table_device(self.kit.drawn[device["model"]], w), w, float(device["l"]),
                    int(device["fingers"]))

    def _current(self, unit, corner, temp, vgs, vds, vsb=0.0):
        return unit.w * float(self.table.mos(unit.device, "id_w", corner, temp, unit.l, vgs, vds, vsb))

    def _gate(self, unit, corner, temp, current, vds):
        return float(self.table.vgs_for(unit.device, corner, temp, unit.l, current / unit.w, vds))

    def ideal(self, output):
        counts = [self.units[name].fingers for name in RATIOS[output]]
        ratio = counts[0] / self.units["mi"].fingers
        if output == "tail":
            ratio *= counts[1] / counts[2]
        return ratio * self.iin

    # stacks and outputs
    def _diode(self, lower, upper, corner, temp, current, lift, what):
        # lower unit under a cascode whose gate sits lift above the unit's gate
        # and whose drain is that gate; returns the gate and the node between
        per_unit = current / lower.fingers

        def balance(node):
            # a unit that cannot carry its current at this VDS, even at the
            # top of the table, asks for a larger VDS
            try:
                gate = self._gate(lower, corner, temp, per_unit, node)
            except TableError:
                return current
            # a cascode left without drain or gate voltage carries nothing
            if gate - node < self.table.vds[0] or gate + lift - node < self.table.vgs[0]:
                return -current
            return upper.fingers * self._current(upper, corner, temp, gate + lift - node, gate - node, node) - current

        node = _root(balance, 0.02, float(self.table.vsb[-1]) - 0.01, what)
        return self._gate(lower, corner, temp, per_unit, node), node

    def _cascoded(self, lower, upper, corner, temp, gate, cascode_gate, v_out, what):
        def balance(node):
            return (self._current(lower, corner, temp, gate, node) / upper.fingers * lower.fingers
                    - self._current(upper, corner, temp, cascode_gate - node, v_out - node, node))

        high = min(cascode_gate, v_out, float(self.table.vsb[-1])) - 0.01
        node = _root(balance, float(self.table.vds[0]), high, what)
        current = lower.fingers * self._current(lower, corner, temp, gate, node)
        return current, node

    def _cascode_rout(self, lower, upper, corner, temp, gate, cascode_gate, v_out, what):
        """Output current and the cascode's small-signal rout from the tables' own gds and gm."""
        current, node = self._cascoded(lower, upper, corner, temp, gate, cascode_gate, v_out, what)
        lower_bias = Bias(lower.device, corner, temp, lower.l, gate)
        upper_bias = Bias(upper.device, corner, temp, upper.l, cascode_gate - node, node)
        return current, cascode_resistance(self.table, lower_bias, node, upper_bias, v_out - node, current)

    def resistor_width(self):
        return float(self.sizing["resistor"].get("unit_w", self.kit.resistors[self.resistor].width))

    def resistance(self, corner, temp):
        return float(self.table.resistance(self.resistor, corner, temp, self.sizing["resistor"]["unit_l"],
                                           self.resistor_width()))

    def input_branch(self, corner, temp):
        resistor = self.sizing["resistor"]
        drop = self.iin * self.resistance(corner, temp)
        lower = drop * resistor["lower_units"]
        vng, vni = self._diode(self.units["mi"], self.units["mci"], corner, temp, self.iin, lower, "input branch")
        return InputBranch(vng, vng + lower, vni, vng + lower + drop * resistor["upper_units"])

    def nmos_output(self, corner, temp, branch, group, v_out):
        return self._group(corner, temp, branch, group, v_out)[0]

    def _group(self, corner, temp, branch, group, v_out):
        lower, upper = (self.units[name] for name in GROUPS[group])
        return self._cascode_rout(lower, upper, corner, temp, branch.vng, branch.vcg, v_out,
                                  f"{group} at {v_out:g} V")

    def tail_path(self, corner, temp, branch):
        """Copy current and the pMOS gate's VSG, solved together."""
        copy = self.ideal("load_a") * self.units["mt"].fingers / self.units["ma"].fingers
        for _ in range(COPY_PASSES):
            vsg, _ = self._diode(self.units["mpd"], self.units["mpcd"], corner, temp, copy, 0.0, "pMOS diode")
            copy = self.nmos_output(corner, temp, branch, "copy", self.vdd - vsg)
        return copy, vsg

    def output(self, corner, temp, branch, path, output, v_out):
        """Current of one output held at v_out, and its rout."""
        if output == "tail":
            vsg = path[1]
            return self._cascode_rout(self.units["mpo"], self.units["mpco"], corner, temp, vsg, vsg,
                                      self.vdd - v_out, f"tail at {v_out:g} V")
        return self._group(corner, temp, branch, output, v_out)

    # figures
    def figures(self, corner, temp, ranges, step=STEP_V):
        """Error at both ends and mid range, rout at both ends, for every output.

        rout is the lesser of the small-signal figure from the tables' gds and
        gm, which leaves out the cascode's body effect, and the difference
        quotient of the current over step volts, which the interpolation of
        ID between the tables' VDS points can push either way.
        """
        branch = self.input_branch(corner, temp)
        path = self.tail_path(corner, temp, branch)
        result = {"vin_v": branch.vin, "idd_bias_ua": path[0] * 1e6}
        for output in OUTPUTS:
            low, high = ranges[output]
            ideal = self.ideal(output)
            for end, v_out, inner in (("low", low, low + step), ("high", high, high - step)):
                current, rout = self.output(corner, temp, branch, path, output, v_out)
                other = self.output(corner, temp, branch, path, output, inner)[0]
                result[f"{output}_err_{end}_pct"] = (current / ideal - 1) * 100
                result[f"{output}_rout_{end}_mohm"] = min(rout, step / abs(other - current)) / 1e6
            mid = self.output(corner, temp, branch, path, output, (low + high) / 2)[0]
            result[f"{output}_err_mid_pct"] = (mid / ideal - 1) * 100
        return result

    def nodes(self, corner, temp):
        """Voltages of the input string's nodes and the mirror gates, as the netlist names them."""
        resistor = self.sizing["resistor"]
        branch = self.input_branch(corner, temp)
        _, vsg = self.tail_path(corner, temp, branch)
        result = {"iin": branch.vin, "cg": branch.vcg, "ng": branch.vng, "pg": self.vdd - vsg}
        for prefix, top, bottom, count in (("ru", branch.vin, branch.vcg, resistor["upper_units"]),
                                           ("rl", branch.vcg, branch.vng, resistor["lower_units"])):
            for index in range(1, count):
                result[f"{prefix}{index}"] = top - (top - bottom) * index / count
        return result

    def gm_id(self, corner, temp):
        """gm/ID of the nMOS and pMOS units at the bias of the input and the diode."""
        branch = self.input_branch(corner, temp)
        copy, vsg = self.tail_path(corner, temp, branch)
        _, node = self._diode(self.units["mpd"], self.units["mpcd"], corner, temp, copy, 0.0, "pMOS diode")
        unit_n, unit_p = self.units["mi"], self.units["mpd"]
        return {"n": float(self.table.mos(unit_n.device, "gm_id", corner, temp, unit_n.l, branch.vng, branch.vni)),
                "p": float(self.table.mos(unit_p.device, "gm_id", corner, temp, unit_p.l, vsg, node))}

    def area(self):
        """Gate area of every MOS finger and body area of every resistor unit, um2."""
        gates = sum(unit.w * unit.l * unit.fingers for unit in self.units.values())
        resistor = self.sizing["resistor"]
        units = resistor["upper_units"] + resistor["lower_units"] + resistor["dummies"]
        return gates + units * resistor["unit_l"] * self.resistor_width()

    def sigmas(self, fit, corner, temp):
        """One-sigma error of each output from unit mismatch, %, at the units' own gm/ID."""
        ratio = self.gm_id(corner, temp)

        def single(name, polarity):
            unit = self.units[name]
            model = self.sizing["device"][name]["model"]
            return fit.sigma_pair(model, unit.w, unit.l, ratio[polarity], extend=True) / math.sqrt(2)

        fingers = {name: unit.fingers for name, unit in self.units.items()}
        n_unit, p_unit = single("mi", "n"), single("mpd", "p")
        result = {output: n_unit * math.sqrt(1 / fingers["mi"] + 1 / fingers[RATIOS[output][0]])
                  for output in ("load_a", "load_b")}
        result["tail"] = math.sqrt(n_unit ** 2 * (1 / fingers["mi"] + 1 / fingers["mt"])
                                   + p_unit ** 2 * (1 / fingers["mpd"] + 1 / fingers["mpo"]))
        return {output: 100 * value for output, value in result.items()}


# ------------------------------------------------------------------------------
# Typed netlist
# ------------------------------------------------------------------------------
# Drain, gate, source and body of every unit group as the bank is drawn. The
# typed netlist lets the tool simulate a sizing that has no schematic yet.

TOPOLOGY = {
    "mi":   ("ni", "ng", "vss", "vss"),
    "mci":  ("ng", "cg", "ni", "vss"),
    "mt":   ("nt", "ng", "vss", "vss"),
    "mct":  ("pg", "cg", "nt", "vss"),
    "ma":   ("na", "ng", "vss", "vss"),
    "mca":  ("load_a", "cg", "na", "vss"),
    "mb":   ("nb", "ng", "vss", "vss"),
    "mcb":  ("load_b", "cg", "nb", "vss"),
    "mpd":  ("pd", "pg", "vdd", "vdd"),
    "mpcd": ("pg", "pg", "pd", "vdd"),
    "mpo":  ("po", "pg", "vdd", "vdd"),
    "mpco": ("tail", "pg", "po", "vdd"),
    "mdn":  ("vss", "ng", "vss", "vss"),
    "mdc":  ("vss", "vss", "vss", "vss"),
    "mdp":  ("vdd", "pg", "vdd", "vdd"),
    "mdpc": ("vdd", "vdd", "vdd", "vdd"),
}
# Regulated loads: each load cascode's gate is driven by a five-transistor
# amplifier of its own, whose pMOS pair compares the load unit's drain with the
# input unit's drain ni, so that every nMOS unit works at ni's VDS. A pMOS gate
# capacitor on the amplifier's output sets the loop's dominant pole.
def _regulator(side, unit_drain, gate):
    internal, tail = f"x{side}", f"s{side}"
    return {
        f"mi{side}": (internal, "ni", tail, "vdd"),
        f"mf{side}": (gate, unit_drain, tail, "vdd"),
        f"ml{side}": (internal, internal, "vss", "vss"),
        f"mo{side}": (gate, internal, "vss", "vss"),
        f"ms{side}": (tail, "pg", "vdd", "vdd"),
        f"mq{side}": ("vdd", gate, "vdd", "vdd"),
    }


REGULATED = {
    "mct": ("pg", "gc", "nt", "vss"),
    "mca": ("load_a", "ga", "na", "vss"),
    "mcb": ("load_b", "gb", "nb", "vss"),
    **_regulator("c", "nt", "gc"),
    **_regulator("a", "na", "ga"),
    **_regulator("b", "nb", "gb"),
    # the pMOS cascodes' gates come from one-transistor amplifiers on their sources
    "mpcd": ("pg", "gd", "pd", "vdd"),
    "mpco": ("tail", "gt", "po", "vdd"),
    "mxd":  ("gd", "pd", "vdd", "vdd"),
    "mxt":  ("gt", "po", "vdd", "vdd"),
    "mkd":  ("gd", "ng", "vss", "vss"),
    "mkt":  ("gt", "ng", "vss", "vss"),
}


def topology(sizing):
    """Nets of every device group; a sizing with the regulators' devices has regulated loads."""
    if all(name in sizing["device"] for name in REGULATED if name not in TOPOLOGY):
        return {**TOPOLOGY, **REGULATED}
    return TOPOLOGY


PORTS = ("vdd", "vss", "iin", "tail", "load_a", "load_b")
CELL  = "meerkat_mirrors"


def _chain(name, start, end, count, prefix):
    nets = [start, *(f"{prefix}{index}" for index in range(1, count)), end]
    return [(_name(name, index, count), nets[index], nets[index + 1]) for index in range(count)]


def _name(name, index, count):
    return f"X{name}[{index}]" if count > 1 else f"X{name}"


def netlist(sizing, kit):
    from meerkat_bias.schematic import SYNTAX

    syntax = SYNTAX[kit.name]
    resistor = sizing["resistor"]
    number = "{:.12g}".format
    lines = [f"* {CELL}    typed netlist of a bank sizing, {kit.name}", f".subckt {CELL} {' '.join(PORTS)}"]

    rows = (_chain("RU", "iin", "cg", resistor["upper_units"], "ru")
            + _chain("RL", "cg", "ng", resistor["lower_units"], "rl")
            + [(_name("RD", index, resistor["dummies"]), "vss", "vss") for index in range(resistor["dummies"])])
    width = resistor.get("unit_w", kit.resistors[kit.drawn[resistor["model"]]].width)
    for name, top, bottom in rows:
        nodes = [top, bottom, "vss"]
        lines.append(syntax.resistor.format(name=name, nodes=" ".join(nodes[pin] for pin in syntax.pins),
                                            model=resistor["model"], w=number(width), l=number(resistor["unit_l"])))

    for group, nets in topology(sizing).items():
        device = sizing["device"][group]
        for index in range(device["fingers"]):
            lines.append(syntax.mos.format(name=_name(group.upper(), index, device["fingers"]), nodes=" ".join(nets),
                                           model=device["model"], w=number(device["w"]), l=number(device["l"]), m=1))
    return "\n".join(lines + [".ends", ""])
