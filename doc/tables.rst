.. ----------------------------------------------------------------------------
.. tables.rst    device tables of the sizing tool
.. ----------------------------------------------------------------------------

==========================
Device tables of the tool
==========================

1 Description
=============

The sizing tool works on tables swept in ngspice from the kits' own models
instead of the square law. ``meerkat-bias tables KIT`` sweeps every MOS
device of the kit against gate voltage at each corner, temperature, length,
drain voltage and source-bulk voltage of the grid, and each resistor against
temperature at each corner. ``make tables`` builds both kits. A table is
cached in ``build/tables`` under a key formed from the contents of the kit's
model files and the grid, so a kit update or a grid change builds it again.

The models are those that signoff simulates: the combined model library on
SKY130 and the OSDI models with the corner libraries on SG13G2. Every run
has its own folder and one ngspice thread, and runs go in parallel up to
the number of cores.

2 Devices and grid
==================

The devices are listed in the table below. MOS tables are drawn at one
finger width each and scale with the number of fingers. The SKY130 models
are binned by finger width, and narrow fingers have a threshold of their
own on both kits, so each finger width that a design draws has its own
table, and a lookup takes the table of the nearest width. Each resistor is
drawn at one width, given here.

.. list-table::
   :header-rows: 1

   * - Kit
     - Device
     - Kind
     - Table width (um)
   * - sky130
     - nfet_01v8
     - MOS
     - 2, 1 and 0.5
   * - sky130
     - pfet_01v8
     - MOS
     - 2 and 8
   * - sky130
     - res_xhigh_po, res_high_po
     - poly resistor
     - 0.35
   * - sky130
     - res_generic_nd
     - diffusion resistor
     - 1
   * - sg13g2
     - sg13_lv_nmos, sg13_lv_pmos
     - MOS
     - 2, 1 and 0.5
   * - sg13g2
     - rppd
     - poly resistor
     - 1

The grid of both kits is given in the next table. The corners are those of
every specification of the project (the reference's five and the mirror
bank's sf and fs).

.. list-table::
   :header-rows: 1

   * - Axis
     - sky130
     - sg13g2
   * - corners
     - tt ss ff sf fs res_low res_high
     - tt ss ff sf fs res_bcs res_wcs
   * - temperature (C)
     - 0 to 100 in steps of 10
     - 0 to 100 in steps of 10
   * - L (um)
     - 0.15 0.25 0.5 1 2 4 8 15 20
     - 0.13 0.25 0.5 1 2 4 8 15 20
   * - \|VDS\| (V)
     - 0.01 0.025 0.05 0.1 0.15 0.2 0.3 0.45 0.6 0.9 1.2 1.8
     - 0.01 0.025 0.05 0.1 0.15 0.2 0.3 0.45 0.6 0.9 1.2
   * - \|VSB\| (V)
     - 0, 0.2 and 0.4
     - 0, 0.2 and 0.4
   * - \|VGS\| (V)
     - 0 to 1.8 in steps of 0.01
     - 0 to 1.2 in steps of 0.01

Each VSB value is swept in a run of its own. With all three in one deck
(270 instances), ngspice returned for most instances the gm of another
one, while the same deck with 180 instances was right. No SKY130 table is
drawn at 0.42 um, because the kit's ss model of that width at L = 20 um
stops on a negative pclm.

Each MOS point holds ID/W, gm/ID, gds/ID and the model's threshold
voltage. The current is the drain terminal current, so at gate voltages far
below threshold the drain junction leakage is part of it. Voltages and the
threshold are stored as magnitudes for both polarities. Each resistor holds
the resistance of two lengths (5 um and 20 um); their difference gives the
sheet resistance per drawn square, and the rest is the resistance of the two
ends.

3 Lookups
=========

Lookups interpolate linearly in temperature, log L, VDS, VSB and VGS, with
the log of the current interpolated in place of the current. A point outside
the grid is refused. Inverse lookups give the gate voltage for a current
density, and any quantity at that current (gm/ID at a given ID/W).

Interpolation is accurate except between the short lengths. Against direct
operating points at 12 random points of the grid per device (gate voltage
from 0.2 V below threshold to the supply), the errors of ``make bench`` on
2026-12-25 (8 workers, seed 7, ``build/bench/tables.txt``) were as follows.

.. list-table::
   :header-rows: 1

   * - Device
     - ID, median (%)
     - ID, largest (%)
     - gm/ID, median (%)
     - gm/ID, largest (%)
   * - nfet_01v8
     - 0.94
     - 7.28
     - 0.45
     - 3.32
   * - nfet_01v8_w0p5
     - 1.23
     - 6.79
     - 0.21
     - 0.67
   * - nfet_01v8_w1
     - 1.13
     - 10.08
     - 0.64
     - 2.50
   * - pfet_01v8
     - 0.43
     - 1.27
     - 0.27
     - 4.14
   * - pfet_01v8_w8
     - 1.06
     - 14.48
     - 0.66
     - 5.17
   * - sg13_lv_nmos
     - 2.82
     - 9.22
     - 0.57
     - 2.82
   * - sg13_lv_nmos_w0p5
     - 2.33
     - 13.41
     - 0.94
     - 3.74
   * - sg13_lv_nmos_w1
     - 2.15
     - 8.21
     - 0.23
     - 3.17
   * - sg13_lv_pmos
     - 0.36
     - 1.83
     - 0.20
     - 1.89
   * - sg13_lv_pmos_w0p5
     - 0.67
     - 9.63
     - 0.42
     - 2.62
   * - sg13_lv_pmos_w1
     - 0.77
     - 3.19
     - 0.24
     - 0.96

The largest errors lie between the grid lengths below 0.5 um, where the
current bends away from 1/L, and in the linear region, where the log of the
current bends over between VDS points. Short devices should therefore be
sized at a grid length.

The reference model of the sizing tool (``meerkat_bias.reference``) reads
the tables its own way. It interpolates the current itself, not its log,
along VDS, because the log of a linear-region current bends over and read
2.5% low between VDS points 0.3 V apart. It takes VSB on a quadratic
through the three VSB points in the square root of 0.8 V plus VSB, which
read a loop device at VSB = 0.12 V within 0.2% where a straight line was
1.4% low. Series stacks are solved finger by finger.

4 Resistors
===========

The sheet resistance per drawn square at 27 C, and the box drift of the
tt resistance from 0 to 100 C, are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - tt (ohm/sq)
     - low corner (ohm/sq)
     - high corner (ohm/sq)
     - Drift at tt (ppm/K)
   * - res_xhigh_po
     - 2581.6
     - 2194.3
     - 2968.8
     - 0
   * - res_high_po
     - 348.2
     - 296.8
     - 396.5
     - +571
   * - res_generic_nd
     - 118.0
     - 106.2
     - 129.8
     - +1509
   * - rppd
     - 256.9
     - 231.2
     - 282.6
     - +189

Two model facts stand behind these numbers. The combined SKY130 library
evaluates the body of res_xhigh_po as a behavioural resistor, and ngspice
drops its tc1, so it simulates with no drift although its model card gives
-2470 ppm/K. The SKY130 diffusion model gives a reference temperature
(tref) that ngspice's resistor model does not know, so its coefficients act
about 27 C instead of 30 C; ngspice warns of this, and the tool accepts
exactly that warning and no other.

5 Checks
========

Each kind of figure is compared with a second simulation or a hand
calculation in ``tests/test_tables.py``, on the committed extracts under
``tests/cases`` (``make extracts``, which also records the command in each
file). The limits are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Limit
   * - ID/W
     - operating point of the same device in a separate deck
     - 0.01%
   * - gm/ID
     - central difference of ID over +-5 mV of VGS
     - 1%
   * - gds/ID
     - central difference of ID over +-10 mV of VDS
     - 2%
   * - threshold
     - linear extrapolation at the peak gm of a sweep at VDS = 50 mV
     - 50 mV
   * - sheet resistance
     - model card rsh and width offset, at 27 C
     - 0.5%
   * - resistor drift, 0 to 100 C
     - model card tc1, tc2 and reference temperature
     - 2%

A test also builds each extract again and requires the same numbers, so the
committed files stay the product of this code and the installed kits.

6 Build time and size
=====================

``make bench`` builds both kits' tables afresh and measures them. On
2026-12-25, with 8 workers, the SKY130 tables took 265 s (299 MB) and the
SG13G2 tables 163 s (219 MB), since every finger width and every VSB value
is a run of its own. Single lookups ran at 5,200 to 8,800 a second, and
arrays of points at 0.44 to 0.67 million points a second. The figures of
sections 3 and 4 come from the same run.

7 Optimiser on the tables
=========================

``make bench`` also runs the SKY130 optimiser twice with the same budget
(2 generations, population 3, seed 1, 8 workers), once on the tables and
once with every sizing simulated in ngspice at the five corners. The run of
2026-12-25 (``python -m meerkat_bias.benchmark --optimiser-only``, machine
idle at the start, ``build/bench/optimiser.txt``) gave the figures below.

.. list-table::
   :header-rows: 1

   * - Search
     - Sizings
     - Seconds
     - Seconds per sizing
   * - tables
     - 44
     - 101.6
     - 2.31
   * - ngspice
     - 45
     - 807.5
     - 17.94

A sizing costs 7.8 times as much in ngspice as on the tables, and most of an
ngspice run is spent loading the SKY130 library. The ngspice cost leaves out
the inversion, product-law, headroom and saturation constraints, which it
cannot read from the benches. For the tables' best sizing, ngspice gave a
TC within 64 ppm/C of the tables' prediction at every corner (ff was the
largest difference, 280 ppm/C predicted against 216 ppm/C simulated).
