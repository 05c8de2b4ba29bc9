.. =============================================================================
.. budget.rst : CI time by step against its share
.. =============================================================================

=================
WILQA CI Budget
=================

1 Shares
========

CI must end within 60 minutes on a 2-core machine. The WILQA Architecture
(section 9) gives each step a share of 55 minutes, and ``make bench`` times every
step that exists as one whole command, held to two cores with ``taskset`` when
the machine has more.

2 Measured Shares
=================

The following table gives the shares measured by ``make bench`` on 2026-12-23
(00:36 to 01:32 UTC), on an 8-core machine with every step held to 2 cores with
``taskset``, with ``tgdff_1``, ``tapend_1``, ``glatp_1``, ``glatn_1`` and
``gdff_1`` drawn, the four logic cells characterised at both corners and the
routed block built on them. Two layout searches of up to three cores each ran
on the cores that the bench did not use, with a few simulations of under a
minute each.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 36

   * - share
     - budget (min)
     - measured (s)
     - command
   * - install
     - 3
     - 6.2
     - ``pip install -e .``, packages already cached
   * - build, LVS netlists, extraction
     - 3
     - 6.7
     - ``wilqa build slices/`` (3.4 s) and ``signoff extract`` (3.3 s)
   * - characterisation
     - 12
     - 758.9
     - ``wilqa char`` at the typical corner (365.3 s, 1828 transients) and the
       slow corner (393.6 s, 1877 transients), 2 jobs each
   * - routed block
     - 6
     - 280.1
     - OpenROAD flow scripts on ``flow/config.mk`` with ``NUM_CORES=2``, from
       synthesis to the merged GDS
   * - pytest
     - 6
     - 1316.0
     - ``pytest -q tests`` without the pin-access test (64.5 s), and the
       pin-access test alone (1251.5 s)
   * - energy sweep
     - 5
     - not measured
     - not built yet (issue 11)
   * - ``signoff run``
     - 20
     - 993.5
     - ``signoff run signoff/wilqa.toml``, whole, of which the faults took
       878 s and the routed check 49 s
   * - total
     - 55
     - 3361.3
     -

The whole run took 56.0 minutes against the 55 of the budget, and the energy
sweep is still to come. The pytest share is over by a factor of more than
three, because of the pin-access test. It places 1120 instances, each of the
five row cells at 7 offsets against the Metal2 tracks, 8 against the Metal1
tracks and in 4 orientations, and every one is a unique instance to the router,
whose ``pin_access`` spends about 2.3 s of one core on each (43 core-minutes in
a run on all 8 cores on 2026-12-22 at 22:00 UTC). The fault
``pin_strap_over_d`` runs the same test on ``tgdff_1`` alone, which is most of
the 878 s that the faults took.

Characterisation took 12.6 of its 12 minutes. In a
``wilqa char --corner tt --jobs 4`` run on 2026-12-22 (17:44 UTC, 8 cores), the
delay, setup and hold decks of ``gdff_1`` took 122.5 s, 97.5 s and 99.9 s
against 45.8 s, 33.9 s and 32.7 s for ``tgdff_1``, so ``gdff_1`` is the largest
part.

The routed block took 4.7 of its 6 minutes. In a run held to 2 cores on
2026-12-23 (00:03 UTC) the flow's own log gives its stages 278 s, of which the
global router took 86 s and the detailed router 173 s. Both start with the same
pin access, which took 2 min 40 s of CPU in each in the 8-core run before it. The install figure holds only the
project's own package, because the machine already had the other packages. A
fresh CI machine also downloads gdstk and liberty-parser from PyPI, which this
run did not time.

3 Characterisation Cost
=======================

Each table of a cell and corner is one ngspice process on one core, so the cost
of a cell is the sum of its tables' run times in core-seconds, which ``wilqa
char`` prints for every cell and corner. The table below gives that sum at the
typical corner for the run of ``wilqa char --corner tt --jobs 2`` held to two
cores on 2026-12-23 (06:59 UTC), beside the goal of the CI capacity work. The
run shared the machine with the comparison of section 3.1. Eight copies of one
passive deck, run at once on the eight cores of this machine on 2026-12-23,
took 7.0 to 9.6 s, so a figure near its goal is read with that spread.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - cell
     - transients
     - core-seconds
     - goal (core-seconds)
   * - ``gdff_1``
     - 141
     - 93.4
     - 120
   * - ``glatn_1``
     - 190
     - 52.2
     - 60
   * - ``glatp_1``
     - 192
     - 54.5
     - 60
   * - ``tgdff_1``
     - 141
     - 44.9
     - 60

The cost came down in three ways, and no table index, threshold or measured
window changed.

* Setup and hold searches start from the figure in the committed Liberty file
  of the corner. A first trial at that offset and a second one just under 1 ps
  below it close the search when the figure still holds, so an unchanged cell
  needs two trials a point. A cell with no committed figure, or one whose figure
  moved, is searched from its neighbours (``wilqa char --cold`` forces this for
  every cell). That search steps out from the seed, doubling its step, until the
  verdict changes, bisects, and interpolates the margins of the bracket ends
  (Q past half the supply, or the glitch of a latch hold) once the bracket is
  8 ps wide. The fall table is seeded from the rise table at the same point.
* A setup trial places its clock edge so that its first edge starts 0.3 ns after
  the capture pulse, and a latch trial starts its first edge at 0.3 ns, where the
  old decks waited for a fixed clock edge. Trials rewrite both sources with
  ``alter`` and reload no models.
* A flip-flop delay deck captures D = 0 on a 0.9 ns clock pulse instead of a
  whole priming cycle, the latch data deck drops its idle first phase, and D
  leads each test edge by three quarters of a phase up to 2 ns. The rows below
  the first take their time step from a tenth of the faster output slew that the
  first row measured at the same load, never finer than before.

The cold search costs more. In the comparison of section 3.1, ``gdff_1`` took
376 transients and 189.1 core-seconds cold against 141 and 92.7 from the
committed figures, and ``glatp_1`` 442 and 77.9 against 192 and 50.4, so a cell
redrawn in a change is characterised at about twice the cost of an unchanged
one.

3.1 Comparison With the Old Method
----------------------------------

``tests/cases/char_method_compare.py`` takes the characteriser of commit
6505e56 out of git and runs it, the present one and the present one with
``--cold`` on the same extracted netlists at the typical corner, each on two
cores of its own, and compares every figure of ``gdff_1`` and ``glatp_1`` at
every table point. Times must stay within 1 % or 0.5 ps and every other figure
within 1 %. The following table gives the largest change of each kind in the
run of 2026-12-23 (06:59 UTC), recorded in ``doc/char_method_compare.yaml``. No
figure of either method passed its limit.

.. list-table::
   :header-rows: 1
   :widths: 16 16 12 22 34

   * - cell
     - figures
     - points
     - largest change (%)
     - where
   * - ``gdff_1``
     - delay and slew
     - 196
     - 0.52
     - Q fall transition, slew 0.174 ns, load 0.001 pF
   * - ``gdff_1``
     - energy
     - 154
     - 0.65
     - Q rise power from CK, slew 0.0966 ns, load 0.3 pF
   * - ``gdff_1``
     - setup and hold
     - 36
     - 0.23 (cold), 0 (committed)
     - hold of D falling, data slew 0.0186 ns, clock slew 0.516 ns
   * - ``glatp_1``
     - delay and slew
     - 392
     - 0.77
     - D to Q rise transition, slew 0.6408 ns, load 0.001 pF
   * - ``glatp_1``
     - energy
     - 238
     - 0.33
     - Q rise power from D, slew 0.0186 ns, load 0.18 pF
   * - ``glatp_1``
     - setup and hold
     - 36
     - 0.45
     - setup of D rising, both slews 0.0186 ns

Pin capacitances and leakage did not move, because the passive and leakage
decks are unchanged. The old method took 224.7 core-seconds for ``gdff_1`` and
119.7 for ``glatp_1`` in the same run.

3.2 What Was Not Changed
------------------------

Throwaway runs on 2026-12-23 between 06:05 and 06:45 UTC, made outside the
tree, tried cheaper settings and measured them against the old method. Each
moved figures past the limits above, so the settings of the old method stand.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - setting tried
     - largest change against the old method
   * - 20 ps step in every delay point of ``gdff_1``
     - delay 3.6 ps, output slew 7.3 %
   * - 50 ps step at the heavy loads of ``gdff_1``
     - internal energy 1.6 %
   * - 40 ps step in every search trial
     - setup of ``glatn_1`` 33.7 ps
   * - delay phases with the input ramp once instead of twice and half the
       load term
     - internal energy 1.4 %
   * - passive step of a tenth of the input ramp instead of a twentieth
     - CK input energy of ``gdff_1`` 6.8 %
   * - latch opened from its operating point, D already at its new level
     - enable to Q delay of ``glatn_1`` 5.5 %
   * - Q watched until three reference delays after the data edge ends
     - hold of ``tgdff_1`` at the slowest data slew 10.5 ps
