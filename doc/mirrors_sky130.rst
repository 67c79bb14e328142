.. ----------------------------------------------------------------------------
.. mirrors_sky130.rst    meerkat_mirrors datasheet, SKY130
.. ----------------------------------------------------------------------------

=============================================
meerkat_mirrors, bias mirror bank, SKY130
=============================================

1 Description
=============

meerkat_mirrors copies the reference's 1 uA into the bias currents of a
PMOS-input biopotential amplifier: one 4 uA pMOS tail source and two 2 uA
nMOS load sinks. Every device is a unit of one size per polarity, so each
ratio is a count of units, and every output is cascoded.

* The input is a self-biased cascode. A string of res_high_po units runs from
  iin to the input unit's gate, and the cascode of the input unit takes its
  gate from a tap near the top of the string. iin then sits at the unit's
  VGS plus about 1 uA times 170 kOhm, near the reference's 0.7 V output
  voltage, and the unit keeps about 0.15 V of VDS.
* The two loads are two units each with their cascodes, whose gates share
  the input's tap. A load unit and its cascode share the 0.3 V at the low
  end of the load compliance.
* The tail path is an nMOS copy of two units into a pMOS diode of two units,
  mirrored 4:2 into the tail output. Each pMOS cascode is a wide, short
  device with its gate on the mirror gate.

The plan (architecture of the mirror bank, section 3.2) gave the loads a
separate wide-swing cascode bias branch and the tail a separately biased
pMOS cascode. The tap on the input string and the self-cascoded pMOS save
that branch's supply current. Both changes are listed in the design review
(``doc/design_review.rst``, section 7).

2 Ports
=======

The block's ports are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.8 V
   * - vss
     - ground
     - ground and substrate tie
   * - iin
     - input
     - 1 uA from the reference, at 0.64 V to 0.76 V
   * - tail
     - output
     - sources 4 uA, compliance 0.3 V to 1.3 V
   * - load_a, load_b
     - output
     - sink 2 uA each, compliance 0.3 V to 1.4 V

3 Sizing
========

The sizing is written by ``meerkat-bias size sky130 mirrors`` from
``designs/sky130/mirrors/template.toml`` into
``designs/sky130/mirrors/sizing.toml``, with its report in
``doc/sizing_mirrors_sky130.rst``.
``designs/sky130/mirrors/write_schematic.py`` types the schematic out of it,
and a test holds the two together. The tool solves the bank on the device
tables under the current-mirror paper's relations (Effect of MOSFET aspect
ratio on current mirror using different current sources, section 2,
equations 1 to 5), with lambda taken as each device's own gds/ID, and picks
the least gate and resistor area that keeps every output within 1.8% at
both ends of its range and above 55 MOhm at every corner and at 0, 27 and
100 C. It also holds iin within 0.08 V of 0.7 V, the mismatch band of each
output (mean plus 1.2 times 3 sigma) within 3%, and the shares of the 2%
and of the TC limit that the reference leaves (design review R10 to R12).
The sizes are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Group
     - Model
     - W/L (um)
     - Units
   * - input unit, its cascode
     - nfet_01v8
     - 26/7, 26/1
     - 1, 1
   * - tail nMOS copy, its cascodes
     - nfet_01v8
     - 26/7, 26/1
     - 2, 2
   * - load_a and load_b units, their cascodes
     - nfet_01v8
     - 26/7, 26/1
     - 2 and 2, 2 and 2
   * - pMOS diode side, its cascodes
     - pfet_01v8
     - 8.5/16, 22/0.75
     - 2, 2
   * - pMOS output, its cascodes
     - pfet_01v8
     - 8.5/16, 22/0.75
     - 4, 4
   * - input string
     - res_high_po_0p35
     - units of 18.3 um
     - 2 above the tap, 7 below
   * - dummies
     - unit sizes
     -
     - 2 nMOS, 2 pMOS, 2 resistor units

The gate and resistor area is 3077 um2, against 3915 um2 for the first
sizing, which was made by hand. The nMOS units run at a gm/ID of about
21 /V at 27 C, where the rout row at 0.3 V and 100 C sets them, and the
pMOS units at about 7.8 /V, in strong inversion, to keep their share of the
tail's mismatch small. The pMOS cascodes stay below 2 um, because the kit's
2 um bin warns of a negative Eta0 at ss. The sizing report gives the
tables' figures beside ngspice's at every corner and temperature. The
tables read the errors within 0.1 points and rout low, which errs on the
safe side: 56 to 60 MOhm for the loads at 100 C, where ngspice gives 101 to
107 MOhm, and 60 to 99 MOhm for the tail, where ngspice gives 127 to
167 MOhm.

4 Figures
=========

4.1 Schematic
-------------

No layout exists yet, so ``signoff run signoff/mirrors_sky130.toml`` holds
the schematic to every row (its ROW/schematic items) and the rows
themselves stand on ``signoff/pending``. The run of 2026-12-25 on this
sizing ended in SIGNOFF OPEN for that reason alone, with every row met on
the schematic. The dc bench steps each output over its compliance range
with the others at mid range, and reads the error from an operating point
and rout from a 1 Hz AC point at every step. The figures at 0, 27 and 100 C
are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least error (%)
     - Largest error (%)
     - Least rout (MOhm)
     - iin (V)
   * - tt
     - -0.101, -0.079, -0.051
     - 0.124, 0.126, 0.129
     - 143.1, 137.2, 104.2
     - 0.732, 0.714, 0.669
   * - ss
     - -0.111, -0.088, -0.058
     - 0.131, 0.132, 0.136
     - 138.7, 130.5, 100.7
     - 0.741, 0.723, 0.678
   * - ff
     - -0.092, -0.072, -0.046
     - 0.119, 0.120, 0.122
     - 147.6, 143.3, 107.0
     - 0.723, 0.705, 0.661
   * - sf
     - -0.119, -0.095, -0.046
     - 0.127, 0.128, 0.131
     - 127.0, 135.6, 105.2
     - 0.705, 0.687, 0.643
   * - fs
     - -0.086, -0.066, -0.057
     - 0.122, 0.124, 0.127
     - 145.4, 135.2, 103.2
     - 0.758, 0.740, 0.696

The least rout is that of a load at vload_lo (0.3 V) in every case. The
loads at vload_lo and 100 C, where the rout row binds (design review R9),
are listed below with the tail's figures at 100 C, from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load rout at 0.3 V (MOhm)
     - Load error at 0.3 V (%)
     - Tail least rout (MOhm)
     - Tail error (%)
   * - tt
     - 104.2
     - -0.051
     - 144.8
     - -0.036 to 0.040
   * - ss
     - 100.7
     - -0.058
     - 141.3
     - -0.041 to 0.037
   * - ff
     - 107.0
     - -0.046
     - 148.2
     - -0.030 to 0.043
   * - sf
     - 105.2
     - -0.045
     - 134.5
     - -0.046 to 0.038
   * - fs
     - 103.2
     - -0.057
     - 154.6
     - -0.026 to 0.042

The mc bench ran 30 fixed-seed mismatch samples at tt and 27 C with the
outputs at mid range. Its figures, and those of the 200 samples that the
sizing command ran on the typed netlist (seeds 20001 up, same date), are
listed below (design review R10).

.. list-table::
   :header-rows: 1

   * - Output
     - 30 samples, mean +-3 sigma (%)
     - 30 samples, mean and sigma (%)
     - 200 samples, mean and sigma (%)
   * - tail
     - -2.39 to 2.07
     - -0.160, 0.743
     - 0.008, 0.761
   * - load_a
     - -2.42 to 2.46
     - 0.021, 0.812
     - 0.103, 0.630
   * - load_b
     - -2.22 to 2.14
     - -0.041, 0.725
     - 0.139, 0.642

The 30-sample sigma of load_a lies 29% above its 200-sample sigma, twice the
13% scatter of a 30-sample sigma, which the 1.2 factor of the sizing covers.
The bank draws 6.0 uA from vdd, 4 uA of it through the tail and 2.0 uA in
the tail's nMOS copy (idd_bias, 1.9996 to 2.0005 uA).

4.2 Not measured yet
--------------------

The layout, and with it every row on the extracted netlist and the area
row, do not exist yet. The project's own row vin (iin between 0.6 V and
0.8 V) and mc_load_b stand beside the locked rows. Signoff ran every corner
with typical resistors, since no corner of the specification sets them. In
runs of the dc bench with the resistor corners set, made on 2026-12-25 in a
copy of the project on the first, hand-made sizing and not committed, iin
spanned 0.612 V to 0.777 V, and at 1.62 V the tail's rout fell to 1.0 to
5.0 MOhm at vtail_hi, because only 0.32 V of headroom is left, while its
error stayed within -1%. Those runs were not repeated on this sizing.
