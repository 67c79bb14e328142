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
nMOS load sinks. Every device is made of fingers of one size per polarity
and row, so each ratio is a count of fingers, and every output is cascoded.

* The input is a self-biased cascode. A string of res_high_po units runs from
  iin to the input unit's gate, and the cascode of the input unit takes its
  gate from a tap near the top of the string. iin then sits at the unit's
  VGS plus about 1 uA times 150 kOhm, near the reference's 0.7 V output
  voltage, and the unit keeps about 0.13 V of VDS.
* The two loads are four fingers each against the input's two, with their
  cascodes, whose gates share the input's tap. A load finger and its cascode
  share the 0.3 V at the low end of the load compliance.
* The tail path is an nMOS copy of four fingers into a pMOS diode of two,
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
     - 1 uA from the reference, at 0.63 V to 0.74 V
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
``meerkat_bias.bank_schematic`` types the schematic and its symbol out of it,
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
     - W/L of a finger (um)
     - Fingers
   * - input unit, its cascode
     - nfet_01v8
     - 12.5/7, 12.5/2.5
     - 2, 2
   * - tail nMOS copy, its cascodes
     - nfet_01v8
     - 12.5/7, 12.5/2.5
     - 4, 4
   * - load_a and load_b units, their cascodes
     - nfet_01v8
     - 12.5/7, 12.5/2.5
     - 4 and 4, 4 and 4
   * - pMOS diode side, its cascodes
     - pfet_01v8
     - 9.5/13, 21/0.75
     - 2, 2
   * - pMOS output, its cascodes
     - pfet_01v8
     - 9.5/13, 21/0.75
     - 4, 4
   * - input string
     - res_high_po_0p35
     - units of 18.3 um
     - 1 above the tap, 7 below
   * - dummies
     - sizes of their row
     -
     - 2 in each MOS row, 2 resistor units

The gate and resistor area is 3078 um2. The nMOS units run at a gm/ID of
about 21 /V at tt and 27 C, where the rout row at 0.3 V and 100 C sets them,
and the pMOS units at about 8.9 /V, in strong inversion, to keep their share
of the tail's mismatch small. Every nMOS device is drawn as fingers in
drain-sharing pairs, so that the unit row can be laid out about one centre.
The sizing keeps every SKY130 pMOS above 7 um wide, because the ff model of
the bin from 5 to 7 um wide and 8 to 20 um long stops on a negative Pclm,
which the sizing command's own ngspice check found on an earlier search.
The sizing report gives the tables' figures beside ngspice's at every
corner and temperature. The tables read rout low, which errs on the safe
side: 56 to 64 MOhm for the loads at 100 C, where ngspice gives 98 to
108 MOhm, and 62 to 84 MOhm for the tail, where ngspice gives 116 to
168 MOhm. For the same reason they read the errors at the range ends about
twice as large as ngspice does at 100 C.

4 Layout
========

``layout/sky130/mirrors.tcl`` draws the bank in Magic from the sizing, with
the primitives of ``layout/sky130/primitives.tcl`` that the reference's
generator uses, and writes ``build/gds/meerkat_mirrors.gds``. The block is
120 um wide, and its bounding box measures 9731 um2 in the signoff run of
section 5.1, against the 10000 um2 stretch row. It holds two cells.

* meerkat_mirrors_n, in a closed p-tap ring: the nMOS unit row at the
  bottom, the nMOS cascode row above it, and the input string beside the
  cascodes. The unit row holds the drain-sharing pairs in the order
  A B T I T B A (load_a, load_b, tail copy, input) with a dummy at each
  end, so every device's fingers have the row's centre as their centroid.
  The cascode row holds one island a pair, in the same mirrored order, with
  a dummy island at each end. A p-tap strip runs between the rows.
* meerkat_mirrors_p, in an n-well with an n-tap ring: the pMOS unit row
  (tail pairs either side of the diode pair, a dummy at each end) and the
  pMOS cascode islands, with an n-tap strip between them.

The unit rows face their cascode rows across a channel of m2 tracks for the
nodes between them (na, nb, nt and ni, or po and pd). Each cascode island is
moved along its row until none of its sources' m1 strips meets a unit
drain's strip in that channel. The outputs and gates run on m2 tracks above
the cascode rows, and m3 risers join the tracks of one net and the input
string's pads. The dummies' gates take their row's gate net, because a
dummy gate on the rail would put an li strap along the tap side of the row
that cuts the sources off their tap.

The layout's own checks run in ``make checks`` on 2026-12-25 and passed. The
guard-ring check found the p-tap ring of meerkat_mirrors_n closed around all
of its devices, and the common-centroid check
(``meerkat_bias.checks.centroid``, gate boxes against the GDS) found every
device of both unit rows on its array's centre, with a largest offset of
0.0000 um against the 0.005 um tolerance. The same check finds the
reference's quad with a largest offset of 0.0000 um.

5 Figures
=========

5.1 Extracted layout
--------------------

The figures below come from ``signoff run signoff/mirrors_sky130.toml`` on
2026-12-25, on Magic's extracted netlist (capacitance only). The run passed
DRC (the kit's KLayout deck and Magic's full rules), LVS with sizes and
extraction, met every binding row and the area row, and ended in SIGNOFF
PASS. The dc bench steps each output over its compliance range with the
others at mid range, and reads the error from an operating point and rout
from a 1 Hz AC point at every step. The figures at 0, 27 and 100 C are listed
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least error (%)
     - Largest error (%)
     - Least rout (MOhm)
     - iin (V)
   * - tt
     - -0.103, -0.079, -0.053
     - 0.133, 0.136, 0.141
     - 132.7, 141.7, 103.1
     - 0.715, 0.697, 0.652
   * - ss
     - -0.113, -0.088, -0.060
     - 0.142, 0.145, 0.151
     - 128.0, 133.2, 98.3
     - 0.725, 0.707, 0.662
   * - ff
     - -0.094, -0.071, -0.046
     - 0.125, 0.127, 0.132
     - 137.5, 148.7, 107.6
     - 0.705, 0.687, 0.642
   * - sf
     - -0.124, -0.096, -0.047
     - 0.137, 0.140, 0.146
     - 116.3, 127.2, 103.5
     - 0.688, 0.670, 0.625
   * - fs
     - -0.085, -0.064, -0.058
     - 0.129, 0.132, 0.137
     - 150.6, 140.8, 102.7
     - 0.742, 0.724, 0.679

At 100 C the least rout is that of a load at vload_lo (0.3 V) at every
corner; at 0 C, and at 27 C at ff and sf, it is the tail's at vtail_hi. The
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
     - 103.1
     - -0.053
     - 153.8
     - -0.030 to 0.053
   * - ss
     - 98.3
     - -0.060
     - 149.0
     - -0.035 to 0.051
   * - ff
     - 107.6
     - -0.046
     - 158.6
     - -0.026 to 0.055
   * - sf
     - 103.5
     - -0.047
     - 139.7
     - -0.042 to 0.052
   * - fs
     - 102.7
     - -0.058
     - 168.1
     - -0.020 to 0.055

The mc bench of the signoff run holds 30 fixed-seed mismatch samples at tt
and 27 C with the outputs at mid range. A second draw of 200 samples on the
extracted layout was made outside CI with ``signoff sim
signoff/mirrors_sky130.toml mc --samples 200 --seed 2``, and the sizing
command ran 200 samples on the typed netlist (seeds 20001 up), all on
2026-12-25. Their figures are listed below (design review R10).

.. list-table::
   :header-rows: 1

   * - Output
     - 30 extracted, mean +-3 sigma (%)
     - 30 extracted, mean and sigma (%)
     - 200 extracted, mean and sigma (%)
     - 200 typed netlist, mean and sigma (%)
   * - tail
     - -2.23 to 1.79
     - -0.222, 0.670
     - 0.024, 0.762
     - 0.056, 0.753
   * - load_a
     - -2.22 to 1.97
     - -0.124, 0.699
     - 0.055, 0.614
     - 0.183, 0.657
   * - load_b
     - -1.96 to 1.89
     - -0.039, 0.642
     - -0.020, 0.652
     - 0.126, 0.643

Over 200 extracted samples mean +-3 sigma lies between -2.26% and 2.31% on
the tail, the widest of the three. The bank draws 6.0 uA from vdd at tt and
27 C, 4 uA of it through the tail and 2.0 uA in the tail's nMOS copy
(idd_bias, 1.9997 to 2.0006 uA over every corner and temperature).

5.2 Schematic against extracted
-------------------------------

``signoff sim signoff/mirrors_sky130.toml dc mc --schematic`` ran the same
benches on the schematic on the same date. At every corner and temperature
the errors agree within 0.0001 points, rout within 0.09 MOhm and iin
within 0.1 mV, because the extracted netlist adds only capacitance and the
dc bench reads operating points and a 1 Hz AC point. The 30 schematic
mismatch samples give mean +-3 sigma from -2.74% to 2.47% on the tail,
-1.74% to 1.73% on load_a and -1.70% to 1.51% on load_b. They are other
draws than the extracted run's, since signoff numbers the devices of the
two netlists apart.

5.3 Not measured yet
--------------------

The project's own row vin (iin between 0.6 V and 0.8 V) and mc_load_b
stand beside the locked rows. Signoff ran every corner with typical
resistors, since no corner of the specification sets them. In runs of the
dc bench with the resistor corners set, made on 2026-12-25 in a copy of the
project on the first, hand-made sizing and not committed, iin spanned
0.612 V to 0.777 V, and at 1.62 V the tail's rout fell to 1.0 to 5.0 MOhm
at vtail_hi, because only 0.32 V of headroom is left, while its error stayed
within -1%. Those runs were not repeated on this sizing. Wire resistance is
not extracted.

6 Driven by the reference
=========================

``signoff run signoff/joined_sky130.toml``, the project's own configuration,
runs meerkat_iref's output into the bank's input on both extracted layouts,
at the five corners of the reference's specification with the bank's outputs
at mid compliance. The pair is calibrated at 27 C from the tail current over
its ratio of 4 at the nominal code (the reference's one-point calibration),
then swept from 0 C to 100 C at the code it was given. Its rows hold each
output within 2% of its ideal at 27 C, each output's box TC within 400
ppm/C, and the reference's output, the bank's input, within 0.1 V of 0.7 V.
The run of 2026-12-26 met every row and ended in SIGNOFF PASS. Its figures
are listed below; load_b reads as load_a at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Tail at 27 C (uA)
     - Loads at 27 C (uA)
     - Tail TC (ppm/C)
     - Load TC (ppm/C)
     - iin, 0 to 100 C (V)
   * - tt
     - 12
     - 4.009
     - 2.006
     - 160
     - 164
     - 0.650 to 0.716
   * - ss
     - 10
     - 4.014
     - 2.008
     - 90
     - 94
     - 0.661 to 0.726
   * - ff
     - 14
     - 3.992
     - 1.997
     - 243
     - 247
     - 0.638 to 0.706
   * - res_low
     - 20
     - 4.024
     - 2.014
     - 155
     - 160
     - 0.628 to 0.695
   * - res_high
     - 6
     - 4.019
     - 2.011
     - 160
     - 163
     - 0.672 to 0.737

The same run ramps the supply from 0 to 1.8 V in 1 us and in 10 us at 0 C
and 100 C at the nominal code, and times the tail current's entry into 10%
of its final value by the t90 rule of the reference's start-up rows: 15.6
to 31.4 us at every corner, against the reference's own limit of 50 us.
