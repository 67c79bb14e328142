<!-- ------------------------------------------------------------------------------
README.md    meerkat-bias overview and commands
------------------------------------------------------------------------------- -->

# meerkat-bias

meerkat-bias sizes trimmed current references for open PDKs and proves the
sizing on real blocks. Its first block is `meerkat_iref`, a 1 uA translinear
reference whose output is the geometric mean of a current that rises with
mobility and one that falls with it. A 5-bit resistor trim, set from one
measurement at 27 C, brings it to 1 uA. The SKY130 block (1.8 V) has an
xschem schematic, a Magic layout drawn from source and two benches; its
datasheet is `doc/iref_sky130.rst` and the review of its plan is
`doc/design_review.rst`.

The tool encodes the reference's equations in sympy and proves that
mobility cancels in its output (`meerkat-bias prove`, report in
`doc/mobility_proof.rst`). It sizes on gm/ID and resistor tables swept in
ngspice from the kits' own models (`meerkat-bias tables KIT`, described in
`doc/tables.rst`). The SG13G2 block, the mirror bank and the optimiser are
not built yet; `signoff/pending` lists every row and item that is still
open.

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
be on the path, with the kits under `PDK_ROOT` (default `/opt/pdk`).

The main job builds every netlist and layout, runs the project's own layout
checks and signs off:

    make signoff

The tests run with:

    make test

`.ci/run` does both, runs every sign-off configuration and prints
`signoff/pending`. The tests simulate with both kits, so `PDK_ROOT` must
hold sky130A and ihp-sg13g2.

The device tables of both kits are built into `build/tables` with the
command below (about 1.5 minutes on 8 cores). The tests need no full table,
since they read the small extracts in `tests/cases`, which `make extracts`
remakes after a kit update.

    make tables

`make bench` times the table build and the lookups; its report is written
to `build/bench/tables.txt`.

The package depends on NumPy, SciPy, sympy and the klayout module, all from
PyPI.

## 3 Layout of the repository

The folders are listed in the table below.

| Folder | Holds |
|---|---|
| `meerkat_bias/` | the Python package: kit facts, ngspice runs, equations, device tables, sizing files, trim calibration, bench post-processing, layout checks |
| `designs/sky130/iref/` | `sizing.toml` and the xschem schematic |
| `layout/sky130/` | the Magic Tcl layout generator |
| `benches/sky130/iref/` | ngspice benches that `signoff` runs |
| `signoff/` | sign-off configurations, locked limits and `pending` |
| `study/` | runs made outside CI, named in the documents |
| `tests/` | pytest; `cases/` written here, `fixtures/` from elsewhere, `faults/` planted patches |
| `doc/` | datasheets and the design review |
