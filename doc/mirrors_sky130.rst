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
  VGS plus about 1 uA times 180 kOhm, near the reference's 0.7 V output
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
     - 1 uA from the reference, at 0.64 V to 0.75 V
   * - tail
     - output
     - sources 4 uA, compliance 0.3 V to 1.3 V
   * - load_a, load_b
     - output
     - sink 2 uA each, compliance 0.3 V to 1.4 V

3 Sizing
========

The first sizing was made by hand calculation and ngspice and is kept in
``designs/sky130/mirrors/sizing.toml``. ``designs/sky130/mirrors/write_schematic.py``
types the schematic out of it, and a test holds the two together. The
sizing tool's bank model (``meerkat_bias.mirrors``) holds the current-mirror
paper's relations on the device tables (Effect of MOSFET aspect ratio on
current mirror using different current sources, section 2, equations 1 to 5)
and solves the input branch and the nMOS outputs of this sizing on them. At
tt and 100 C it gives iin at 0.676 V against ngspice's 0.664 V, and load_a's
error at 0.3 V and 1.4 V as -0.040% and +0.099% against -0.039% and +0.103%
(full tables, 2026-12-25), but it does not yet size the bank. The sizes are
listed in the table below.

.. list-table::
   :header-rows: 1

   * - Group
     - Model
     - W/L (um)
     - Units
   * - input unit, its cascode
     - nfet_01v8
     - 30/7.5, 30/2
     - 1, 1
   * - tail nMOS copy, its cascodes
     - nfet_01v8
     - 30/7.5, 30/2
     - 2, 2
   * - load_a and load_b units, their cascodes
     - nfet_01v8
     - 30/7.5, 30/2
     - 2 and 2, 2 and 2
   * - pMOS diode side, its cascodes
     - pfet_01v8
     - 8/20, 20/1
     - 2, 2
   * - pMOS output, its cascodes
     - pfet_01v8
     - 8/20, 20/1
     - 4, 4
   * - input string
     - res_high_po_0p35
     - units of 18.3 um
     - 1 above the tap, 8 below
   * - dummies
     - unit sizes
     -
     - 2 nMOS, 2 pMOS, 2 resistor units

The nMOS units run at a gm/ID of about 21.7 /V at 27 C, where the rout row
at 0.3 V and 100 C sets them. Each has 225 um2 of gate, which keeps the 1:2
loads near 0.55% of one-sigma mismatch. The pMOS units run in strong
inversion (gm/ID about 6.8 /V) to keep their share of the tail's mismatch
small. The pMOS cascodes are 1 um long, because the kit's 2 um bin warns of
a negative Eta0 at ss.

4 Figures
=========

4.1 Schematic
-------------

No layout exists yet, so ``signoff run signoff/mirrors_sky130.toml`` holds
the schematic to every row (its ROW/schematic items) and the rows
themselves stand on ``signoff/pending``. The run of 2026-12-25 ended in
SIGNOFF OPEN for that reason alone, with every row met on the schematic.
The dc bench steps each output over its compliance range with the others
at mid range, and reads the error from an operating point and rout from a
1 Hz AC point at every step. The figures at 0, 27 and 100 C are listed
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least error (%)
     - Largest error (%)
     - Least rout (MOhm)
     - iin (V)
   * - tt
     - -0.096, -0.080, -0.050
     - 0.107, 0.106, 0.103
     - 139.3, 137.3, 108.4
     - 0.727, 0.709, 0.664
   * - ss
     - -0.103, -0.087, -0.054
     - 0.112, 0.111, 0.108
     - 136.3, 134.3, 106.1
     - 0.737, 0.719, 0.673
   * - ff
     - -0.089, -0.074, -0.046
     - 0.102, 0.101, 0.098
     - 142.3, 140.3, 110.7
     - 0.718, 0.700, 0.655
   * - sf
     - -0.109, -0.092, -0.058
     - 0.110, 0.109, 0.106
     - 128.1, 127.2, 102.8
     - 0.701, 0.683, 0.638
   * - fs
     - -0.084, -0.070, -0.044
     - 0.104, 0.103, 0.100
     - 151.3, 147.9, 114.0
     - 0.754, 0.736, 0.690

The least rout is that of a load at vload_lo (0.3 V) in every case, and it
stays above 102 MOhm at 100 C. The mc bench ran 30 fixed-seed mismatch
samples at tt with the outputs at mid range: mean +-3 sigma lay between
-2.13% and +1.84% on the tail, -2.19% and +2.22% on load_a and -2.01% and
+1.93% on load_b. Over 300 samples (``signoff sim signoff/mirrors_sky130.toml
mc --schematic --samples 300``, same date) sigma was 0.59%, 0.63% and 0.61%.
The bank draws 6.0 uA from vdd, 4 uA of it through the tail and 2.0 uA in
the tail's nMOS copy.

4.2 Not measured yet
--------------------

The layout, and with it every row on the extracted netlist and the area
row, do not exist yet. The project's own row vin (iin between 0.6 V and
0.8 V) and mc_load_b stand beside the locked rows. Signoff ran every corner
with typical resistors, since no corner of the specification sets them. In
runs of the dc bench with the resistor corners set, made on 2026-12-25 in a
copy of the project and not committed, iin spanned 0.612 V to 0.777 V, 12 mV
inside the vin row at sf, low resistors and 100 C. In the same runs at
1.62 V the tail's rout fell to 1.0 to 5.0 MOhm at vtail_hi, because only
0.32 V of headroom is left, while its error stayed within -1%.
