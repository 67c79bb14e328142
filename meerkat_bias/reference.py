# ------------------------------------------------------------------------------
# reference.py    the translinear reference solved on device tables
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from meerkat_bias import kits

CODES             = 32
BITS              = 5
TRIM_TEMP         = 27.0
SWITCH_VDS        = 0.05
BISECTIONS        = 26
NEWTON_STEPS      = 8
SETTLE_STEPS      = 3
CURRENT_LOW       = 1e-10
CURRENT_HIGH      = 1e-4
SURFACE_POTENTIAL = 0.8
WALK_DEPTH        = 20

VOUT = {"sky130": 0.7, "sg13g2": 0.4}

LOOP = ("m6", "m17", "m10", "m18")


class ReferenceError(Exception):
    pass


@dataclass
class Solution:
    corner:  str
    temps:   np.ndarray
    codes:   np.ndarray
    figures: dict


# ------------------------------------------------------------------------------
# One device on one corner's table
# ------------------------------------------------------------------------------
# The table slice is interpolated once at the device length, leaving a grid of
# temperature, VDS, VSB and VGS. Points carry their temperature as a row index
# of that grid, so every lookup is a trilinear gather. Strings of two and four
# fingers are solved pairwise, a pair of pairs for four, so the upper fingers'
# body effect is kept; any other series stack is taken as one device of the
# finger length and 1/series of the width, which holds for long channels.

GRIDS   = {}
STACKED = (2, 4)


def device(tables, corner, model, size):
    key = (id(tables), corner, model, float(size["l"]))
    if key not in GRIDS:
        GRIDS[key] = Device(tables, corner, model, size["l"])
    series = size.get("series", 1)
    width = size["w"] * size["fingers"] * size.get("stacks", 1)
    if series in STACKED:
        grid = GRIDS[key]
        for count in STACKED[:STACKED.index(series) + 1]:
            if key + (count,) not in GRIDS:
                GRIDS[key + (count,)] = grid.stacked()
            grid = GRIDS[key + (count,)]
        return grid.sized(width)
    return GRIDS[key].sized(width / series)


class Device:
    def __init__(self, tables, corner, model, length):
        self.model = model
        self.width = 1.0
        self.length = length

        log_length = np.log(tables.lengths)
        where = np.log(self.length)
        if not log_length[0] - 1e-9 <= where <= log_length[-1] + 1e-9:
            raise ReferenceError(f"{model} length {self.length} um is outside the table's "
                                 f"{tables.lengths[0]:g} to {tables.lengths[-1]:g} um")
        index = int(np.clip(np.searchsorted(log_length, where, side="right") - 1, 0, log_length.size - 2))
        fraction = float(np.clip((where - log_length[index]) / (log_length[index + 1] - log_length[index]), 0, 1))

        log_current = tables._slice(model, "id_w", corner)
        gm_id = tables._slice(model, "gm_id", corner)
        log_id = (1 - fraction) * log_current[:, index] + fraction * log_current[:, index + 1]
        gm_id = (1 - fraction) * gm_id[:, index] + fraction * gm_id[:, index + 1]
        self.vds_axis = tables.vds
        self.vsb_axis = tables.vsb
        self.body_axis = body(tables.vsb)
        self.vgs_axis = tables.vgs
        self.vgs_step = tables.vgs[1] - tables.vgs[0]
        self.temps = tables.temps
        self.peak = gm_id.max(axis=(1, 2, 3))

        # flat grid of (log ID/W, gm/ID) pairs and the strides of its axes
        self.shape = log_id.shape
        self.grid = np.stack([log_id, gm_id], axis=-1).reshape(-1, 2)
        _, vds_count, vsb_count, vgs_count = self.shape
        self.strides = (vds_count * vsb_count * vgs_count, vsb_count * vgs_count, vgs_count, 1)

        # diode curves, VDS equal to VGS, at VSB 0
        rows = np.arange(self.temps.size)[:, None]
        vgs = np.broadcast_to(self.vgs_axis, (self.temps.size, self.vgs_axis.size))
        self.diode_log_id = np.maximum.accumulate(self.lookup(rows, vgs, vgs, 0.0)[0], axis=1)

    def stacked(self):
        # two fingers in series under one gate, with the middle node solved at
        # every grid point, so the upper finger's body effect is kept
        rows = np.arange(self.temps.size)[:, None, None, None]
        drain = self.vds_axis[None, :, None, None]
        bulk = self.vsb_axis[None, None, :, None]
        gate = self.vgs_axis[None, None, None, :]
        shape = np.broadcast(rows, drain, bulk, gate).shape
        low = np.zeros(shape)
        high = np.broadcast_to(drain, shape).copy()
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            bottom = self.lookup(rows, gate, middle, bulk)[0]
            top = self.lookup(rows, gate - middle, drain - middle, bulk + middle)[0]
            low = np.where(bottom < top, middle, low)
            high = np.where(bottom < top, high, middle)
        log_id = self.lookup(rows, gate, 0.5 * (low + high), bulk)[0]
        log_id = np.maximum.accumulate(log_id, axis=3)
        gm_id = np.gradient(log_id, self.vgs_axis, axis=3)

        pair = self.sized(1.0)
        pair.length = 2 * self.length
        pair.grid = np.stack([log_id, gm_id], axis=-1).reshape(-1, 2)
        vgs = np.broadcast_to(self.vgs_axis, (self.temps.size, self.vgs_axis.size))
        pair.peak = gm_id.max(axis=(1, 2, 3))
        pair.diode_log_id = np.maximum.accumulate(pair.lookup(np.arange(self.temps.size)[:, None], vgs, vgs, 0.0)[0], axis=1)
        return pair

    def sized(self, width):
        copy = object.__new__(Device)
        copy.__dict__.update(self.__dict__)
        copy.width = width
        return copy

    def _weights(self, axis, value, beyond=False):
        value = np.maximum(value, axis[0]) if beyond else np.clip(value, axis[0], axis[-1])
        index = np.minimum(np.searchsorted(axis, value, side="right") - 1, axis.size - 2)
        fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
        return index, fraction

    def _body_weights(self, vsb):
        # Quadratic through the three VSB points on the body axis, which reads
        # a loop finger at VSB = 0.12 V within 0.2% where a straight line was
        # 1.4% low; straight past the last point, for the upper fingers of a
        # long stack.
        axis = self.body_axis
        if np.ndim(vsb) == 0 and vsb == 0.0:
            return [(0, 1.0)]
        x = body(vsb)
        if axis.size != 3:
            index, fraction = self._weights(axis, x, beyond=True)
            return [(index, 1 - fraction), (index + 1, fraction)]
        inside = x <= axis[-1]
        weights = []
        for i in range(3):
            others = [j for j in range(3) if j != i]
            quadratic = np.prod([(x - axis[j]) / (axis[i] - axis[j]) for j in others], axis=0)
            straight = {0: 0.0, 1: (axis[2] - x) / (axis[2] - axis[1]), 2: (x - axis[1]) / (axis[2] - axis[1])}[i]
            weights.append((np.full(np.shape(x), i), np.where(inside, quadratic, straight)))
        return weights

    def lookup(self, rows, vgs, vds, vsb):
        # Log current is interpolated in VGS and VSB, and the current itself
        # is linear in VDS, since log current bends over in the linear region
        # and read 2.5% low there between VDS points 0.3 V apart.
        bodies = self._body_weights(vsb)
        vgs, vds, rows = np.broadcast_arrays(vgs, vds, rows)
        position = (np.clip(vgs, self.vgs_axis[0], self.vgs_axis[-1]) - self.vgs_axis[0]) / self.vgs_step
        g = np.minimum(position.astype(int), self.vgs_axis.size - 2)
        gf = (position - g)[..., None]
        d, df = self._weights(self.vds_axis, vds)
        base = rows * self.strides[0] + d * self.strides[1] + g
        sides = []
        for drain in (0, self.strides[1]):
            total = 0.0
            for index, weight in bodies:
                at = base + drain + index * self.strides[2]
                low = self.grid[at]
                high = self.grid[at + 1]
                total = total + np.asarray(weight)[..., None] * (low + gf * (high - low))
            sides.append(total)
        near, far = np.exp(sides[0][..., 0]), np.exp(sides[1][..., 0])
        current = (1 - df) * near + df * far
        gm_id = ((1 - df) * near * sides[0][..., 1] + df * far * sides[1][..., 1]) / current
        return np.log(current), gm_id

    def current(self, rows, vgs, vds, vsb=0.0):
        return self.width * np.exp(self.lookup(rows, vgs, vds, vsb)[0])

    def transconductance_ratio(self, rows, vgs, vds, vsb=0.0):
        return self.lookup(rows, vgs, vds, vsb)[1]

    def vgs(self, rows, current, vds, vsb=0.0, diode=False, start=None, steps=NEWTON_STEPS):
        # Newton on log current, slope gm/ID
        vgs = self.vgs_diode(rows, current) if start is None else start
        target = np.log(current / self.width)
        for _ in range(steps):
            log_id, gm_id = self.lookup(rows, vgs, vgs if diode else vds, vsb)
            vgs = np.clip(vgs + (target - log_id) / np.maximum(gm_id, 0.5),
                          self.vgs_axis[0], self.vgs_axis[-1])
        return vgs

    def vgs_diode(self, rows, current):
        rows = np.broadcast_to(rows, np.shape(current))
        target = np.log(current / self.width)
        result = np.empty(np.shape(current))
        for row in range(self.temps.size):
            mask = rows == row
            if mask.any():
                result[mask] = np.interp(target[mask], self.diode_log_id[row], self.vgs_axis)
        return result

    def saturation_margin(self, rows, vgs, vds, vsb=0.0):
        # VDSsat taken as 2 / (gm/ID), which tends to 2 n UT in weak inversion
        ratio = np.maximum(self.transconductance_ratio(rows, vgs, vds, vsb), 1e-3)
        return vds - 2.0 / ratio

    def inversion(self, rows, vgs, vds, vsb=0.0):
        # IC from gm/ID against the weak-inversion peak 1 / (n UT)
        peak = self.peak[np.asarray(rows)]
        ratio = np.minimum(self.transconductance_ratio(rows, vgs, vds, vsb), peak)
        return ((2.0 * peak / ratio - 1.0) ** 2 - 1.0) / 4.0


# ------------------------------------------------------------------------------
# Long stacks under one gate
# ------------------------------------------------------------------------------
# The drain voltage of a stack of fingers is found by walking up from its
# source, one finger at a time, for a grid of currents and source voltages,
# and kept as current against drain voltage.
# Every finger gets its own VSB, which a single long device would miss
# (1.8% at 0 C and 1.0% at 100 C for eight 0.5 um by 15.6 um fingers).

WALK_CURRENTS = np.geomspace(1e-9, 1e-5, 241)
WALK_SOURCES  = np.linspace(0.0, 0.4, 5)
WALK_STEP     = 0.005
WALKS = {}


class StackWalk:
    def __init__(self, finger, gate, count):
        self.count = count
        rows = np.arange(finger.temps.size)[:, None, None]
        current = WALK_CURRENTS[None, None, :]
        source = np.broadcast_to(WALK_SOURCES[None, :, None],
                                 (finger.temps.size, WALK_SOURCES.size, WALK_CURRENTS.size)).copy()
        self.drain_axis = np.arange(0.0, gate + WALK_STEP / 2, WALK_STEP)

        # log current against drain voltage, for every count of fingers; a
        # finger that cannot carry the current takes the whole gate voltage
        self.log_currents = np.empty((count + 1, finger.temps.size, WALK_SOURCES.size, self.drain_axis.size))
        log_currents = np.log(WALK_CURRENTS)
        ramp = np.arange(WALK_CURRENTS.size) * 1e-12
        for index in range(1, count + 1):
            low = np.zeros(source.shape)
            high = np.full(source.shape, gate)
            for _ in range(BISECTIONS):
                middle = 0.5 * (low + high)
                short = finger.current(rows, gate - source, middle, source) < current
                low = np.where(short, middle, low)
                high = np.where(short, high, middle)
            source = source + 0.5 * (low + high)
            drop = np.maximum.accumulate(source - WALK_SOURCES[None, :, None], axis=2) + ramp
            for row in range(finger.temps.size):
                for start in range(WALK_SOURCES.size):
                    self.log_currents[index, row, start] = np.interp(
                        self.drain_axis, drop[row, start], log_currents)

    def current(self, count, rows, source, drain):
        # bilinear in source voltage and drain-source voltage of the stack
        table = self.log_currents[count]
        where = np.clip((source - WALK_SOURCES[0]) / (WALK_SOURCES[1] - WALK_SOURCES[0]), 0, WALK_SOURCES.size - 1.000001)
        s = where.astype(int)
        sf = where - s
        where = np.clip((drain - source) / WALK_STEP, 0, self.drain_axis.size - 1.000001)
        d = where.astype(int)
        df = where - d
        return np.exp((1 - sf) * ((1 - df) * table[rows, s, d] + df * table[rows, s, d + 1])
                      + sf * ((1 - df) * table[rows, s + 1, d] + df * table[rows, s + 1, d + 1]))


def walk_key(tables, corner, model, size, gate):
    return (str(tables.path), corner, model, float(size["l"]), float(size["w"] * size["fingers"]), float(gate))


def stack_walk(tables, corner, model, size, gate):
    key = walk_key(tables, corner, model, size, gate)
    count = size.get("series", 1)
    if key not in WALKS or WALKS[key].count < count:
        finger = device(tables, corner, model, {"w": size["w"], "l": size["l"], "fingers": size["fingers"]})
        WALKS[key] = StackWalk(finger, gate, max(count, WALK_DEPTH))
    return WALKS[key]


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def body(vsb):
    # VSB is interpolated on the square root of the surface potential plus VSB,
    # which makes the body effect on the threshold close to linear
    return np.sqrt(SURFACE_POTENTIAL + np.maximum(vsb, 0.0))


def bisect_log(residual, shape, low=CURRENT_LOW, high=CURRENT_HIGH):
    # residual falls with the current; a fixed count of halvings of log current
    low = np.broadcast_to(np.log(low), shape).copy()
    high = np.broadcast_to(np.log(high), shape).copy()
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        positive = residual(np.exp(middle)) > 0
        low = np.where(positive, middle, low)
        high = np.where(positive, high, middle)
    return np.exp(0.5 * (low + high))


def bisect(residual, shape, low, high):
    low = np.broadcast_to(np.asarray(low, dtype=float), shape).copy()
    high = np.broadcast_to(np.asarray(high, dtype=float), shape).copy()
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        positive = residual(middle) > 0
        low = np.where(positive, middle, low)
        high = np.where(positive, high, middle)
    return 0.5 * (low + high)


def code_bits(codes):
    return [(np.asarray(codes) >> bit) & 1 for bit in range(BITS)]


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

class Reference:
    def __init__(self, tables, sizing, vdd=None, vout=None):
        self.tables = tables
        self.sizing = sizing
        self.kit = tables.kit
        if sizing["block"]["kit"] != self.kit.name:
            raise ReferenceError(f"tables are for {self.kit.name}, the sizing for {sizing['block']['kit']}")
        self.models = self.kit.drawn
        self.vdd = float(vdd if vdd is not None else sizing["block"]["vdd"])
        self.vout = float(vout if vout is not None else sizing["block"].get("vout", VOUT[self.kit.name]))
        self.temps = tables.temps

    def table_device(self, model, width):
        name = self.kit.table_device(self.models[model], width)
        if name not in self.tables.meta["mos"]:
            raise ReferenceError(f"{self.tables.path}: no table of {name}, rebuild the tables")
        return name

    def _devices(self, corner):
        devices = {}
        for name, size in self.sizing["device"].items():
            model = size["model"]
            if model not in self.models:
                raise ReferenceError(f"device {name}: {model} is not a {self.kit.name} device")
            devices[name] = device(self.tables, corner, self.table_device(model, size["w"]), size)
        return devices

    def resistance(self, corner, rows, codes):
        resistor = self.sizing["resistor"]
        name = self.models[resistor["model"]]
        unit = self.tables.resistance(name, corner, self.temps, resistor["unit_l"], resistor.get("unit_w"))[rows]
        total = unit * resistor["r0_units"]
        switches = self._switch_resistance(corner, rows)
        segments = self.sizing.get("trim", {}).get("segments") or [2 ** bit for bit in range(BITS)]
        for bit, on in enumerate(code_bits(codes)):
            segment = unit * segments[bit]
            shorted = segment * switches[bit] / (segment + switches[bit])
            total = total + np.where(on == 1, segment, shorted)
        degeneration = unit * resistor.get("degeneration_units", 0)
        return total, degeneration

    def _switch_resistance(self, corner, rows):
        values = []
        for bit in range(BITS):
            size = self.sizing["device"][f"msw{bit}"]
            switch = device(self.tables, corner, self.table_device(size["model"], size["w"]), size)
            values.append(SWITCH_VDS / switch.current(rows, self.vdd, SWITCH_VDS))
        return values

    def rows(self, temps):
        rows = []
        for temp in np.atleast_1d(temps):
            match = np.flatnonzero(np.abs(self.temps - temp) < 1e-6)
            if match.size != 1:
                raise ReferenceError(f"{temp:g} C is not a table temperature")
            rows.append(int(match[0]))
        return np.array(rows)

    def grid(self, corner, codes=None):
        # every table temperature against every code
        codes = np.arange(CODES) if codes is None else np.asarray(codes)
        rows, codes = np.meshgrid(np.arange(self.temps.size), codes, indexing="ij")
        points = self.solve(corner, rows.ravel(), codes.ravel())
        return Solution(corner, self.temps.copy(), codes[0],
                        {name: value.reshape(rows.shape) for name, value in points.items()})

    def solve(self, corner, rows, codes):
        rows = np.asarray(rows, dtype=int)
        codes = np.asarray(codes, dtype=int)
        dev = self._devices(corner)
        shape = rows.shape
        vdd = self.vdd
        resistance, degeneration = self.resistance(corner, rows, codes)

        # I1 generator
        size = self.sizing["device"]["mi1"]
        walk = stack_walk(self.tables, corner, self.table_device(size["model"], size["w"]), size, vdd)
        series = size.get("series", 1)

        def stack_error(current):
            drain = vdd - dev["mp1"].vgs_diode(rows, current)
            return np.log(walk.current(series, rows, current * degeneration, drain)) - np.log(current)

        i1 = bisect_log(stack_error, shape)
        vsg1 = dev["mp1"].vgs_diode(rows, i1)
        i1_drain = vdd - vsg1

        la = dev["m6"].vgs_diode(rows, 2 * i1)
        for _ in range(SETTLE_STEPS):
            i6 = dev["mp6"].current(rows, vsg1, vdd - la)
            la = dev["m6"].vgs_diode(rows, i6)
        i_start = dev["msp"].current(rows, vsg1, vdd - 0.1)

        # I2 generator, the mirror's VDS error and M13's VGS carried between halvings
        state = {}

        def beta_error(current, warm=False):
            vsgb = dev["mpb1"].vgs_diode(rows, current)
            bma = vdd - vsgb
            bmb = state["bmb"] if warm else dev["m15"].vgs_diode(rows, current)
            i15 = dev["mpb2"].current(rows, vsgb, vdd - bmb)
            bmb = dev["m15"].vgs_diode(rows, i15)
            source = current * resistance
            if warm:
                vgs13 = dev["m13"].vgs(rows, current, bma - source, source, start=state["vgs13"], steps=3)
            else:
                vgs13 = dev["m13"].vgs(rows, current, bma - source, source)
            state.update(vsgb=vsgb, bma=bma, bmb=bmb, i15=i15, source=source, vgs13=vgs13)
            return bmb - vgs13 - source

        i2 = bisect_log(beta_error, shape)
        for _ in range(SETTLE_STEPS):
            beta_error(i2, warm=True)
        i2 = bisect_log(lambda current: beta_error(current, warm=True), shape, i2 / 1.02, i2 * 1.02)
        beta_error(i2, warm=True)
        vsgb, bma, bmb, i15 = state["vsgb"], state["bma"], state["bmb"], state["i15"]

        d2 = dev["mn2d"].vgs_diode(rows, dev["mp2d"].current(rows, vsgb, vdd - 0.5))
        for _ in range(SETTLE_STEPS):
            i2d = dev["mp2d"].current(rows, vsgb, vdd - d2)
            d2 = dev["mn2d"].vgs_diode(rows, i2d)

        # translinear loop; M10's VGS is solved at the table's VSB values and
        # interpolated, and ld is carried from the previous pass
        ld = np.full(shape, vdd - 0.6)
        lc = np.full(shape, 0.5)
        vsb_axis = dev["m10"].vsb_axis
        for _ in range(SETTLE_STEPS):
            i10 = dev["mp10"].current(rows, vsgb, vdd - lc)
            vgs10 = [dev["m10"].vgs(rows, i10, None, volts, diode=True) for volts in vsb_axis]

            def m10_gate(lb):
                index = np.clip(np.searchsorted(vsb_axis, lb, side="right") - 1, 0, vsb_axis.size - 2)
                axis = body(vsb_axis)
                fraction = (body(lb) - axis[index]) / (axis[index + 1] - axis[index])
                low = np.choose(index, vgs10)
                high = np.choose(index + 1, vgs10)
                return lb + low + fraction * (high - low)

            def node_error(lb):
                lc = m10_gate(lb)
                i18 = dev["m18"].current(rows, lc, lb)
                i17 = dev["m17"].current(rows, la - lb, ld - lb, lb)
                sink = dev["mn2s"].current(rows, d2, lb)
                return i17 + i10 - i18 - sink

            lb = bisect(node_error, shape, 1e-3, 0.5 * vdd)
            lc = m10_gate(lb)
            i17 = dev["m17"].current(rows, la - lb, ld - lb, lb)
            ld = vdd - dev["mpo"].vgs_diode(rows, i17)
        i18 = dev["m18"].current(rows, lc, lb)
        sink = dev["mn2s"].current(rows, d2, lb)

        # output
        vsgo = vdd - ld
        iout = dev["mpout"].current(rows, vsgo, vdd - self.vout)
        supply = (i1 + i6 + i_start + i2 + i15 + i10 + i2d + i17 + iout)

        # loop figures; M18 carries the loop current and whatever of the I2
        # copy MN2S leaves, so the product law holds I17 I18 against I6 I10
        ratio = {name: dev[name].width / dev[name].length for name in LOOP}
        ideal = np.sqrt(i6 * i10 * ratio["m17"] * ratio["m18"] / (ratio["m6"] * ratio["m10"]))
        inversion = np.max([
            dev["m6"].inversion(rows, la, la),
            dev["m17"].inversion(rows, la - lb, ld - lb, lb),
            dev["m10"].inversion(rows, lc - lb, lc - lb, lb),
            dev["m18"].inversion(rows, lc, lb),
        ], axis=0)
        margins = {
            "mp6":   dev["mp6"].saturation_margin(rows, vsg1, vdd - la),
            "m13":   dev["m13"].saturation_margin(rows, state["vgs13"], bma - state["source"], state["source"]),
            "mpb2":  dev["mpb2"].saturation_margin(rows, vsgb, vdd - bmb),
            "mp10":  dev["mp10"].saturation_margin(rows, vsgb, vdd - lc),
            "m17":   dev["m17"].saturation_margin(rows, la - lb, ld - lb, lb),
            "m18":   dev["m18"].saturation_margin(rows, lc, lb),
            "mn2s":  dev["mn2s"].saturation_margin(rows, d2, lb),
            "mpout": dev["mpout"].saturation_margin(rows, vsgo, vdd - self.vout),
        }

        figures = {
            "i1": i1, "i2": i2, "i15": i15, "i6": i6, "i10": i10, "iloop": i17, "iout": iout,
            "supply": supply, "resistance": resistance, "i1_drain": i1_drain,
            "la": la, "lb": lb, "lc": lc, "ld": ld, "bma": bma, "bmb": bmb,
            "vgs_sum": la + lc - lb, "inversion": inversion,
            "law_error": np.sqrt(i17 * i18) / ideal - 1.0,
            "margin": np.min(list(margins.values()), axis=0),
        }
        figures.update({f"margin_{name}": value for name, value in margins.items()})
        return figures
