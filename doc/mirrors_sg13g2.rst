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
copy (section 4.1).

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

4 Figures
=========

4.1 Schematic
-------------

No layout exists yet, so ``signoff run signoff/mirrors_sg13g2.toml`` holds
the schematic to every row (its ROW/schematic items) and the rows
themselves stand on ``signoff/pending``. The run of 2026-12-25 met every
row on the schematic. The decks are the SKY130 bank's, with the node sets of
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
     - -0.159, -0.169, -0.198
     - -0.115, -0.121, -0.131
     - 627.0, 537.0, 260.5
     - 0.441, 0.431, 0.402
   * - ss
     - -0.202, -0.212, -0.234
     - -0.146, -0.149, -0.152
     - 400.3, 358.2, 222.7
     - 0.473, 0.463, 0.435
   * - ff
     - -0.187, -0.203, -0.265
     - -0.119, -0.125, -0.130
     - 840.6, 704.8, 165.6
     - 0.410, 0.400, 0.371
   * - sf
     - -0.184, -0.192, -0.220
     - -0.126, -0.127, -0.110
     - 451.3, 394.3, 187.5
     - 0.457, 0.447, 0.418
   * - fs
     - -0.150, -0.160, -0.208
     - -0.116, -0.125, -0.153
     - 591.3, 673.3, 291.2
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
     - 260.5
     - -0.194
     - 373.7
     - -0.198 to -0.157
   * - ss
     - 222.7
     - -0.234
     - 470.1
     - -0.203 to -0.171
   * - ff
     - 267.3
     - -0.189
     - 165.6
     - -0.265 to -0.184
   * - sf
     - 215.6
     - -0.189
     - 187.5
     - -0.220 to -0.147
   * - fs
     - 291.2
     - -0.208
     - 456.9
     - -0.202 to -0.168

The mc bench ran 30 fixed-seed mismatch samples at tt and 27 C with the
outputs at mid range (design review R10). Their figures are listed below.

.. list-table::
   :header-rows: 1

   * - Output
     - Mean +-3 sigma (%)
     - Mean and sigma (%)
   * - tail
     - -2.70 to 1.83
     - -0.435, 0.753
   * - load_a
     - -2.55 to 1.77
     - -0.391, 0.719
   * - load_b
     - -2.42 to 1.85
     - -0.285, 0.713

The bank draws 9.0 to 9.4 uA from vdd, 4 uA of it through the tail, and
5.04 to 5.41 uA besides it (idd_bias): 2 uA in the tail's nMOS copy and the
rest in the regulators.

4.2 Regulation loops
--------------------

``python3 -m meerkat_bias.regulation sg13g2 -o
study/sg13g2/mirrors/regulation.txt`` breaks each of the five loops in turn
at its amplifier's input with a 1 GH inductor, so the operating point is the
closed loop's, injects through a 1 F capacitor and reads the loop gain
-v(sensed node)/v(amplifier input) from 1 Hz to 10 GHz. Each load is held at
vload_lo and the tail at vtail_hi, where their cascodes have the least
headroom. The least phase margin at every corner, over 0, 27 and 100 C, from
the run of 2026-12-25 is listed below.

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
was run. Without the gate capacitors the five-transistor loops had 31 to
34 degrees.

4.3 Driven by the reference
---------------------------

``signoff run signoff/joined_sg13g2.toml``, the project's own configuration,
runs meerkat_iref's extracted layout into the bank's schematic at the five
corners of the reference's specification, as on SKY130
(``doc/mirrors_sky130.rst`` section 6). The run of 2026-12-25 met every row
with the bank's schematic standing in for its layout; the rows stand on
``signoff/pending`` until the layout exists. Its figures are listed below;
load_b reads as load_a at every corner.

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
     - 120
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
8.3 to 27.6 us at every corner, so the pair leaves the zero state with its
regulators in their loops.

4.4 Not measured yet
--------------------

The layout, and with it every row on the extracted netlist and the area
row, do not exist yet. The bank alone was not started from zero supply; the
joined start-up of section 4.3 is the only start-up run, and the dc bench
needs its node sets to find the intended operating point at every step.
