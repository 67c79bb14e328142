# ------------------------------------------------------------------------------
# test_mirrors_bank.py    mirror bank benches, netlist and sizing
# ------------------------------------------------------------------------------

import shlex
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

from meerkat_bias import kits, spice

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "mirrors"
TOY     = Path(__file__).parent / "cases" / "mirrors" / "toy_bank.spice"
DESIGN  = ROOT / "designs" / "sky130" / "mirrors"
SIZING  = DESIGN / "sizing.toml"
NETLIST = ROOT / "build" / "sky130" / "mirrors" / "meerkat_mirrors.spice"
LIMITS  = ROOT / "signoff" / "mirrors_sky130.limits.toml"

OUTPUTS    = ("tail", "load_a", "load_b")
DC_FIGURES = ("err_min_pct", "err_max_pct", "rout_min_mohm", "vin_v", "idd_ua", "idd_bias_ua",
              *(f"{output}_{figure}" for output in OUTPUTS
                for figure in ("err_min_pct", "err_max_pct", "rout_min_mohm")))
MC_FIGURES = ("tail_err_pct", "load_err_pct", "load_b_err_pct")

# ideal output of each port for 1 uA in, and the sign of its current in the
# port's holding source
RATIO  = {"tail": 4, "load_a": 2, "load_b": 2}
SOURCE = {"tail": "vtail", "load_a": "vla", "load_b": "vlb"}
SIGN   = {"tail": 1, "load_a": -1, "load_b": -1}


def limits_params(corner="tt"):
    with LIMITS.open("rb") as handle:
        for entry in tomllib.load(handle)["corner"]:
            if entry["name"] == corner:
                return {"vdd": entry["vdd"], **entry["params"]}
    raise AssertionError(f"{LIMITS} has no corner {corner}")


def bench_text(name, header, edits=()):
    text = (BENCHES / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    title, body = text.split("\n", 1)
    return "\n".join([title, *header, body])


def param_lines(params):
    return [f".param {key}={value}" for key, value in params.items()]


# ------------------------------------------------------------------------------
# Toy bank
# ------------------------------------------------------------------------------
# Each output of the toy is an ideal source I0 beside a resistor R, so by hand
#   tail current  I0 - V / R     (sourced)
#   load current  I0 + V / R     (sunk)
# and the output resistance is R everywhere. The errors are linear in V, so
# the least and greatest lie at the range ends.

@dataclass(frozen=True)
class Toy:
    rin:       float = 700e3
    rdd:       float = 900e3
    it:        float = 4.04e-6
    rt:        float = 80e6
    ia:        float = 1.99e-6
    ra:        float = 60e6
    ib:        float = 2.0e-6
    rb:        float = 100e6
    step_hi:   float = 0.0
    step_hi_v: float = 2.0
    step_lo:   float = 0.0
    step_lo_v: float = 0.0

    def params(self):
        return {f"toy_{key}": value for key, value in self.__dict__.items()}

    def current(self, output, volts):
        if output == "tail":
            return self.it - volts / self.rt
        source, resistance = (self.ia, self.ra) if output == "load_a" else (self.ib, self.rb)
        return source + volts / resistance

    def resistance(self, output):
        return {"tail": self.rt, "load_a": self.ra, "load_b": self.rb}[output]


def hand_figures(toy, params):
    ranges = {"tail": (params["vtail_lo"], params["vtail_hi"]),
              "load_a": (params["vload_lo"], params["vload_hi"]),
              "load_b": (params["vload_lo"], params["vload_hi"])}
    figures = {}
    for output, ends in ranges.items():
        errors = [(toy.current(output, volts) / (RATIO[output] * 1e-6) - 1) * 100 for volts in ends]
        figures[f"{output}_err_min_pct"]   = min(errors)
        figures[f"{output}_err_max_pct"]   = max(errors)
        figures[f"{output}_rout_min_mohm"] = toy.resistance(output) / 1e6
    figures["err_min_pct"]   = min(figures[f"{output}_err_min_pct"] for output in OUTPUTS)
    figures["err_max_pct"]   = max(figures[f"{output}_err_max_pct"] for output in OUTPUTS)
    figures["rout_min_mohm"] = min(figures[f"{output}_rout_min_mohm"] for output in OUTPUTS)

    tail_mid = toy.current("tail", sum(ranges["tail"]) / 2)
    figures["vin_v"]       = 1e-6 * toy.rin
    figures["idd_ua"]      = (params["vdd"] / toy.rdd + toy.it) * 1e6
    figures["idd_bias_ua"] = figures["idd_ua"] - tail_mid * 1e6
    return figures


def run_toy(folder, name, toy=Toy(), params=None, edits=(), cell=True):
    params = limits_params() if params is None else params
    header = param_lines(params) + param_lines(toy.params())
    if cell:
        header.append(f".include {TOY}")
    expect = DC_FIGURES if name == "dc" else MC_FIGURES
    job = spice.Job(f"toy_{name}", bench_text(name, header, edits), expect=expect)
    return spice.run(job, folder / "run").figures


def assert_figures(figures, expected):
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-5), name


# ------------------------------------------------------------------------------
# dc bench on the toy
# ------------------------------------------------------------------------------
# By hand at the specification's ranges (tail 0.3 to 1.3 V, loads 0.3 to
# 1.4 V), 1 uA in:
#   tail    4.04u - 0.3/80M = 4.03625 uA  +0.90625%,  at 1.3 V 4.02375 uA  +0.59375%
#   load_a  1.99u + 0.3/60M = 1.995 uA    -0.25%,     at 1.4 V 2.013333 uA +0.666667%
#   load_b  2.00u + 0.3/100M = 2.003 uA   +0.15%,     at 1.4 V 2.014 uA    +0.7%
#   vin 1u * 700k = 0.7 V, idd 1.8/900k + 4.04u = 6.04 uA, and the tail at
#   0.8 V gives 4.03 uA, so 2.01 uA is not delivered to the tail.

HAND = {
    "err_min_pct":   -0.25,
    "err_max_pct":   0.90625,
    "rout_min_mohm": 60.0,
    "vin_v":         0.7,
    "idd_ua":        6.04,
    "idd_bias_ua":   2.01,
    "tail_err_min_pct":     0.59375,
    "tail_err_max_pct":     0.90625,
    "tail_rout_min_mohm":   80.0,
    "load_a_err_min_pct":   -0.25,
    "load_a_err_max_pct":   2 / 3,
    "load_a_rout_min_mohm": 60.0,
    "load_b_err_min_pct":   0.15,
    "load_b_err_max_pct":   0.7,
    "load_b_rout_min_mohm": 100.0,
}


def test_dc_toy_against_hand_figures(tmp_path):
    assert hand_figures(Toy(), limits_params()) == pytest.approx(HAND)
    assert_figures(run_toy(tmp_path, "dc"), HAND)


# Each output in turn is the worst of each figure.
WORST_CASES = {
    "tail_low_rout":   (Toy(it=3.96e-6, rt=55e6, ia=2.02e-6, ra=90e6, ib=1.99e-6, rb=70e6),
                        {"err_min_pct": "tail", "err_max_pct": "load_a", "rout_min_mohm": "tail"}),
    "load_b_low_rout": (Toy(it=4.0e-6, rt=200e6, ia=2.03e-6, ra=150e6, ib=1.97e-6, rb=45e6),
                        {"err_min_pct": "load_b", "err_max_pct": "load_a", "rout_min_mohm": "load_b"}),
    "load_b_high":     (Toy(it=4.0e-6, rt=200e6, ia=2.0e-6, ra=120e6, ib=2.03e-6, rb=100e6),
                        {"err_min_pct": "tail", "err_max_pct": "load_b", "rout_min_mohm": "load_b"}),
    "tail_high":       (Toy(),
                        {"err_min_pct": "load_a", "err_max_pct": "tail", "rout_min_mohm": "load_a"}),
}


@pytest.mark.parametrize("case", list(WORST_CASES))
def test_dc_toy_worst_output(tmp_path, case):
    toy, worst = WORST_CASES[case]
    expected = hand_figures(toy, limits_params())
    for figure, output in worst.items():
        own = expected[f"{output}_{figure}"]
        others = [expected[f"{other}_{figure}"] for other in OUTPUTS if other != output]
        assert all(own != other for other in others)
        assert expected[figure] == own
    assert_figures(run_toy(tmp_path, "dc", toy), expected)


def test_worst_cases_cover_every_output():
    seen = {(figure, output) for _, worst in WORST_CASES.values() for figure, output in worst.items()}
    assert {output for figure, output in seen if figure == "err_min_pct"} == set(OUTPUTS)
    assert {output for figure, output in seen if figure == "err_max_pct"} == set(OUTPUTS)
    assert {output for figure, output in seen if figure == "rout_min_mohm"} == set(OUTPUTS)


# A 1 uA step on the first load just inside a range end must be seen by the
# end point, and one just past it must not.
STEP = 0.005


@pytest.mark.parametrize("inside", [True, False])
def test_dc_range_high_end(tmp_path, inside):
    high = limits_params()["vload_hi"]
    toy = replace(Toy(), step_hi=1e-6, step_hi_v=high - STEP if inside else high + STEP)
    figures = run_toy(tmp_path, "dc", toy)
    expected = HAND["load_a_err_max_pct"] + (50.0 if inside else 0.0)
    assert figures["load_a_err_max_pct"] == pytest.approx(expected, rel=1e-5)
    assert figures["load_a_err_min_pct"] == pytest.approx(HAND["load_a_err_min_pct"], rel=1e-5)


@pytest.mark.parametrize("inside", [True, False])
def test_dc_range_low_end(tmp_path, inside):
    low = limits_params()["vload_lo"]
    toy = replace(Toy(), step_lo=-1e-6, step_lo_v=low + STEP if inside else low - STEP)
    figures = run_toy(tmp_path, "dc", toy)
    expected = HAND["load_a_err_min_pct"] - (50.0 if inside else 0.0)
    assert figures["load_a_err_min_pct"] == pytest.approx(expected, rel=1e-5)
    assert figures["err_min_pct"] == pytest.approx(expected, rel=1e-5)


# ------------------------------------------------------------------------------
# mc bench on the toy
# ------------------------------------------------------------------------------
# At mid range: tail 4.04u - 0.8/80M = 4.03 uA (+0.75%), load_a
# 1.99u + 0.85/60M = 2.0041667 uA (+0.208333%), load_b 2u + 0.85/100M =
# 2.0085 uA (+0.425%).

def test_mc_toy_against_hand_figures(tmp_path):
    figures = run_toy(tmp_path, "mc")
    assert_figures(figures, {"tail_err_pct": 0.75, "load_err_pct": 0.25 / 1.2, "load_b_err_pct": 0.425})


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def without(params, key):
    return {name: value for name, value in params.items() if name != key}


@pytest.mark.parametrize("name", ["dc", "mc"])
def test_missing_cell_fails(tmp_path, name):
    with pytest.raises(spice.SpiceError):
        run_toy(tmp_path, name, cell=False)


@pytest.mark.parametrize("key", ["vtail_lo", "vload_hi", "vdd"])
def test_missing_parameter_fails(tmp_path, key):
    with pytest.raises(spice.SpiceError):
        run_toy(tmp_path, "dc", params=without(limits_params(), key))


@pytest.mark.parametrize("low, high", [(1.4, 0.3), (0.85, 0.85)])
def test_load_range_that_is_no_range_fails(tmp_path, low, high):
    params = {**limits_params(), "vload_lo": low, "vload_hi": high}
    with pytest.raises(spice.SpiceError, match="no range"):
        run_toy(tmp_path, "dc", params=params)


def test_tail_range_backwards_fails(tmp_path):
    params = {**limits_params(), "vtail_lo": 1.3, "vtail_hi": 0.3}
    with pytest.raises(spice.SpiceError, match="no range"):
        run_toy(tmp_path, "dc", params=params)


def test_narrow_range_is_measured(tmp_path):
    params = {**limits_params(), "vload_lo": 0.84, "vload_hi": 0.85}
    figures = run_toy(tmp_path, "dc", params=params)
    assert_figures(figures, {key: value for key, value in hand_figures(Toy(), params).items()
                             if key.startswith("load_a")})


def test_zero_input_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ideal output"):
        run_toy(tmp_path, "dc", edits=[("Iin   0       iin  1u", "Iin   0       iin  0")])


# ------------------------------------------------------------------------------
# dc bench on the bank against a DC sweep
# ------------------------------------------------------------------------------
# The second computation steps each output by 5 mV with .dc and takes the
# error from each point and the output resistance as a difference quotient,
# so it shares no control line with the bench.

SWEEP_STEP = 0.005


def bank_header(params):
    return [*kits.model_lines("sky130", "tt"), ".temp 27", *param_lines(params), f".include {NETLIST}"]


def sweep_job(params):
    lines = ["* mirror bank output sweeps", *bank_header(params),
             "X1 vdd 0 iin tail load_a load_b meerkat_mirrors",
             f"Vdd vdd 0 {params['vdd']}", "Iin 0 iin 1u",
             f"Vtail tail 0 {(params['vtail_lo'] + params['vtail_hi']) / 2}",
             f"Vla load_a 0 {(params['vload_lo'] + params['vload_hi']) / 2}",
             f"Vlb load_b 0 {(params['vload_lo'] + params['vload_hi']) / 2}",
             ".options reltol=1e-7 abstol=1e-15 vntol=1e-9",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    ranges = {"tail": ("vtail_lo", "vtail_hi"), "load_a": ("vload_lo", "vload_hi"), "load_b": ("vload_lo", "vload_hi")}
    for output, (low, high) in ranges.items():
        lines += [f"dc {SOURCE[output]} {params[low]} {params[high] + SWEEP_STEP / 2} {SWEEP_STEP}",
                  f"wrdata {output}.txt i({SOURCE[output]})"]
    lines += [".endc", ".end", ""]
    return spice.Job("bank_sweep", "\n".join(lines), data=tuple(f"{output}.txt" for output in OUTPUTS))


@pytest.fixture(scope="module")
def bank_runs(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} not built; run make netlists")
    params = limits_params()
    folder = tmp_path_factory.mktemp("mirrors_bank")
    bench = spice.Job("bank_dc", bench_text("dc", bank_header(params)), expect=DC_FIGURES)
    results = {result.name: result for result in spice.run_many([bench, sweep_job(params)], folder, kit="sky130")}
    return params, results["bank_dc"].figures, results["bank_sweep"].data


@pytest.mark.parametrize("output", OUTPUTS)
def test_bank_errors_against_sweep(bank_runs, output):
    _, figures, data = bank_runs
    columns = list(data[f"{output}.txt"].values())
    current = SIGN[output] * columns[1]
    errors = (current / (RATIO[output] * 1e-6) - 1) * 100
    assert figures[f"{output}_err_min_pct"] == pytest.approx(errors.min(), abs=0.005)
    assert figures[f"{output}_err_max_pct"] == pytest.approx(errors.max(), abs=0.005)


# The tail's least output resistance lies at the high end of its range and
# the loads' at the low end, so the bench's search is met in both orders.
END = {"tail": "vtail_hi", "load_a": "vload_lo", "load_b": "vload_lo"}


@pytest.mark.parametrize("output", OUTPUTS)
def test_bank_rout_against_sweep(bank_runs, output):
    params, figures, data = bank_runs
    volts, amps = list(data[f"{output}.txt"].values())
    quotients = -np.diff(volts) / np.diff(amps)
    least = np.argmin(quotients)
    assert min(abs(volts[least] - params[END[output]]), abs(volts[least + 1] - params[END[output]])) < 1e-6
    assert figures[f"{output}_rout_min_mohm"] == pytest.approx(quotients[least] / 1e6, rel=0.05)


# ------------------------------------------------------------------------------
# Schematic netlist against the sizing
# ------------------------------------------------------------------------------
# Terminal nets of every unit group, drain gate source body, as the bank is
# drawn: the resistor tap cg biases the nMOS cascodes, ng is the nMOS unit
# gate and pg the pMOS gate.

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
RESISTORS = {"ru": "upper_units", "rl": "lower_units", "rd": "dummies"}
PREFIX    = "sky130_fd_pr__"


@dataclass(frozen=True)
class Device:
    name:   str
    group:  str
    nodes:  tuple
    model:  str
    params: dict


def parse_netlist(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation without a line: {line!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or stripped.lower().startswith((".subckt", ".ends")):
            continue
        tokens = shlex.split(stripped)
        models = [index for index, token in enumerate(tokens) if token.startswith(PREFIX)]
        if not tokens[0].upper().startswith("X") or len(models) != 1:
            raise ValueError(f"unparsed netlist line: {stripped[:60]!r}")
        index = models[0]
        params = {}
        for token in tokens[index + 1:]:
            key, equals, value = token.partition("=")
            if not equals:
                raise ValueError(f"unparsed parameter {token!r} in {stripped[:60]!r}")
            params[key.lower()] = value
        name = tokens[0]
        group = name[1:].split("[")[0].lower()
        devices.append(Device(name, group, tuple(tokens[1:index]), tokens[index][len(PREFIX):], params))
    if not devices:
        raise ValueError("no device in the netlist")
    return devices


def load_sizing(path):
    with Path(path).open("rb") as handle:
        data = tomllib.load(handle)
    devices = {}
    for name, entry in data["device"].items():
        devices[name] = {"model": entry["model"], "w": float(entry["w"]), "l": float(entry["l"]),
                         "fingers": int(entry["fingers"])}
    resistor = data["resistor"]
    return devices, {"model": resistor["model"], "unit_l": float(resistor["unit_l"]),
                     **{key: int(resistor[key]) for key in RESISTORS.values()}}


def resistor_path(devices, group, start, end):
    # units of one group met walking from start to end, on a chain that must not branch
    edges = [device for device in devices if device.group == group]
    count, node, previous = 0, start, None
    while node != end:
        step = [device for device in edges if node in device.nodes[:2] and device is not previous]
        if len(step) != 1:
            return None
        previous = step[0]
        node = [net for net in previous.nodes[:2] if net != node][0]
        count += 1
    return count


def compare(sizing, devices):
    mos, resistor = sizing
    problems = []
    groups = {}
    for device in devices:
        groups.setdefault(device.group, []).append(device)

    unknown = sorted(set(groups) - set(mos) - set(RESISTORS))
    problems += [f"{group}: in the netlist, not in the sizing" for group in unknown]

    for name, size in mos.items():
        found = groups.get(name, [])
        if len(found) != size["fingers"]:
            problems.append(f"{name}: {len(found)} instances, sizing has {size['fingers']}")
        for device in found:
            if device.model != size["model"]:
                problems.append(f"{device.name}: model {device.model}, sizing has {size['model']}")
            for key in ("w", "l"):
                if float(device.params.get(key, "nan")) != size[key]:
                    problems.append(f"{device.name}: {key} {device.params.get(key)}, sizing has {size[key]:g}")
            if device.params.get("mult", "1") != "1" or device.params.get("m", "1") != "1":
                problems.append(f"{device.name}: multiplied, units must be instances")
            if device.nodes != TOPOLOGY.get(name):
                problems.append(f"{device.name}: nets {device.nodes}, expected {TOPOLOGY.get(name)}")

    for group, key in RESISTORS.items():
        found = groups.get(group, [])
        if len(found) != resistor[key]:
            problems.append(f"{group}: {len(found)} resistor units, sizing has {resistor[key]}")
        for device in found:
            if device.model != resistor["model"]:
                problems.append(f"{device.name}: model {device.model}, sizing has {resistor['model']}")
            if float(device.params.get("l", "nan")) != resistor["unit_l"]:
                problems.append(f"{device.name}: l {device.params.get('l')}, sizing has {resistor['unit_l']:g}")
            if group == "rd" and device.nodes != ("vss", "vss", "vss"):
                problems.append(f"{device.name}: dummy on {device.nodes}")
            if group != "rd" and device.nodes[2] != "vss":
                problems.append(f"{device.name}: body on {device.nodes[2]}")

    if resistor_path(devices, "ru", "iin", "cg") != resistor["upper_units"]:
        problems.append("resistor chain from iin to the tap cg does not hold upper_units")
    if resistor_path(devices, "rl", "cg", "ng") != resistor["lower_units"]:
        problems.append("resistor chain from the tap cg to the gate ng does not hold lower_units")
    return problems


def ratios(devices):
    count = {}
    for device in devices:
        count[device.group] = count.get(device.group, 0) + 1
    return {"tail": count["mt"] / count["mi"] * count["mpo"] / count["mpd"],
            "load_a": count["ma"] / count["mi"],
            "load_b": count["mb"] / count["mi"]}


def writer():
    from meerkat_bias import bank_schematic

    return bank_schematic


def test_schematic_is_typed_out_from_sizing():
    with SIZING.open("rb") as handle:
        assert writer().schematic(tomllib.load(handle)) == (DESIGN / "meerkat_mirrors.sch").read_text()


def test_schematic_writer_refuses_garbled_sizing(tmp_path):
    edited = tmp_path / "sizing.toml"
    edited.write_text(SIZING.read_text().replace("[device.mpco]", "[device.mpcx]"))
    assert writer().main([str(edited), "-o", str(tmp_path / "out.sch")]) == 1
    assert not (tmp_path / "out.sch").exists()


@pytest.fixture(scope="module")
def netlist_text():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} not built; run make netlists")
    return NETLIST.read_text()


def test_netlist_matches_sizing(netlist_text):
    assert compare(load_sizing(SIZING), parse_netlist(netlist_text)) == []


def test_netlist_ratios(netlist_text):
    devices = parse_netlist(netlist_text)
    assert ratios(devices) == RATIO

    # every ratio device is a unit of its input's size
    mos, _ = load_sizing(SIZING)
    for copy, unit in (("mt", "mi"), ("ma", "mi"), ("mb", "mi"), ("mdn", "mi"), ("mct", "mci"),
                       ("mca", "mci"), ("mcb", "mci"), ("mdc", "mci"), ("mpo", "mpd"), ("mdp", "mpd"),
                       ("mpco", "mpcd"), ("mdpc", "mpcd")):
        assert (mos[copy]["w"], mos[copy]["l"], mos[copy]["model"]) == \
               (mos[unit]["w"], mos[unit]["l"], mos[unit]["model"]), copy


def netlist_edits():
    # one wrong width, one wrong net and one moved tap, written from the sizing
    mos, _ = load_sizing(SIZING)
    unit = f"L={mos['ma']['l']:g} W={mos['ma']['w']:g}"
    wider = f"L={mos['ma']['l']:g} W={mos['ma']['w'] + 1:g}"
    prefix = "XMA[1] na ng vss vss sky130_fd_pr__nfet_01v8 "
    return {
        "width": (prefix + unit, prefix + wider),
        "net":   ("XMCB[0] load_b cg nb vss", "XMCB[0] load_b ng nb vss"),
        "tap":   (" cg iin vss sky130_fd_pr__res_high_po_0p35", " rl[1] iin vss sky130_fd_pr__res_high_po_0p35"),
    }


NETLIST_EDITS = netlist_edits()


@pytest.mark.parametrize("case", list(NETLIST_EDITS))
def test_edited_netlist_is_found(netlist_text, case):
    old, new = NETLIST_EDITS[case]
    assert netlist_text.count(old) == 1, old
    devices = parse_netlist(netlist_text.replace(old, new))
    assert compare(load_sizing(SIZING), devices) != []


def test_multiplied_instance_is_found(netlist_text):
    lines = netlist_text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("XMPO[3] "))
    assert lines[index + 1].endswith(" mult=1 m=1")
    lines[index + 1] = lines[index + 1].replace(" mult=1 m=1", " mult=2 m=2")
    problems = compare(load_sizing(SIZING), parse_netlist("\n".join(lines)))
    assert problems == ["XMPO[3]: multiplied, units must be instances"]


def test_missing_instance_is_found(netlist_text):
    lines = netlist_text.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("XMT[1] "))
    del lines[index:index + 2]
    devices = parse_netlist("\n".join(lines))
    mos, _ = load_sizing(SIZING)
    assert any(problem.startswith("mt:") for problem in compare(load_sizing(SIZING), devices))
    expected = (mos["mt"]["fingers"] - 1) / mos["mi"]["fingers"] * mos["mpo"]["fingers"] / mos["mpd"]["fingers"]
    assert ratios(devices)["tail"] == expected != RATIO["tail"]


def test_edited_sizing_is_found(netlist_text, tmp_path):
    text = SIZING.read_text()
    old = "[device.mpo]\n"
    start = text.index(old)
    fingers = text.index("fingers = 4", start)
    edited = tmp_path / "sizing.toml"
    edited.write_text(text[:fingers] + "fingers = 5" + text[fingers + len("fingers = 4"):])
    assert compare(load_sizing(edited), parse_netlist(netlist_text)) != []


def test_garbled_sizing_fails(tmp_path):
    edited = tmp_path / "sizing.toml"
    edited.write_text(SIZING.read_text().replace("unit_l      = 18.3\n", ""))
    with pytest.raises(KeyError):
        load_sizing(edited)
    edited.write_text(SIZING.read_text().replace("[resistor]", "[resistor"))
    with pytest.raises(tomllib.TOMLDecodeError):
        load_sizing(edited)


@pytest.mark.parametrize("text", [
    "XMI ni ng vss vss nfet_01v8 L=7.5 W=30\n",
    "MMI ni ng vss vss sky130_fd_pr__nfet_01v8 L=7.5 W=30\n",
    "XMI ni ng vss vss sky130_fd_pr__nfet_01v8 L=7.5 W30\n",
    "+ L=7.5\n",
    "* comments only\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        parse_netlist(text)
