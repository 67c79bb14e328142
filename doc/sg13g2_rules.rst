.. ----------------------------------------------------------------------------
.. sg13g2_rules.rst    LU.b and wide-metal spacing check, SG13G2
.. ----------------------------------------------------------------------------

==========================================
LU.b and wide-metal spacing check, SG13G2
==========================================

1 Description
=============

``meerkat_bias.checks.sg13g2_rules`` measures two groups of IHP SG13G2 rules on
a GDS file with KLayout region operations: the latch-up rule LU.b and the
spacing rules beside wide metal (M1.e, M1.f, Mn.e, Mn.f on Metal2 to Metal5 and
TM2.bR). It does not run the kit deck. It reports the margin left on each
group, so the layout can be judged before sign-off and not only passed or
failed.

.. code-block:: sh

   python -m meerkat_bias.checks.sg13g2_rules GDS [--top CELL]

Without ``--top`` the only top cell of the file is checked. The exit codes are
listed below.

.. list-table::
   :header-rows: 1

   * - Exit
     - Meaning
   * - 0
     - Every rule is met
   * - 1
     - At least one violation
   * - 2
     - Cannot judge: missing or unreadable GDS, missing top cell, several top
       cells and no ``--top``, no Activ 1/0 or Metal1 8/0 under the top cell,
       no N+ Activ outside NWell, or an internal error

2 Rules
=======

The values below are held as constants in the script. They are the values of
``rule_decks/sg13g2_tech_default.json`` in the kit, and
``sg13g2_tech_mod.json`` holds the same figures.

.. list-table::
   :header-rows: 1

   * - Rule
     - Layer
     - Space (um)
     - Wider than (um)
     - Run over (um)
   * - LU.b
     - N+ Activ to substrate tie
     - 20 at most
     - 
     - 
   * - M1.e
     - Metal1
     - 0.22
     - 0.3
     - 1.0
   * - M1.f
     - Metal1
     - 0.6
     - 10
     - 10
   * - M2.e to M5.e
     - Metal2 to Metal5
     - 0.24
     - 0.39
     - 1.0
   * - M2.f to M5.f
     - Metal2 to Metal5
     - 0.6
     - 10
     - 10
   * - TM2.bR
     - TopMetal2
     - 5.0
     - 5.0
     - 50

3 Measurement
=============

3.1 LU.b
--------

The layers are derived as in the kit deck (``ihp-sg13g2.drc``, common
derivations). P-well is everything outside NWell and PWell:block (46/21), less
a 1 nm cut along DigiSub edges. N+ Activ is Activ outside pSD and nSD:block
(7/21), within p-well. A substrate tie is Activ inside pSD, within p-well. The
kit's tie asks for no Cont, and neither does this check. A note line gives the
number of ties without Cont.

Every point of an N+ area must lie within 20 um of a tie, as the rule text
reads ("any portion of N+Activ"). The ties are grown by a 512-point disk of
20 um (a Minkowski sum, built as the ties, a strip along each edge and a disk on
each vertex), and the N+ area left uncovered is the violation. Each N+
polygon with an uncovered part counts once. The largest distance is the
smallest disk radius that leaves nothing uncovered, found by bisection to 1 nm
starting at the farthest N+ vertex. The LU.b margin is 20 um less that distance.

3.2 Wide-metal spacing
----------------------

The wide part of a layer is derived as in the kit, by sizing the layer down
and up by half the rule width, so a line of exactly the rule width is not wide.
TopMetal2 under IND (27/0) is left out of the wide part, as in the kit.

A Euclidean space check is run on the whole layer out to four times the rule
spacing. Every metal shape therefore shields the shapes behind it. An edge pair
counts for a rule when one of its edges runs along the wide part for more than
the rule's run, measured as the projection of that wide part onto the other
edge. This is the kit's projection limit. Each such edge pair under the rule
spacing is one violation. The wide-metal margin is the least spacing less the
required spacing, over all rules that apply to a pair, and the rule that
gives it is named. A pair past 10 um width and run is held to both the .e and
the .f rule, so the .f rule gives the margin.

3.3 Output
----------

One line is printed per finding (``ok``, ``note`` or ``FAIL``, the rule, the
text), then one summary line, for example::

   sg13g2_rules: PASS lu_b_margin=0.100um wide_margin=0.000um(M1.e) violations LU.b=0 M1.e=0 ...

The margin reads ``none`` when there is nothing to measure. That is the case
with no tie at all (every N+ polygon is then a violation) and with no wide pair
of long enough run within four times the rule spacing.

4 Comparison with the kit deck
==============================

4.1 Run
-------

The four cases of ``DECK_CASES`` in ``tests/cases/sg13g2_rule_cases.py`` were
written with the project venv (KLayout 0.30.14 Python module) and run
through the kit deck on 2026-12-25, with KLayout 0.30.8 on one core:

.. code-block:: sh

   build/venv/bin/python -m tests.cases.sg13g2_rule_cases build/sg13g2_rules_deck
   cd build/sg13g2_rules_deck
   taskset -c 5 python3 $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
       --path=CASE.gds --run_dir=CASE --topcell=meerkat_iref \
       --table=TABLE --mp=1 --density_thr=1

TABLE was ``latchup`` for the LU.b cases and ``metal1`` for the M1.e cases.
The deck count is the number of items of that rule in the ``.lyrdb`` report.
The GDS files are not committed. The test suite writes each case again, checks
its MD5 against the table, and checks that the script still finds the count
given here. The tests never run the deck.

4.2 Cases
---------

The cases hold the following shapes. Every case also carries a 1 x 10 um tie
with Cont and a narrow Metal1 strip, and the M1.e cases an N+ island 5 um from
the tie.

.. list-table::
   :header-rows: 1

   * - Case
     - Shapes
   * - ``sg13g2_lu_b_deck.gds``
     - N+ island reaching 19.9 um from the tie, and one lying wholly between
       20.1 and 20.6 um
   * - ``sg13g2_m1_e_deck.gds``
     - Six Metal1 lanes, each a line beside a 0.2 um line: 0.305 um wide at
       0.215 um over a 1.05 um run; the same at 0.22 um; 0.30 um wide at
       0.215 um; 0.305 um wide at 0.215 um over a 1.0 um run; a line 0.305 um
       wide over 1.05 um and narrow elsewhere, at 0.215 um over a 3 um run;
       the same with 1.0 um wide
   * - ``sg13g2_lu_b_partial.gds``
     - N+ island from 19.6 to 20.1 um, and a 0.5 um island whose far corner
       lies 21.2 um from the tie corner at 22.5 degrees
   * - ``sg13g2_m1_e_both_wide.gds``
     - Two 0.4 um wide Metal1 lines 0.215 um apart over a 1.05 um run

4.3 Results
-----------

The violation counts of both tools are given below.

.. list-table::
   :header-rows: 1

   * - Case
     - Rule
     - MD5
     - This check
     - Kit deck
   * - ``sg13g2_lu_b_deck.gds``
     - LU.b
     - ``1519f63578e219be40be13b47061b64e``
     - 1
     - 1
   * - ``sg13g2_m1_e_deck.gds``
     - M1.e
     - ``89b6053980f65b3c5db3cf05eee3f064``
     - 2
     - 2
   * - ``sg13g2_lu_b_partial.gds``
     - LU.b
     - ``a45b1b56077b305d026571df1e404b2c``
     - 2
     - 0
   * - ``sg13g2_m1_e_both_wide.gds``
     - M1.e
     - ``beb726ec5447e5ced3cbd2edbc0c2a00``
     - 1
     - 0

On the first two cases both tools flag the same shapes (the island wholly
past 20 um, and the first and fifth M1.e lanes). On the last two the
deck's count differs from this check's, and the deck is the more lenient:

* The kit's LU.b flags an N+ polygon only when no part of it touches the
  ties grown by 20 um (``not_interacting``), so an island that only partly
  reaches past 20 um passes. The ties are grown in 40 steps of 0.5 um with
  octagonal corners, which reach about 21.7 um along the octagon's corner
  directions, so the island at 21.2 um passes as well. This check flags both.
  Its reading matches the rule text and the kit's LU.a in
  ``sg13g2_maximal.drc``, which subtracts the grown tie area from the P+ area.
* The kit's M1.e (``sep`` of Metal1 against its wide part) reports nothing
  between two wide lines, because the coincident edges of the layer and its
  wide part shield each other. M1.b flags a gap only under 0.18 um, so the
  0.215 um gap goes unreported. The same construction is used for M1.f, Mn.e,
  Mn.f and TM2.bR, so the same gap is expected there. Only the M1.e case was
  run.

5 Limits of the check
=====================

* The disk is a polygon, and the LU.b distance is good to about 1 nm.
* Margins are searched only out to four times the rule spacing. Farther pairs give
  no figure.
* The regions are flattened under the top cell. The deck was run only on the
  four small cases above, and its counts on a deeper hierarchy were not
  compared.
* Only LU.b and the wide-metal spacing rules are measured. The minimum width
  and space rules (M1.a, M1.b and so on) are left to sign-off.
