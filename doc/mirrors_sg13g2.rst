.. ----------------------------------------------------------------------------
.. mirrors_sg13g2.rst    meerkat_mirrors datasheet, SG13G2
.. ----------------------------------------------------------------------------

=============================================
meerkat_mirrors, bias mirror bank, SG13G2
=============================================

1 Description
=============

meerkat_mirrors copies the reference's 1 uA into the bias currents of a
PMOS-input biopotential amplifier on a 1.2 V supply: one 4 uA pMOS tail
source and two 2 uA nMOS load sinks. It has the SKY130 bank's mirrors
(``doc/mirrors_sky130.rst``), with every cascode but the input's regulated,
because on this kit a plain cascode misses the 50 MOhm rout row at the low
end of the load range and at the high end of the tail range (design review
R9).

* The input is the self-biased cascode of the SKY130 bank: a string of rppd
  units from iin to the input unit's gate, tapped at cg for the input
  cascode's gate. It sets the input unit's drain ni.
* The tail copy and the two loads are units of the input's size under
  cascodes whose gates are driven by five-transistor amplifiers, one for
  each. Each amplifier's pMOS pair compares its unit's drain with ni, so
  every nMOS unit works at the input unit's VDS. A pMOS gate capacitor on
  each amplifier's output sets the loop's dominant pole.
* The pMOS diode and the tail output are units under wide, short cascodes,
  each driven by a one-transistor amplifier (a wide pMOS whose gate is on the
  unit's drain, loaded by a 25 nA sink from ng). Both units then work at the
  same small VSD, so the tail keeps its cascode's headroom at vtail_hi.

The regulators draw 3.0 to 3.4 uA of supply current beside the tail's nMOS
copy (section 5.1).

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
     - 1.2 V
   * - vss
     - ground
     - ground and substrate tie
   * - iin
     - input
     - 1 uA from the reference, at 0.37 V to 0.47 V
   * - tail
     - output
     - sources 4 uA, compliance 0.15 V to 0.8 V
   * - load_a, load_b
     - output
     - sink 2 uA each, compliance 0.3 V to 0.95 V

3 Sizing
========

The sizing is kept in ``designs/sg13g2/mirrors/sizing.toml`` and
``meerkat_bias.bank_schematic`` types the schematic and its symbol out of it.
The units and the input string come from ``meerkat-bias size sg13g2
mirrors``, whose report (``doc/sizing_mirrors_sg13g2.rst``) shows the plain
cascodes missing the rout row (7.7 to 29.0 MOhm at the loads' low end in
ngspice) and predicts the gain that a regulating stage reaches. The tool
does not size the regulators, so they and the pMOS cascodes were sized by
hand in ngspice on 2026-12-25. The sizes are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Group
     - Model
     - W/L of a finger (um)
     - Fingers
   * - nMOS units: input, copy, load_a, load_b
     - sg13_lv_nmos
     - 3/14.5
     - 2, 4, 4, 4
   * - nMOS cascodes
     - sg13_lv_nmos
     - 3/1
     - as their units
   * - pMOS units: diode side, tail
     - sg13_lv_pmos
     - 7/8
     - 2, 4
   * - pMOS cascodes
     - sg13_lv_pmos
     - 30/1
     - 2, 4
   * - pMOS cascode amplifiers, their sinks
     - sg13_lv_pmos, sg13_lv_nmos
     - 40/0.5, 0.15/14.5
     - 4 each, 1 each
   * - nMOS cascode amplifiers: pair, mirror, tail, capacitor
     - sg13_lv_pmos, sg13_lv_nmos
     - 4/2, 1/4, 7/8, 8/8
     - 2, 2, 1, 1 each
   * - input string
     - rppd
     - units of 0.5 by 20 um
     - 3 above the tap, 10 below
   * - dummies
     - sizes of their row
     -
     - 2 in each MOS row, 2 resistor units

The units run in strong inversion, so that iin stays within 0.1 V of the
reference's 0.4 V over every corner and temperature (the vin row).

4 Layout
========

``layout/sg13g2/mirrors.py`` places the bank from the kit's SG13_dev PCells
with the helpers of the reference's generator (``layout/sg13g2/iref.py``)
and writes ``build/gds/sg13g2/meerkat_mirrors.gds``. Every finger of the
sizing is a PCell of its own. The nMOS rows sit in a closed p-tap ring: the
unit row (mdn A B T I T B A mdn, one drain-sharing pair a letter), the
cascode pairs and a row for the regulators' nMOS devices. The pMOS unit row
(mdp O D O mdp) has an n-well of its own, and the pMOS cascodes, the
regulators' pMOS devices and the cascode amplifiers share a second n-well,
with the rppd string between the two wells. pMOS rows taller than 15 um get
n-tap columns, to keep every point within the latch-up distance. The nets
that the benches' node sets name are labelled, so they keep their names in
the extracted netlist.

The block's bounding box measures 22516 um2 (about 250 um by 90 um) in the
signoff run of section 5.1, which misses the 10000 um2 stretch row by more
than twice. The nMOS unit row, 16 fingers 14.5 um long in one line, sets
the width. The layout's own checks passed in ``make checks`` on 2026-12-25:
the p-tap ring is closed around the nMOS cell (0.400 um wide), the SG13G2
rule measurements leave 16.1 um of LU.b margin and 0.36 um of wide-metal
margin, and both unit rows are common centroid with a largest offset of
0.0000 um.

5 Figures
=========

5.1 Extracted layout
--------------------

The figures below come from ``signoff run signoff/mirrors_sg13g2.toml`` on
2026-12-25 on the extracted netlist (capacitance only). The run passed DRC
(the kit's KLayout deck), LVS with sizes and extraction, met every binding
row and ended in SIGNOFF PASS, with the area row missed as a stretch row.
The decks are the SKY130 bank's, with the node sets of
``benches/sg13g2/mirrors/nodeset.sp`` after the title. Without them some of
the dc bench's operating points settled with the regulators off their loop
and read errors of up to 3.8%. The figures at 0, 27 and 100 C are listed
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least error (%)
     - Largest error (%)
     - Least rout (MOhm)
     - iin (V)
   * - tt
     - -0.159, -0.168, -0.196
     - -0.116, -0.121, -0.132
     - 627.0, 537.1, 260.6
     - 0.441, 0.431, 0.402
   * - ss
     - -0.202, -0.212, -0.234
     - -0.146, -0.149, -0.152
     - 400.3, 358.2, 222.7
     - 0.473, 0.463, 0.435
   * - ff
     - -0.186, -0.202, -0.258
     - -0.119, -0.125, -0.131
     - 841.0, 705.2, 210.2
     - 0.410, 0.400, 0.371
   * - sf
     - -0.183, -0.191, -0.213
     - -0.126, -0.128, -0.111
     - 451.4, 394.4, 215.6
     - 0.457, 0.447, 0.418
   * - fs
     - -0.150, -0.160, -0.208
     - -0.117, -0.125, -0.153
     - 619.9, 673.4, 291.3
     - 0.426, 0.416, 0.387

The loads at vload_lo (0.3 V) and 100 C, where the plain cascode failed
(design review R9), are listed below with the tail's figures at 100 C, from
the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load rout at 0.3 V (MOhm)
     - Load error at 0.3 V (%)
     - Tail least rout (MOhm)
     - Tail error (%)
   * - tt
     - 260.6
     - -0.195
     - 397.4
     - -0.196 to -0.158
   * - ss
     - 222.7
     - -0.234
     - 478.1
     - -0.203 to -0.171
   * - ff
     - 267.5
     - -0.189
     - 210.2
     - -0.258 to -0.192
   * - sf
     - 215.6
     - -0.189
     - 233.7
     - -0.213 to -0.153
   * - fs
     - 291.3
     - -0.208
     - 465.9
     - -0.201 to -0.168

The mc bench ran 30 fixed-seed mismatch samples at tt and 27 C with the
outputs at mid range (design review R10). Their figures are listed below.

.. list-table::
   :header-rows: 1

   * - Output
     - Mean +-3 sigma (%)
     - Mean and sigma (%)
   * - tail
     - -2.23 to 2.46
     - 0.113, 0.782
   * - load_a
     - -2.19 to 2.00
     - -0.095, 0.698
   * - load_b
     - -1.75 to 1.78
     - 0.018, 0.589

The bank draws 5.04 to 5.41 uA from vdd besides the tail's 4 uA (idd_bias):
2 uA in the tail's nMOS copy and the rest in the regulators.

5.2 Schematic against extracted
-------------------------------

The same benches ran on the schematic on the same date, before the layout
existed. The errors and iin agree within 0.007 points and 1 mV, the loads'
rout at vload_lo within 0.2 MOhm, and the tail's least rout rose from 165.6
to 210.2 MOhm at ff and 100 C, from 187.5 to 233.7 MOhm at sf and 100 C and
from 591.3 to 619.9 MOhm at fs and 0 C on the extracted netlist. The schematic's 30 mismatch samples gave mean
+-3 sigma from -2.70% to 1.85% over the three outputs; they are other draws
than the extracted run's.

5.3 Regulation loops
--------------------

``python3 -m meerkat_bias.regulation sg13g2 -o
study/sg13g2/mirrors/regulation.txt`` breaks each of the five loops in turn
at its amplifier's input with a 1 GH inductor, so the operating point is the
closed loop's, injects through a 1 F capacitor and reads the loop gain
-v(sensed node)/v(amplifier input) from 1 Hz to 10 GHz on the typed netlist
of the sizing. Each load is held at vload_lo and the tail at vtail_hi, where
their cascodes have the least headroom. The least phase margin at every
corner, over 0, 27 and 100 C, from the run of 2026-12-25 is listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loads, a and b (deg)
     - Copy, c (deg)
     - Tail, t (deg)
     - Diode, d (deg)
   * - tt
     - 88
     - 88
     - 83
     - 78
   * - ss
     - 87
     - 87
     - 84
     - 78
   * - ff
     - 88
     - 88
     - 82
     - 76
   * - sf
     - 88
     - 88
     - 83
     - 77
   * - fs
     - 88
     - 88
     - 83
     - 78

The five-transistor loops have 28.0 to 30.8 dB of gain at low frequency and
cross over at 1.3 to 1.7 MHz; the pMOS cascode loops have 37.3 to 45.5 dB.
The least margin over all 75 loops is 76.2 degrees (the diode's loop at ff
and 100 C). A second-order loop with 76 degrees of margin has no overshoot
to speak of, so the regulators settle without ringing. No transient step
was run, and the loops were not run on the extracted netlist. Without the
gate capacitors the five-transistor loops had 31 to 34 degrees.

5.4 Driven by the reference
---------------------------

``signoff run signoff/joined_sg13g2.toml``, the project's own configuration,
runs meerkat_iref's output into the bank's input on both extracted layouts
at the five corners of the reference's specification, as on SKY130
(``doc/mirrors_sky130.rst`` section 6). The run of 2026-12-25 met every row
and ended in SIGNOFF PASS. Its figures are listed below; load_b reads as
load_a at every corner.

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
     - 11
     - 4.023
     - 2.012
     - 127
     - 128
     - 0.402 to 0.443
   * - ss
     - 6
     - 4.005
     - 2.003
     - 188
     - 189
     - 0.432 to 0.474
   * - ff
     - 14
     - 3.993
     - 1.998
     - 285
     - 284
     - 0.373 to 0.413
   * - res_bcs
     - 16
     - 4.008
     - 2.005
     - 119
     - 119
     - 0.389 to 0.430
   * - res_wcs
     - 7
     - 4.034
     - 2.017
     - 135
     - 136
     - 0.415 to 0.456

The same run ramps the supply from 0 to 1.2 V in 1 us and in 10 us at 0 C
and 100 C, and the tail current settles within 10% of its final value in
7.9 to 26.3 us at every corner, so the pair leaves the zero state with its
regulators in their loops.

5.5 Not measured yet
--------------------

The bank alone was not started from zero supply; the joined start-up of
section 5.4 is the only start-up run, and the dc bench needs its node sets
to find the intended operating point at every step. Wire resistance is not
extracted.
