# ------------------------------------------------------------------------------
# test_schematic.py    schematic bus widths and the typed netlist
# ------------------------------------------------------------------------------

import importlib.util
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from meerkat_bias import bench, cli, kits, schematic, sizing, spice
from meerkat_bias.schematic import Change, SchematicError

ROOT      = Path(__file__).resolve().parents[1]
DESIGN    = ROOT / "designs" / "sky130" / "iref"
SIZING    = DESIGN / "sizing.toml"
SCHEMATIC = DESIGN / "meerkat_iref.sch"
SERIES    = sizing.load(SIZING).devices["mi1"]["series"]
UNITS     = sizing.load(SIZING).resistor["r0_units"]
S         = SERIES - 1
U         = UNITS - 1
SG13G2    = ROOT / "tests" / "cases" / "sizing_sg13g2_small.toml"

SG_DESIGN    = ROOT / "designs" / "sg13g2" / "iref"
SG_SIZING    = SG_DESIGN / "sizing.toml"
SG_SCHEMATIC = SG_DESIGN / "meerkat_iref.sch"
DESIGNS      = {"sky130": DESIGN, "sg13g2": SG_DESIGN}
PDKS         = {"sky130": "sky130A", "sg13g2": "ihp-sg13g2"}

PARAMETER = re.compile(r"(\w+)=('[^']*'|\S+)")

# M15 and M13 fingers drawn: 4 + 4 x 4 on SKY130, 2 + 4 x 2 on SG13G2
BETA_DEVICES = {"sky130": 20, "sg13g2": 10}


def load_draw():
    spec = importlib.util.spec_from_file_location("draw", SG_DESIGN / "draw.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


draw = load_draw()


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def sizing_copy(tmp_path, series=None, units=None, extra=""):
    series = SERIES if series is None else series
    units = UNITS if units is None else units
    text = SIZING.read_text()
    text = text.replace(f"series  = {SERIES}\n", f"series  = {series}\n", 1)
    text = text.replace(f"r0_units = {UNITS}", f"r0_units = {units}{extra}", 1)
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return path


def segments_copy(tmp_path, segments, source=SIZING):
    text = source.read_text()
    old = "segments     = [1, 2, 4, 8, 16]\n"
    assert text.count(old) == 1
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, f"segments     = [{', '.join(map(str, segments))}]\n"))
    return path


def schematic_copy(tmp_path):
    path = tmp_path / "meerkat_iref.sch"
    shutil.copyfile(SCHEMATIC, path)
    return path


def sg13g2_copy(tmp_path, series, units, degeneration):
    text = SG_SIZING.read_text()
    for pattern, value in ((r"(\[device\.mi1\][^\[]*?\nseries\s*=\s*)\d+", series),
                           (r"(\nr0_units\s*=\s*)\d+", units),
                           (r"(\ndegeneration_units\s*=\s*)\d+", degeneration)):
        text, count = re.subn(pattern, rf"\g<1>{value}", text)
        assert count == 1, pattern
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return path


def xschem_netlist(schematic_path, sizing_path, folder, kit="sky130"):
    # the Makefile's netlist command, with a HOME of the test's own
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".xschem").mkdir(exist_ok=True)
    tcl = folder / "sizing.tcl"
    tcl.write_text(sizing.tcl(sizing.load(sizing_path)))
    rcfile = kits.pdk_root() / PDKS[kit] / "libs.tech" / "xschem" / "xschemrc"
    environment = dict(os.environ, HOME=str(folder), PDK=PDKS[kit])
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", f"set undo_type memory; source {tcl}; set top_is_subckt 1",
               "-o", str(folder), "--netlist_filename", "meerkat_iref.spice", str(schematic_path)]
    result = subprocess.run(command, env=environment, cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    netlist = folder / "meerkat_iref.spice"
    assert result.returncode == 0, result.stdout + result.stderr
    assert netlist.is_file() and netlist.stat().st_size > 0, result.stdout + result.stderr
    return netlist


def parse(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices = {}
    for line in lines:
        if not line.startswith("X"):
            continue
        head = PARAMETER.split(line, maxsplit=1)[0].split()
        name, nodes, model = head[0], tuple(head[1:-1]), head[-1]
        assert name not in devices, f"{name} appears twice"
        devices[name] = (nodes, model, dict(PARAMETER.findall(line)))
    return devices


def operating_point(netlist, folder, kit="sky130"):
    case = sizing.load(DESIGNS[kit] / "sizing.toml")
    code = case.trim["nominal_code"]
    lines = [f"* meerkat_iref at code {code}", *kits.model_lines(kit, "tt"), f".include {netlist}",
             "X1 vdd vss iout t4 t3 t2 t1 t0 meerkat_iref",
             f"Vdd  vdd  0 {case.vdd}", "Vss  vss  0 0", f"Vout iout 0 {case.vout}"]
    lines += [f"Vt{bit}  t{bit}   0 {case.vdd * ((code >> bit) & 1)}" for bit in reversed(range(5))]
    lines += [bench.nodeset(kit, ROOT), ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
              ".control", "set numdgt=12", "op", "let iout_ua = i(vout) * 1e6", "print iout_ua",
              ".endc", ".end", ""]
    job = spice.Job(folder.name, "\n".join(lines), expect=("iout_ua",))
    return spice.run(job, folder, kit=kit).figures["iout_ua"]


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def committed(request, tmp_path_factory):
    kit = request.param
    folder = tmp_path_factory.mktemp(f"xschem_{kit}")
    sizing_path = DESIGNS[kit] / "sizing.toml"
    netlist = xschem_netlist(DESIGNS[kit] / "meerkat_iref.sch", sizing_path, folder, kit)
    typed = folder / "typed.spice"
    typed.write_text(schematic.netlist(sizing.load(sizing_path)))
    return kit, netlist, typed


# ------------------------------------------------------------------------------
# Bus widths
# ------------------------------------------------------------------------------

def test_apply_rewrites_counts_and_xschem_follows(tmp_path):
    sizing_path = sizing_copy(tmp_path, series=5, units=30)
    copy = schematic_copy(tmp_path)
    changes = schematic.apply(sizing_path, copy)
    assert changes == [Change("MI1", SERIES, 5), Change("XR0", UNITS, 30)]

    text = copy.read_text()
    for attribute in ("name=MI1[4:0]", "lab=i1d,i1s[1:4]", "lab=i1s[1:4],vss",
                      "name=XR0[29:0]", "lab=bms,r0n[1:29]", "lab=r0n[1:29],t5"):
        assert text.count(attribute) == 1, attribute

    # nothing but the six attributes changed
    before = SCHEMATIC.read_text().splitlines()
    after = text.splitlines()
    assert len(before) == len(after)
    assert sum(old != new for old, new in zip(before, after)) == 6

    netlist = xschem_netlist(copy, sizing_path, tmp_path / "xschem")
    devices = parse(netlist.read_text())
    assert sum(name.startswith("XMI1[") for name in devices) == 5
    assert sum(name.startswith("XXR0[") for name in devices) == 30
    assert devices["XMI1[0]"][0] == ("i1s[4]", "vdd", "vss", "vss")
    assert devices["XXR0[0]"][0] == ("t5", "r0n[29]", "vss")
    assert devices == parse(schematic.netlist(sizing.load(sizing_path)))


def test_apply_at_two_units(tmp_path):
    sizing_path = sizing_copy(tmp_path, series=2, units=2)
    copy = schematic_copy(tmp_path)
    schematic.apply(sizing_path, copy)
    text = copy.read_text()
    assert "name=MI1[1:0]" in text and "lab=i1d,i1s[1:1]" in text and "lab=i1s[1:1],vss" in text
    assert "name=XR0[1:0]" in text and "lab=bms,r0n[1:1]" in text and "lab=r0n[1:1],t5" in text


@pytest.mark.parametrize("series, units, message", [
    (1, UNITS, r"\[device.mi1\] series is 1, the bus MI1 needs at least 2"),
    (SERIES, 1, r"\[resistor\] r0_units is 1, the bus XR0 needs at least 2"),
])
def test_apply_below_two_fails(tmp_path, series, units, message):
    copy = schematic_copy(tmp_path)
    with pytest.raises(SchematicError, match=message):
        schematic.apply(sizing_copy(tmp_path, series, units), copy)
    assert copy.read_bytes() == SCHEMATIC.read_bytes()


def test_apply_on_matching_counts_leaves_the_file(tmp_path):
    copy = schematic_copy(tmp_path)
    stamp = copy.stat().st_mtime_ns
    assert schematic.apply(SIZING, copy) == []
    assert copy.read_bytes() == SCHEMATIC.read_bytes()
    assert copy.stat().st_mtime_ns == stamp


@pytest.mark.parametrize("old, new, message", [
    (f"name=MI1[{S}:0]", f"name=MI2[{S}:0]", r"no instance MI1\[N:0\]"),
    (f"name=XR0[{U}:0]", "name=XR0", r"no instance XR0\[N:0\]"),
    (f"lab=i1d,i1s[1:{S}]", f"lab=i1d,i1t[1:{S}]", r"no label i1d,i1s\[1:N\]"),
    (f"lab=r0n[1:{U}],t5", f"lab=r0n[1:{U}],t6", r"no label r0n\[1:N\],t5"),
    (f"{{name=l13 lab=i1d,i1s[1:{S}]}}", f"{{name=l13 lab=i1d,i1s[1:{S}]}}\nC {{lab_pin.sym}} 0 0 0 1 {{name=l200 lab=i1d,i1s[1:{S}]}}",
     r"label i1d,i1s\[1:N\] appears 2 times"),
    (f"{{name=l93 lab=bms,r0n[1:{U}]}}", f"{{name=l93 lab=bms,r0n[1:{U}]}}\nC {{lab_pin.sym}} 0 0 0 1 {{name=XR0 lab=x}}",
     "instance XR0 appears 2 times"),
])
def test_apply_on_a_broken_schematic_fails(tmp_path, old, new, message):
    copy = schematic_copy(tmp_path)
    text = copy.read_text()
    assert text.count(old) == 1
    copy.write_text(text.replace(old, new))
    broken = copy.read_bytes()
    with pytest.raises(SchematicError, match=message):
        schematic.apply(sizing_copy(tmp_path, series=5), copy)
    assert copy.read_bytes() == broken


def test_apply_without_schematic_fails(tmp_path):
    with pytest.raises(SchematicError, match="no such schematic"):
        schematic.apply(SIZING, tmp_path / "absent.sch")


# ------------------------------------------------------------------------------
# Trim segments
# ------------------------------------------------------------------------------

def test_committed_segments_are_drawn_as_the_sizing_says():
    text = SCHEMATIC.read_text()
    for attribute in ("name=XRS4[15:0]", "lab=t5,r4n[1:15]", "lab=r4n[1:15],t4", "name=XRS3[7:0]",
                      "name=XRS2[3:0]", "name=XRS1[1:0]", "lab=t2,r1n", "lab=r1n,t1"):
        assert text.count(attribute) == 1, attribute
    assert re.search(r"\{name=XRS0\n", text)
    assert "rs0n" not in text


def test_apply_doubles_the_lsb_and_back(tmp_path):
    doubled = segments_copy(tmp_path, (2, 2, 4, 8, 16))
    copy = schematic_copy(tmp_path)
    assert schematic.apply(doubled, copy) == [Change("XRS0", 1, 2)]

    text = copy.read_text()
    for attribute in ("name=XRS0[1:0]", "lab=t1,rs0n", "lab=rs0n,vss"):
        assert text.count(attribute) == 1, attribute
    before = SCHEMATIC.read_text().splitlines()
    after = text.splitlines()
    assert len(before) == len(after)
    assert sum(old != new for old, new in zip(before, after)) == 3

    netlist = xschem_netlist(copy, doubled, tmp_path / "xschem")
    devices = parse(netlist.read_text())
    assert devices["XXRS0[1]"][0] == ("rs0n", "t1", "vss")
    assert devices["XXRS0[0]"][0] == ("vss", "rs0n", "vss")
    assert "XXRS0" not in devices
    assert devices == parse(schematic.netlist(sizing.load(doubled)))

    assert schematic.apply(SIZING, copy) == [Change("XRS0", 2, 1)]
    assert copy.read_bytes() == SCHEMATIC.read_bytes()


@pytest.mark.parametrize("segments, attributes", [
    ((3, 2, 4, 8, 16), ("name=XRS0[2:0]", "lab=t1,rs0n[1:2]", "lab=rs0n[1:2],vss")),
    ((1, 1, 4, 8, 16), ("name=XRS1 ", "lab=t2}", "lab=t1}")),
    ((1, 2, 2, 8, 17), ("name=XRS2[1:0]", "lab=t3,r2n}", "lab=r2n,t2}", "name=XRS4[16:0]", "lab=t5,r4n[1:16]")),
])
def test_apply_other_segments_and_xschem_follows(tmp_path, segments, attributes):
    sizing_path = segments_copy(tmp_path, segments)
    copy = schematic_copy(tmp_path)
    changes = schematic.apply(sizing_path, copy)
    assert changes == [Change(f"XRS{bit}", 2 ** bit, units)
                       for bit, units in reversed(list(enumerate(segments))) if units != 2 ** bit]
    text = copy.read_text().replace("\n", " ")
    for attribute in attributes:
        assert attribute in text, attribute

    netlist = xschem_netlist(copy, sizing_path, tmp_path / "xschem")
    devices = parse(netlist.read_text())
    assert sum(name.startswith("XXRS") for name in devices) == sum(segments)
    assert devices == parse(schematic.netlist(sizing.load(sizing_path)))


def test_sg13g2_apply_doubles_the_lsb_as_drawn(tmp_path):
    doubled = segments_copy(tmp_path, (2, 2, 4, 8, 16), SG_SIZING)
    copy = tmp_path / "meerkat_iref.sch"
    shutil.copyfile(SG_SCHEMATIC, copy)
    assert schematic.apply(doubled, copy) == [Change("XRS0", 1, 2)]
    assert copy.read_text() == draw.draw(sizing.load(doubled))

    netlist = xschem_netlist(copy, doubled, tmp_path / "xschem", "sg13g2")
    devices = parse(netlist.read_text())
    assert devices["XXRS0[1]"][0] == ("t1", "rs0n", "vss")
    assert devices == parse(schematic.netlist(sizing.load(doubled)))

    assert schematic.apply(SG_SIZING, copy) == [Change("XRS0", 2, 1)]
    assert copy.read_bytes() == SG_SCHEMATIC.read_bytes()


def test_typed_netlist_with_a_doubled_lsb(tmp_path):
    plain = parse(schematic.netlist(sizing.load(SIZING)))
    doubled = parse(schematic.netlist(sizing.load(segments_copy(tmp_path, (2, 2, 4, 8, 16)))))
    assert len(doubled) == len(plain) + 1
    assert plain["XXRS0"][0] == ("vss", "t1", "vss")
    assert doubled["XXRS0[1]"][0] == ("rs0n", "t1", "vss")
    assert doubled["XXRS0[0]"][0] == ("vss", "rs0n", "vss")
    assert {name: row for name, row in doubled.items() if not name.startswith("XXRS0")} == \
           {name: row for name, row in plain.items() if name != "XXRS0"}


def test_instances_follow_each_segment():
    case = sizing.load(SIZING)
    for segments in ((1, 2, 4, 8, 16), (2, 2, 4, 8, 16), (16, 8, 4, 2, 1)):
        trim = dict(case.trim, segments=segments)
        rows = schematic.instances(sizing.Sizing(case.path, case.name, case.kit, case.vdd, case.devices,
                                                 case.resistor, trim, case.vout))
        for bit, units in enumerate(segments):
            string = [row for row in rows if row.name.split("[")[0] == f"XXRS{bit}"]
            assert len(string) == units, (segments, bit)
            assert string[0].nodes[0] == schematic.SEGMENT_NETS[bit]
            assert string[-1].nodes[1] == (schematic.SEGMENT_NETS[bit - 1] if bit else "vss")


SEGMENT_LABEL  = "C {lab_pin.sym} 1800 670 0 0 {name=l108 lab=t1}"
SEGMENT_SYMBOL = "C {sky130_fd_pr/res_high_po_0p35.sym} 1800 700 0 0 {name=XRS0\n"
SEGMENT_LINE   = SCHEMATIC.read_text().splitlines().index(SEGMENT_SYMBOL.rstrip("\n")) + 1


@pytest.mark.parametrize("old, new, message", [
    (SEGMENT_LABEL, "C {lab_pin.sym} 1800 660 0 0 {name=l108 lab=t1}",
     "no label on the upper pin of XRS0 at 1800 670"),
    (SEGMENT_LABEL, SEGMENT_LABEL + "\nC {lab_pin.sym} 1800 670 0 0 {name=l200 lab=t1}",
     "2 labels on the upper pin of XRS0 at 1800 670"),
    (SEGMENT_LABEL, "C {lab_pin.sym} 1800 670 0 0 {name=l108 lab=t2}",
     "the upper label of XRS0 is t2, not t1 as drawn for 1 unit"),
    ("{name=l109 lab=vss}", "{name=l109 lab=rs0n,vss}",
     "the lower label of XRS0 is rs0n,vss, not vss as drawn for 1 unit"),
    ("{name=l96 lab=t5,r4n[1:15]}", "{name=l96 lab=t5,r4n[1:7]}",
     r"the upper label of XRS4 is t5,r4n\[1:7\], not t5,r4n\[1:15\] as drawn for 16 units"),
    (SEGMENT_SYMBOL, SEGMENT_SYMBOL.replace("700 0 0", "700 1 0"), "XRS0 is rotated or flipped"),
    (SEGMENT_SYMBOL, SEGMENT_SYMBOL.replace("700 0 0", "700 0 1"), "XRS0 is rotated or flipped"),
    (SEGMENT_SYMBOL, SEGMENT_SYMBOL.replace("XRS0", "XRS5"), r"no instance XRS0 or XRS0\[N:0\]"),
    ("name=XRS2[3:0]", "name=XRS2[3:1]", r"no instance XRS2 or XRS2\[N:0\]"),
    (SEGMENT_LABEL, SEGMENT_LABEL + "\nC {lab_pin.sym} 0 0 0 1 {name=XRS0 lab=x}",
     "instance XRS0 appears 2 times"),
    (SEGMENT_SYMBOL, SEGMENT_SYMBOL.replace("1800 700", "18OO 700"),
     f"unreadable position on line {SEGMENT_LINE}"),
    (SEGMENT_SYMBOL, SEGMENT_SYMBOL.replace("700 0 0", "700 0"), "XRS0 is not an instance line"),
])
def test_apply_on_a_broken_segment_fails(tmp_path, old, new, message):
    copy = schematic_copy(tmp_path)
    text = copy.read_text()
    assert text.count(old) == 1, old
    copy.write_text(text.replace(old, new))
    broken = copy.read_bytes()
    with pytest.raises(SchematicError, match=message):
        schematic.apply(segments_copy(tmp_path, (2, 2, 4, 8, 16)), copy)
    assert copy.read_bytes() == broken


def test_apply_on_an_unclosed_element_fails(tmp_path):
    copy = schematic_copy(tmp_path)
    copy.write_text(copy.read_text() + "C {lab_pin.sym} 0 0 0 0 {name=l300 lab=x\n")
    broken = copy.read_bytes()
    with pytest.raises(SchematicError, match=r"the element on line \d+ has no closing brace"):
        schematic.apply(SIZING, copy)
    assert copy.read_bytes() == broken


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_defaults_to_the_schematic_beside_the_sizing(tmp_path, capsys):
    sizing_path = sizing_copy(tmp_path, series=7)
    copy = schematic_copy(tmp_path)
    assert cli.main(["apply", str(sizing_path)]) == 0
    assert f"MI1 {SERIES} -> 7" in capsys.readouterr().out
    assert "name=MI1[6:0]" in copy.read_text()

    assert cli.main(["apply", str(sizing_path), "--schematic", str(copy)]) == 0
    assert "already match" in capsys.readouterr().out


def test_command_fails_on_a_bad_sizing(tmp_path, capsys):
    copy = schematic_copy(tmp_path)
    bad = sizing_copy(tmp_path, units=0)
    assert cli.main(["apply", str(bad), "--schematic", str(copy)]) == 1
    assert "r0_units must be above zero" in capsys.readouterr().err
    assert copy.read_bytes() == SCHEMATIC.read_bytes()


@pytest.mark.parametrize("argv", [["apply"], ["apply", "a.toml", "--sch"], ["apply", "a.toml", "b.toml"]])
def test_command_usage_errors(argv):
    assert cli.main(argv) == 2


# ------------------------------------------------------------------------------
# Typed netlist against xschem, both kits
# ------------------------------------------------------------------------------

def test_typed_netlist_matches_xschem(committed):
    kit, netlist, typed = committed
    case = sizing.load(DESIGNS[kit] / "sizing.toml")
    drawn = parse(netlist.read_text())
    written = parse(typed.read_text())

    # 138 devices besides M15 and M13 at 13 in the I1 stack, 48 R0 units and 31
    # segment units, without degeneration
    series = case.devices["mi1"]["series"]
    resistor = case.resistor
    segments = sum(case.trim["segments"])
    assert len(drawn) == (138 + BETA_DEVICES[kit] + (series - 13) + (resistor["r0_units"] - 48)
                          + (segments - 31) + resistor["degeneration_units"])
    assert set(written) == set(drawn)
    for name, (nodes, model, parameters) in drawn.items():
        assert written[name][0] == nodes, name
        assert written[name][1] == model, name
        assert written[name][2] == parameters, name


def test_typed_netlist_operating_point_matches_xschem(committed, tmp_path):
    kit, netlist, typed = committed
    drawn = operating_point(netlist, tmp_path / "xschem", kit)
    written = operating_point(typed, tmp_path / "typed", kit)
    assert 0.5 < abs(drawn) < 2.0
    assert written == pytest.approx(drawn, rel=1e-6)


# ------------------------------------------------------------------------------
# Typed netlist, SKY130
# ------------------------------------------------------------------------------

def test_degeneration_units(tmp_path):
    typed = schematic.netlist(sizing.load(sizing_copy(tmp_path, extra="\ndegeneration_units = 3")))
    devices = parse(typed)
    assert devices["XMI1[0]"][0] == (f"i1s[{S}]", "vdd", "i1deg", "vss")
    assert all(nodes[3] == "vss" for name, (nodes, _, _) in devices.items() if name.startswith("XMI1["))
    assert devices["XXRDEG[2]"][0] == ("rdegn[1]", "i1deg", "vss")
    assert devices["XXRDEG[1]"][0] == ("rdegn[2]", "rdegn[1]", "vss")
    assert devices["XXRDEG[0]"][0] == ("vss", "rdegn[2]", "vss")
    assert float(devices["XXRDEG[0]"][2]["L"]) == pytest.approx(sizing.load(SIZING).resistor["unit_l"])
    assert sum(name.startswith("XXRDEG") for name in devices) == 3

    plain = schematic.netlist(sizing.load(sizing_copy(tmp_path, extra="\ndegeneration_units = 0")))
    assert "i1deg" not in plain and "RDEG" not in plain


def test_one_degeneration_unit(tmp_path):
    devices = parse(schematic.netlist(sizing.load(sizing_copy(tmp_path, extra="\ndegeneration_units = 1"))))
    assert devices["XXRDEG"][0] == ("vss", "i1deg", "vss")


@pytest.mark.parametrize("old, new, message", [
    ("[device.msu]", "[device.mspare]", r"no \[device.msu\], which the schematic draws"),
    ("[device.mdum]\nmodel   = \"nfet_01v8\"\nw       = 2\nl       = 2\nfingers = 1\n",
     "[device.mdum]\nmodel   = \"nfet_01v8\"\nw       = 2\nl       = 2\nfingers = 1\n\n"
     "[device.mextra]\nmodel   = \"nfet_01v8\"\nw       = 2\nl       = 2\n",
     r"\[device.mextra\] is not drawn in meerkat_iref"),
    ("[device.mp1]\nmodel   = \"pfet_01v8\"", "[device.mp1]\nmodel   = \"nfet_01v8\"",
     r"\[device.mp1\] model nfet_01v8 is not a p-channel sky130 transistor"),
    ("[device.m6]\nmodel   = \"nfet_01v8\"", "[device.m6]\nmodel   = \"res_high_po_0p35\"",
     r"\[device.m6\] model res_high_po_0p35 is not a n-channel sky130 transistor"),
    ("stacks  = 4\n", "stacks  = 3\n",
     r"\[device.m13\] series 4 and stacks 3, the sky130 schematic draws series 4 and stacks 4"),
    ("series  = 4\n\n[device.m13]", "series  = 3\n\n[device.m13]",
     r"\[device.m15\] series 3 and stacks 1, the sky130 schematic draws series 4 and stacks 1"),
    ("series  = 4\n\n[device.m13]", "series  = 2\n\n[device.m13]",
     r"\[device.m15\] series 2 and stacks 1, the sky130 schematic draws series 4 and stacks 1"),
    ("series  = 4\nstacks  = 4\n", "series  = 2\nstacks  = 4\n",
     r"\[device.m13\] series 2 and stacks 4, the sky130 schematic draws series 4 and stacks 4"),
    ("fingers = 4\n\n[device.mn2s]", "fingers = 4\nseries  = 2\n\n[device.mn2s]",
     r"\[device.mn2d\] series 2 and stacks 1, the sky130 schematic draws series 1 and stacks 1"),
    ('model    = "res_high_po_0p35"', 'model    = "nfet_01v8"',
     r"\[resistor\] model nfet_01v8 is not a sky130 resistor"),
    (f"series  = {SERIES}\n", "series  = 1\n", r"\[device.mi1\] series is 1, the bus MI1 needs at least 2"),
])
def test_typed_netlist_of_a_bad_sizing_fails(tmp_path, old, new, message):
    text = SIZING.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(SchematicError, match=message):
        schematic.netlist(sizing.load(path))


def test_sizing_of_two_in_series_fails_on_sky130(tmp_path):
    text = SIZING.read_text()
    for device in ("m15", "m13"):
        text, count = re.subn(rf"(\[device\.{device}\][^\[]*?\nseries\s*=\s*)4", r"\g<1>2", text)
        assert count == 1, device
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(SchematicError, match=r"\[device.m13\] series 2 and stacks 4, the sky130 schematic draws "
                                             r"series 4 and stacks 4"):
        schematic.netlist(sizing.load(path))


def test_typed_beta_multiplier_sky130():
    devices = parse(schematic.netlist(sizing.load(SIZING)))
    m15 = [devices[f"XM15[{index}]"][0] for index in (3, 2, 1, 0)]
    assert m15 == [("bmb", "bmb", "m15s[1]", "vss"), ("m15s[1]", "bmb", "m15s[2]", "vss"),
                   ("m15s[2]", "bmb", "m15s[3]", "vss"), ("m15s[3]", "bmb", "vss", "vss")]
    for index in range(4):
        stack = [devices[f"{row}[{index}]"][0] for row in ("XM13A", "XM13B", "XM13C", "XM13D")]
        assert stack == [("bma", "bmb", f"m13s[{index}]", "vss"), (f"m13s[{index}]", "bmb", f"m13t[{index}]", "vss"),
                         (f"m13t[{index}]", "bmb", f"m13u[{index}]", "vss"), (f"m13u[{index}]", "bmb", "bms", "vss")]
    assert sum(name.startswith("XM15[") for name in devices) == 4
    assert sum(name.startswith("XM13") for name in devices) == 16
    assert devices["XMP10"][2]["mult"] == devices["XMP10"][2]["m"] == "2"


def test_instances_without_a_drawing_fail():
    case = sizing.load(SIZING)
    other = sizing.Sizing(case.path, case.name, "gf180", case.vdd, case.devices, case.resistor, case.trim, case.vout)
    with pytest.raises(SchematicError, match="no meerkat_iref schematic is drawn for kit 'gf180'"):
        schematic.instances(other)


def test_typed_netlist_at_two_units(tmp_path):
    devices = parse(schematic.netlist(sizing.load(sizing_copy(tmp_path, series=2, units=2))))
    assert devices["XMI1[1]"][0] == ("i1d", "vdd", "i1s[1]", "vss")
    assert devices["XMI1[0]"][0] == ("i1s[1]", "vdd", "vss", "vss")
    assert sum(name.startswith("XXR0[") for name in devices) == 2


# ------------------------------------------------------------------------------
# Typed netlist, SG13G2
# ------------------------------------------------------------------------------

def test_sg13g2_instance_syntax():
    devices = parse(schematic.netlist(sizing.load(SG13G2)))
    assert devices["XMI1[0]"] == (("i1s[3]", "vdd", "i1deg", "vss"), "sg13_lv_nmos",
                                  {"w": "0.5u", "l": "20u", "ng": "1", "m": "1"})
    assert devices["XMP1"] == (("i1d", "i1d", "vdd", "vdd"), "sg13_lv_pmos",
                               {"w": "2u", "l": "2u", "ng": "1", "m": "2"})
    # rppd.sym lists P before M, unlike the SKY130 resistor symbol
    assert devices["XXR0[47]"] == (("bms", "r0n[1]", "vss"), "rppd",
                                   {"w": "1u", "l": "10u", "m": "1", "b": "0"})
    assert devices["XXRDEG[0]"][0] == ("rdegn[3]", "vss", "vss")
    assert sum(name.startswith("XXRDEG[") for name in devices) == 4


def test_sg13g2_beta_multiplier_keeps_two_in_series():
    devices = parse(schematic.netlist(sizing.load(SG_SIZING)))
    assert devices["XM15[1]"][0] == ("bmb", "bmb", "m15s", "vss")
    assert devices["XM15[0]"][0] == ("m15s", "bmb", "vss", "vss")
    assert devices["XM13A[3]"][0] == ("bma", "bmb", "m13s[3]", "vss")
    assert devices["XM13B[3]"][0] == ("m13s[3]", "bmb", "bms", "vss")
    assert sum(name.startswith("XM15[") for name in devices) == 2
    assert sum(name.startswith("XM13") for name in devices) == 8


@pytest.mark.parametrize("device, message", [
    ("m15", r"\[device.m15\] series 4 and stacks 1, the sg13g2 schematic draws series 2 and stacks 1"),
    ("m13", r"\[device.m13\] series 4 and stacks 4, the sg13g2 schematic draws series 2 and stacks 4"),
])
def test_sg13g2_sizing_of_four_in_series_fails(tmp_path, device, message):
    text, count = re.subn(rf"(\[device\.{device}\][^\[]*?\nseries\s*=\s*)2", r"\g<1>4", SG_SIZING.read_text())
    assert count == 1
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(SchematicError, match=message):
        schematic.netlist(sizing.load(path))


def test_sg13g2_operating_point(tmp_path):
    case = sizing.load(SG13G2)
    netlist = tmp_path / "meerkat_iref.spice"
    netlist.write_text(schematic.netlist(case))
    code = case.trim["nominal_code"]
    lines = ["* sg13g2 meerkat_iref", *kits.model_lines("sg13g2", "tt"), f".include {netlist}",
             "X1 vdd vss iout t4 t3 t2 t1 t0 meerkat_iref",
             f"Vdd  vdd  0 {case.vdd}", "Vss  vss  0 0", f"Vout iout 0 {case.vout}"]
    lines += [f"Vt{bit} t{bit} 0 {case.vdd * ((code >> bit) & 1)}" for bit in range(5)]
    lines += [".control", "op", "let iout_ua = i(vout) * 1e6", "print iout_ua", ".endc", ".end", ""]
    result = spice.run(spice.Job("sg13g2_op", "\n".join(lines), expect=("iout_ua",)),
                       tmp_path / "run", kit="sg13g2")
    assert math.isfinite(result.figures["iout_ua"])


# ------------------------------------------------------------------------------
# SG13G2 drawing
# ------------------------------------------------------------------------------

def symbol_pins(path):
    return re.findall(r"^B 5 [-\d. ]+\{name=(\S+) dir=\w+\}$", path.read_text(), flags=re.MULTILINE)


def test_sg13g2_schematic_is_drawn_from_its_sizing():
    assert draw.draw(sizing.load(SG_SIZING)) == SG_SCHEMATIC.read_text()


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_symbol_and_schematic_ports(kit):
    assert symbol_pins(DESIGNS[kit] / "meerkat_iref.sym") == ["vdd", "vss", "iout", "trim[4:0]"]
    text = (DESIGNS[kit] / "meerkat_iref.sch").read_text()
    pins = re.findall(r"^C \{i(?:o)?pin\.sym\} .*\{name=p\d+ lab=(\S+)\}$", text, flags=re.MULTILINE)
    assert pins == ["vdd", "vss", "iout", "trim[4:0]"]


def test_sg13g2_sizes_reach_the_netlist_in_micrometres(tmp_path):
    netlist = xschem_netlist(SG_SCHEMATIC, SG_SIZING, tmp_path, "sg13g2")
    case = sizing.load(SG_SIZING)
    devices = parse(netlist.read_text())
    for name, key in (("XM6", "m6"), ("XMPOUT", "mpout"), ("XMI1[0]", "mi1")):
        device = case.devices[key]
        assert devices[name][2] == {"w": f"{device['w']:.12g}u", "l": f"{device['l']:.12g}u",
                                    "ng": "1", "m": str(device["fingers"])}, name
    resistor = devices["XXRDEG[0]"]
    assert resistor[0] == (f"rdegn[{case.resistor['degeneration_units'] - 1}]", "vss", "vss")
    assert resistor[2]["l"] == f"{case.resistor['unit_l']:.12g}u"


@pytest.mark.parametrize("series, units, degeneration", [(5, 12, 3), (2, 2, 2)])
def test_sg13g2_apply_gives_the_drawing_of_the_new_sizing(tmp_path, series, units, degeneration):
    before = sizing.load(SG_SIZING)
    sizing_path = sg13g2_copy(tmp_path, series, units, degeneration)
    copy = tmp_path / "meerkat_iref.sch"
    shutil.copyfile(SG_SCHEMATIC, copy)

    changes = schematic.apply(sizing_path, copy)
    assert changes == [Change("MI1", before.devices["mi1"]["series"], series),
                       Change("XR0", before.resistor["r0_units"], units),
                       Change("XRDEG", before.resistor["degeneration_units"], degeneration)]
    assert copy.read_text() == draw.draw(sizing.load(sizing_path))

    netlist = xschem_netlist(copy, sizing_path, tmp_path / "xschem", "sg13g2")
    devices = parse(netlist.read_text())
    assert devices == parse(schematic.netlist(sizing.load(sizing_path)))
    assert devices["XMI1[0]"][0] == (f"i1s[{series - 1}]", "vdd", "i1deg", "vss")
    assert sum(name.startswith("XXRDEG[") for name in devices) == degeneration


@pytest.mark.parametrize("degeneration, message", [
    (1, r"\[resistor\] degeneration_units is 1, the bus XRDEG needs at least 2"),
    (0, r"no label i1s\[1:N\],vss"),
])
def test_sg13g2_apply_to_another_degeneration_fails(tmp_path, degeneration, message):
    case = sizing.load(SG_SIZING)
    sizing_path = sg13g2_copy(tmp_path, case.devices["mi1"]["series"], case.resistor["r0_units"], degeneration)
    copy = tmp_path / "meerkat_iref.sch"
    shutil.copyfile(SG_SCHEMATIC, copy)
    with pytest.raises(SchematicError, match=message):
        schematic.apply(sizing_path, copy)
    assert copy.read_bytes() == SG_SCHEMATIC.read_bytes()


def test_sky130_apply_with_degeneration_fails(tmp_path):
    copy = schematic_copy(tmp_path)
    with pytest.raises(SchematicError, match=r"no label i1s\[1:N\],i1deg"):
        schematic.apply(sizing_copy(tmp_path, extra="\ndegeneration_units = 3"), copy)
    assert copy.read_bytes() == SCHEMATIC.read_bytes()


def test_draw_command_writes_the_schematic(tmp_path):
    output = tmp_path / "meerkat_iref.sch"
    assert draw.main([str(SG_SIZING), "-o", str(output)]) == 0
    assert output.read_text() == SG_SCHEMATIC.read_text()


@pytest.mark.parametrize("sizing_name, message", [
    ("sky130", "kit 'sky130', draw.py draws sg13g2 only"),
    ("absent", "no such sizing file"),
])
def test_draw_command_fails_and_writes_nothing(tmp_path, capsys, sizing_name, message):
    path = SIZING if sizing_name == "sky130" else tmp_path / "absent.toml"
    output = tmp_path / "meerkat_iref.sch"
    assert draw.main([str(path), "-o", str(output)]) == 1
    assert message in capsys.readouterr().err
    assert not output.exists()
