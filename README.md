<!-- ------------------------------------------------------------------------------
README.md    meerkat-bias overview and commands
------------------------------------------------------------------------------- -->

# meerkat-bias

meerkat-bias sizes trimmed current references for open PDKs and proves the
sizing on real blocks. Its first block is `meerkat_iref`, a 1 uA translinear
reference whose output is the geometric mean of a current that rises with
mobility and one that falls with it. A 5-bit resistor trim, set from one
measurement at 27 C, brings it to 1 uA. The SKY130 block (1.8 V) has an
xschem schematic, a Magic layout drawn from source and benches for the
trim, supply, temperature coefficient, mismatch and start-up rows; its datasheet is
`doc/iref_sky130.rst` and the review of its plan is `doc/design_review.rst`.
The SG13G2 block (1.2 V) has the same schematic topology, apart from the
node that the start-up senses, a layout placed from the kit's SG13_dev
PCells by a KLayout Python generator and the same benches
(`doc/iref_sg13g2.rst`). The SKY130 mirror bank `meerkat_mirrors`,
which copies the reference's 1 uA into a 4 uA tail and two 2 uA loads, is
sized by the tool and has its schematic, a Magic layout with common-centroid
unit rows and its benches (`doc/mirrors_sky130.rst`). The SG13G2 bank
regulates its cascodes and has its schematic, a layout placed from the kit's
PCells by a KLayout Python generator and its benches (`doc/mirrors_sg13g2.rst`);
`python3 -m meerkat_bias.regulation sg13g2 -o study/sg13g2/mirrors/regulation.txt`
gives the phase margin of its regulation loops. The project's own
configurations `signoff/joined_sky130.toml` and `signoff/joined_sg13g2.toml`
run the reference's output into the bank's input and hold the trimmed
outputs, their TC, the bank's input voltage and the pair's start-up.

Each block also has a CACE datasheet (`designs/KIT/iref/cace/meerkat_iref.yaml`)
with xschem testbenches beside it, which CACE runs and which `meerkat-bias
run` runs in plain ngspice with the same figures (section 5 of each
block's datasheet).

The tool encodes the reference's equations in sympy and proves that
mobility cancels in its output (`meerkat-bias prove`, report in
`doc/mobility_proof.rst`). It sizes on gm/ID and resistor tables swept in
ngspice from the kits' own models (`meerkat-bias tables KIT`, described in
`doc/tables.rst`). It solves the reference on those tables and picks the
I1 stack, the resistor units and the nominal trim code for the least
worst-corner drift, with the trim rows held at 0, 27 and 100 C
(`meerkat-bias size KIT iref`, reports in
`doc/sizing_sky130.rst` and `doc/sizing_sg13g2.rst`). It sizes the mirror
bank for the least area that meets the bank's rows at both ends of every
compliance range, at every corner and temperature, and its mismatch band
(`meerkat-bias size KIT mirrors`, reports in `doc/sizing_mirrors_sky130.rst`
and `doc/sizing_mirrors_sg13g2.rst`), on the bank model of
`meerkat_bias.mirrors` and the kits' mismatch fits (`meerkat_bias.mismatch`,
`make mismatch-extracts`). `signoff/pending` lists every row and item that
is still open.

## 1 Sign-off

The project's sign-off is the `signoff` command installed on the machine
(`signoff help`). It runs the kit's DRC and LVS, extracts the layout and
runs the benches on the extracted netlist at every corner of the locked
specification (`signoff/*.limits.toml`, copies of the lock that are never
edited). Only a run whose last line is `SIGNOFF PASS` is signed off. A run
that ends in `SIGNOFF OPEN` has failed only on items of `signoff/pending`,
and no release is made while that list holds a row.

## 2 Commands

Both commands install what they need into `build/venv` from a fresh clone.
The kit tools (xschem, Magic, ngspice, netgen, KLayout) and `signoff` must
be on the path, with the kits under `PDK_ROOT` (default `/opt/pdk`). The
SG13G2 layout generator runs the kit's PCells in the Python that
`PYTHON_EXE` names (default `/opt/eda/bin/python3`), which must have the
klayout module.

The main job builds every netlist and layout, runs the project's own layout
checks (the guard ring of both quads and of the SKY130 bank's nMOS cell, the
common centroid of the SKY130 quad and of the bank's unit rows, and on SG13G2
the LU.b and wide-metal spacing measurements of `doc/sg13g2_rules.rst`) and
signs off:

    make signoff

The tests run with:

    make test

The CACE datasheets are run in CACE and in `meerkat-bias run`, at tt and
ss, and every figure is compared, with the runner's tc_box at tt also
held against the signoff tc bench on the schematic:

    make cace-compare

`.ci/run` does all three, runs every sign-off configuration and prints
`signoff/pending`. The tests simulate with both kits, so `PDK_ROOT` must
hold sky130A and ihp-sg13g2.

The device tables of both kits are built into `build/tables` with the
command below (about 7 minutes on 8 cores). The tests need no full table,
since they read the small extracts in `tests/cases`, which `make extracts`
remakes after a kit update.

    make tables

`make bench` times the table build and the lookups, and the optimiser on
the tables against the same search run in ngspice; its reports are written
to `build/bench/tables.txt` and `build/bench/optimiser.txt`.

A block is sized from the fixed sizes in `designs/KIT/iref/template.toml`
with the command below, which needs the tables and takes a few minutes. It
writes `designs/KIT/iref/sizing.toml` and the sizing report, and simulates
the chosen sizing at every corner. On SG13G2 it also holds the block area
against the 0.02 mm2 stretch row: before the search it draws the template's
layout at every rppd unit width and at a grid of loop lengths, in the Python
that `PYTHON_EXE` names. `meerkat-bias apply` then sets the bus
widths of the schematic that follow the sizing's device and unit counts;
the layout generator reads the sizing file directly.

    meerkat-bias size sky130 iref
    meerkat-bias apply designs/sky130/iref/sizing.toml

The SG13G2 schematic is written by `designs/sg13g2/iref/draw.py` from the
topology in `meerkat_bias/schematic.py` and the sizing's counts, with the
command below. After a new sizing it gives the file that `meerkat-bias
apply` would, and it also draws a source degeneration that the sizing adds,
removes or cuts to one unit, which apply refuses.

    build/venv/bin/python designs/sg13g2/iref/draw.py

The mirror bank is sized from `designs/KIT/mirrors/template.toml` with
the command below, which writes `designs/KIT/mirrors/sizing.toml` and the
sizing report. It first simulates the reference's own sizing for the share
of the 2% and of the TC limit that the reference leaves the bank, and after
the search it runs the bank's dc bench at every corner and temperature and
200 mismatch samples of its mc bench. On SKY130 the schematic is then typed
out from the sizing.

    meerkat-bias size sky130 mirrors
    build/venv/bin/python -m meerkat_bias.bank_schematic designs/sky130/mirrors/sizing.toml

A datasheet runs in CACE or in the project's plain-ngspice runner, which
reads the same file and prints each figure with its limit, its worst
corner and pass or fail. Both need `make netlists` first, for the sizes,
the trim law and the corner library that the testbenches include.

    build/venv/bin/cace designs/sky130/iref/cace/meerkat_iref.yaml -s schematic
    meerkat-bias run designs/sky130/iref/cace/meerkat_iref.yaml

`make cace-study` compares the two at every corner of both kits and writes
the tables to `study/KIT/iref/cace_compare.txt`.

Three studies run outside CI, on the extracted layouts. `study/tc/run` gives
the box TC at every trim code and over 60 mismatch samples at each corner
(`study/KIT/iref/tc_codes.txt`, `tc_mismatch.txt`, and the plots
`doc/tc_codes_KIT.png`). `study/crossings/run` gives the trim, TC and supply
figures of every MOS corner against every resistor corner at the nominal
supply and 10% either side (`study/KIT/iref/crossings.txt`).
`study/outage/run` gives the start-up time after supply outages of 5 us to
100 us at every corner (`study/KIT/iref/outage.txt`).

Each reference configuration also plants the faults of its datasheet
(`tests/faults/trim_segment_KIT.patch` and `startup_open_KIT.patch`, and on
SG13G2 `m13_m15_sg13g2.patch`), which `signoff run` applies to a copy of the
project and must see caught by the trim_step, startup_zero and tc_box rows.
`python3 -m meerkat_bias.m15_study KIT -o study/KIT/iref/m15_width.txt`
gives the trimmed TC against the width of M15. The start-up plots of the
datasheets are drawn from the waveforms that a signoff run leaves:

    build/venv/bin/python -m meerkat_bias.plots sky130 build/signoff/iref_sky130/spec -o doc/startup_sky130.png

The package depends on NumPy, SciPy, sympy, PyYAML, matplotlib (for the
start-up plots), the klayout module and CACE 2.13.0, the newest release that
PyPI serves, all from PyPI. CACE brings Flask and ciel with it; only its
command line is used.

## 3 Layout of the repository

The folders are listed in the table below.

| Folder | Holds |
|---|---|
| `meerkat_bias/` | the Python package: kit facts, ngspice runs, equations, device tables, the reference on tables, the optimiser, sizing files and the schematic, trim calibration, bench post-processing, the CACE datasheet runner and its comparison with CACE, layout checks, start-up plots |
| `designs/sky130/iref/` | `template.toml`, the generated `sizing.toml`, the xschem schematic and its `xschemrc` |
| `designs/sg13g2/iref/` | `template.toml`, the generated `sizing.toml`, the xschem schematic, its `xschemrc` and `draw.py`, which writes the schematic |
| `designs/KIT/iref/cace/` | the CACE datasheet and its xschem testbenches |
| `layout/sky130/` | the Magic Tcl layout generators of the reference and the bank |
| `layout/sg13g2/` | the KLayout Python layout generator, which places SG13_dev PCells |
| `benches/iref/` | templates of the ngspice benches that `signoff` runs, filled in for each kit by `make netlists` into `build/KIT/iref/benches/` |
| `benches/KIT/iref/` | the on-state `.nodeset` line and the zero-current `.ic` line of each kit, which the benches take |
| `benches/common/` | the control lines that the signoff benches and the CACE testbenches include: trim bits, code sweep, calibration, trim figures, trimmed TC, line sensitivity and start-up time |
| `signoff/` | sign-off configurations, locked limits and `pending` |
| `study/` | runs made outside CI, named in the documents |
| `tests/` | pytest; `cases/` written here, `fixtures/` from elsewhere, `faults/` planted patches |
| `doc/` | datasheets and the design review |
