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

The following table gives the shares measured by ``make bench`` in a fresh clone
of commit 76b6430 on 2026-12-23 (13:31 to 13:41 UTC), on an 8-core machine with
every step held to 2 cores with ``taskset``, with ``tgdff_1``, ``tapend_1``,
``glatp_1``, ``glatn_1`` and ``gdff_1`` drawn, the four logic cells
characterised at both corners and the routed block built on them. Builds and
sign-off runs of up to 6 other cores shared the machine for most of it. The
netlist checks were added to the bench after that run, and their row was timed
alone with ``make checks`` on 2 cores held with ``taskset`` (13:44 UTC).

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 36

   * - share
     - budget (min)
     - measured (s)
     - command
   * - install
     - 3
     - 4.5
     - ``pip install -e .``, packages already cached
   * - build, LVS netlists, extraction
     - 3
     - 4.2
     - ``wilqa build slices/`` (1.5 s), ``signoff extract`` (1.5 s) and the
       kit's flip-flops, buffer and inverter (1.2 s)
   * - characterisation
     - 12
     - 195.0
     - ``wilqa char`` at the typical corner (98.8 s) and the slow corner
       (96.2 s), 662 transients and 2 jobs each
   * - routed block
     - 6
     - 115.8
     - OpenROAD flow scripts on ``flow/config.mk`` with ``NUM_CORES=2``, from
       synthesis to the merged GDS
   * - pytest
     - 6
     - 62.1
     - ``pytest -q tests`` without the pin-access and rule-proof tests
       (29.3 s), the rule proofs alone (9.7 s, one ``run_drc.py`` run over
       180 structures), the pin-access test alone (1.9 s), and ``make
       checks`` (21.2 s: the kit's ``run_lvs.py`` on five cells and both
       netlist checks)
   * - energy sweep
     - 5
     - 78.4
     - ``wilqa sim energy gdff_1`` at tt against ``tgdff_1`` and
       ``sg13g2_dfrbpq_1``, eight activities and two crossover checks; it
       ends on the listed missed check against ``tgdff_1``
   * - ``signoff run``
     - 20
     - 143.3
     - ``signoff run signoff/wilqa.toml``, whole
   * - total
     - 55
     - 603.3
     -

The whole run took 9.7 minutes, and one on 2026-12-23 (08:36 to 08:45 UTC)
before the rule proofs took 8.9 minutes. The pin-access test reused the committed
record of every cell (``tests/records/pinaccess/``), because no cell, platform
file, router or checker had changed since the records were made. A cell whose
record key does not match is run again, in batches of seven placements. The
live run that made the records took 1135 core-seconds for the five cells
(1120 placements) on 2026-12-23 (07:32 UTC), so a redrawn cell adds about 4
minutes of one core, or 2 minutes on 2 cores, to the pytest share of its first
CI run. The fault ``pin_strap_over_d`` runs live with one router at a time and
stops after its first batch, which holds 3 of the refused pins, in 16.5
core-seconds with the cell drawn (2026-12-23, 07:24 UTC).

The install figure holds only the project's own package, because the machine
already had the others. Fetching every package of ``pyproject.toml`` from PyPI
took 7.5 s (80 MB) on 2026-12-23 (07:53 UTC).

3 Characterisation Cost
=======================

Each table of a cell and corner is one ngspice process on one core, so the cost
of a cell is the sum of its tables' run times in core-seconds, which ``wilqa
char`` prints for every cell and corner. The table below gives that sum at the
typical corner for two runs of ``wilqa char --corner tt --jobs 2`` held to two
cores on 2026-12-23, beside the goal of the CI capacity work. The first (06:59
UTC) shared the machine with the comparison of section 3.1, and the second was
the typical step of the ``make bench`` run of section 2 (07:45 UTC), alone on
the machine. Eight copies of one passive deck, run at once on the eight cores
of this machine on 2026-12-23, took 7.0 to 9.6 s, so a figure near its goal is
read with that spread.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 20 20

   * - cell
     - transients
     - core-seconds (06:59)
     - core-seconds (07:45)
     - goal (core-seconds)
   * - ``gdff_1``
     - 141
     - 93.4
     - 70.1
     - 120
   * - ``glatn_1``
     - 190
     - 52.2
     - 41.5
     - 60
   * - ``glatp_1``
     - 192 and 190
     - 54.5
     - 39.4
     - 60
   * - ``tgdff_1``
     - 141
     - 44.9
     - 33.7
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

4 Projection for the Whole Library
==================================

The table below projects each share for the whole library of the WILQA
Architecture (twelve cells, the register and incrementer slices and the
``gcnt16`` and ``gcnt8`` counters) on 2 cores. Each row starts from a figure
measured on 2026-12-23 and scales it by the count or kind of what is added. A
new cell kind is costed as a multiple of the measured kind nearest to it, and
parts that have no code yet are costed from a proxy run. Every row assumes an
unchanged tree, as in most CI runs, and the redraw of cells is given after the
table.

.. list-table::
   :header-rows: 1
   :widths: 24 50 10 10

   * - item
     - basis
     - projected (min)
     - share (min)
   * - install
     - 4.5 s for the project's package (section 2) and 7.5 s to fetch every
       package from PyPI
     - 0.5
     - 3
   * - build, LVS netlists, extraction
     - 2.6 s for five cells (section 2), scaled to twelve cells and four slices
       counted as two cells each
     - 0.2
     - 3
   * - characterisation, 12 cells at 2 corners
     - per corner, the measured 184.9 core-seconds of ``tgdff_1``,
       ``glatp_1``, ``glatn_1`` and ``gdff_1`` (section 3, mean of both
       corners), and ``gdffrn_1`` at 1.6, ``gdffe_1`` at 1.4 and ``gdff2_1``
       at 4 times ``gdff_1`` (71.7), ``sckbuf_4`` at 0.3 and ``ha_1`` at 1
       times ``tgdff_1`` (31.4), so 727.6 core-seconds a corner on 2 cores; the
       fill and tap cells need none
     - 12.1
     - 12
   * - routed block
     - 109.7 s with five row cells (section 2), doubled for an RTL that holds
       every row cell
     - 3.7
     - 6
   * - pytest without the parts below
     - 30.6 s (section 2), with every pin-access record reused
     - 0.5
     - 6
   * - rule proofs
     - one kit DRC run with ``--no_density`` over the 180 proof structures of
       the 46 rules, 9.7 s on 2 cores (section 2); a rule added to the table
       adds about 4 structures
     - 0.2
     - in pytest
   * - pitch cases and the latch-up runs of the pitch check
     - the 58 tests of ``tests/test_pitch.py`` in about 3 s, and the two kit DRC
       runs of ``tests/test_tapspan.py``, 24.2 s in all on 2026-12-23 (15:38
       UTC, 2 cores free); ``make pitch`` on each slice draws the library
       again, 2 s
     - 0.5
     - in pytest
   * - netlist checks of the library
     - ``make checks`` took 21.2 s for five cells (section 2), mostly the
       start-up of one ``run_lvs.py`` a cell, scaled to twelve cells and
       four slices counted as two cells each
     - 0.7
     - in pytest
   * - decks over the kit's ``sg13g2_stdcell``
     - ``make kitqa`` took 12.6 s on 4 cores held with ``taskset`` on
       2026-12-23 (15:54 UTC): one deep extraction of the 84 kit cells in
       7.9 s and the three checks on each, taken as 0.3 minute on 2 cores
     - 0.3
     - in pytest
   * - energy sweep at tt
     - 76.4 s measured (section 2), with no new cell in the CI sweep
     - 1.3
     - 5
   * - ``gcnt16`` bench
     - about 1100 devices at 0.5 ms a time point for the 46 of ``gdff_1``,
       so 12 ms, over 24 cycles of 400 points, for the gated build and the
       ``tgdff_1`` build side by side
     - 2.0
     - in ``signoff run``
   * - ``signoff run``, with the fill cells, slices and about 10 more faults
     - the checks of section 2 summed to 341 s against 120 s of wall time;
       drc at 4, abutment at (12/5)^2, routed at 2, logic and arcs at 2.6
       times, spec at 2.5 times with a hold bench of 180 s, faults with ten
       more at 20 s each and the small checks at 3 times, summed to 1338 s and
       taken at the same ratio of wall to summed time
     - 7.9
     - 20
   * - total
     -
     - 29.9
     - 55

The projection fits 55 minutes with 25.1 minutes to spare, while the
characterisation share is 0.1 minute over its own 12. A change that redraws
cells costs more in its first CI run, because its searches start from their
neighbours and its pin access runs live. Redrawing the four first logic cells
at once, as the re-sizing of issue 12 does, would add about twice their
characterisation for constraints (section 3: 189.1 against 92.7 core-seconds
for ``gdff_1`` cold and warm) and 908 core-seconds of pin access, which is
about 11 minutes on 2 cores, so such a run comes to about 43 minutes.
