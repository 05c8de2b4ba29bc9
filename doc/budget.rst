.. =============================================================================
.. budget.rst : CI time by step against its share
.. =============================================================================

=================
WILQA CI Budget
=================

1 Shares
========

CI must end within 60 minutes on a 2-core machine. ``.ci/run`` runs ``make`` and
then ``make test`` in a fresh clone, and bounds both together at 57 minutes from
its start. Each step of ``make`` is a file target under ``build/``, so ``make
test`` reuses what ``make`` built and runs only its own steps. The WILQA
Architecture (section 9) gives each step a share of 55 minutes. ``make`` adds two
steps that ``make test`` never ran, the energy sweep at ss and the report. Their
6 minutes, and one more for the sweep at tt, which will also sweep ``gdffrn_1``
and ``gdffe_1``, are taken from the shares that section 4 projects furthest below
their budget: install (3 to 2), build (3 to 1), routed block (6 to 5) and
sign-off (20 to 17). The architecture's table still gives the earlier shares.
The following table gives the shares.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - share
     - minutes
     - steps
   * - install
     - 2
     - ``pip install -e .``
   * - build, LVS netlists, extraction
     - 1
     - ``wilqa build``, ``signoff extract`` of the library and of the kit's
       cells
   * - characterisation
     - 12
     - ``wilqa char`` at tt and ss
   * - routed block
     - 5
     - OpenROAD flow scripts, from synthesis to the merged GDS
   * - pytest
     - 6
     - netlist checks, ``make pitch``, ``make kitqa`` and ``pytest``
   * - energy sweep at tt
     - 6
     - ``wilqa sim energy gdff_1`` against ``tgdff_1``, ``sg13g2_dfrbpq_1``
       and ``sg13g2_dfrbp_1``
   * - energy sweep at ss
     - 5
     - the same at ss, in ``make`` only
   * - report
     - 1
     - ``wilqa report``, in ``make`` only
   * - ``signoff run``
     - 17
     - ``signoff run signoff/wilqa.toml``, whole
   * - total
     - 55
     -

2 Measured Shares
=================

``make bench`` clones HEAD into ``build/bench/clone`` with a virtual
environment of its own and an empty HOME, and runs ``make`` and then ``make
test`` there, each whole and held to 2 cores with ``taskset``. Each step of the
Makefile prints its wall time, and the bench adds those times up by share. The
following table gives the run on a fresh clone of commit 4d8ec09, started on
2026-12-24 at about 06:49 UTC on an 8-core machine, with ``tgdff_1``,
``tapend_1``, ``glatp_1``, ``glatn_1``, ``gdff_1``, ``fill_1``, ``fill_2`` and the
slice ``sreg4`` built. A ``.ci/run`` on another fresh clone ran on 6 other cores
for the whole of it.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 44

   * - share
     - budget (min)
     - measured (s)
     - steps (s)
   * - install
     - 2
     - 4
     - ``pip install -e .`` (4), the packages already cached
   * - build, LVS netlists, extraction
     - 1
     - 5
     - build (2), extraction of the library and of the kit's cells (3)
   * - characterisation
     - 12
     - 317
     - tt (156) and ss (161), 1088 and 1126 transients with 2 jobs
   * - routed block
     - 5
     - 119
     - OpenROAD flow scripts from synthesis to the merged GDS
   * - pytest
     - 6
     - 141
     - netlist checks (31), ``make pitch`` (2), ``make kitqa`` (12),
       ``pytest -q tests`` with the rule proofs and the pin-access records (96)
   * - energy sweep at tt
     - 6
     - 103
     - eight activities against three references and three crossover checks
   * - energy sweep at ss
     - 5
     - 104
     - the same at ss
   * - report
     - 1
     - 4
     - ``wilqa report``
   * - ``signoff run``
     - 17
     - 286
     - whole, with its 14 faults
   * - total
     - 55
     - 1083
     - ``make`` 10.9 min and ``make test`` 7.1 min, 18.0 min whole

Every share holds, and ``make test`` reused the characterisation, the sweep at
tt and the routed block that ``make`` had built. A run of the same bench on
commit 94e4aee (22:02 UTC), before ``wilqa char`` took its job count from the
cores that it may use, characterised with 8 jobs on the 2 cores and took 16.9
minutes whole. The sweeps hold each supply's charge in an integrator at the
200 ps step (``doc/energy.rst`` section 5.1). At the 6.25 ps step at which the
sampled measure settles, a point takes about 12 times as long, and the sweep at
tt would take about 20 minutes. The pin-access test reused the committed record
of every cell (``tests/records/pinaccess/``), because no cell, platform file,
router or checker had changed since the records were made. A cell whose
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
* A setup trial places its clock edge so that its first edge starts 0.5 ns after
  the capture pulse ends, and a latch trial starts its first edge at 0.3 ns, where
  the old decks waited for a fixed clock edge. Trials rewrite both sources with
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

3.3 Checks of Settled Figures
-----------------------------

Each constraint deck now derives the lead of its reference runs and tries every
figure of a flip-flop again with the phases before its trial doubled, and each
point of a latch's data deck runs three transients (``doc/cells.rst`` section 6).
The following table gives the cost at the typical corner in the ``make bench``
run of section 2 (2026-12-24, 2 jobs on 2 cores) beside the run of 07:45 UTC
above.

.. list-table::
   :header-rows: 1
   :widths: 16 20 22 22 20

   * - cell
     - transients
     - core-seconds (2026-12-24)
     - core-seconds (07:45)
     - goal (core-seconds)
   * - ``gdff_1``
     - 231
     - 115.9
     - 70.1
     - 120
   * - ``glatn_1``
     - 312
     - 71.8
     - 41.5
     - 60
   * - ``glatp_1``
     - 312
     - 66.9
     - 39.4
     - 60
   * - ``tgdff_1``
     - 233
     - 49.6
     - 33.7
     - 60

A warm setup or hold deck of a flip-flop runs 84 to 96 transients, where it ran
about 42: two trials a point for the search, two with doubled phases (four
where a verdict moved), six reference runs at the first lead, and six more at
twice the lead for every lead tried. Its doubled trials are also the longest, with 6 ns of capture
pulse and 8 ns of hold room. A latch's data deck, three transients a point,
takes 31 to 35 s of the latch's total, and both latches now pass the goal of 60
core-seconds at tt. The characterisation share still holds for today's cells
(5.3 of 12 minutes).

4 Projection for the Whole Library
==================================

The table below projects each share for the whole library of the WILQA
Architecture (twelve cells, the register and incrementer slices and the
``gcnt16`` and ``gcnt8`` counters) on 2 cores. Each row starts from a figure
measured on 2026-12-23, the characterisation from one of 2026-12-24, and scales
it by the count or kind of what is added. A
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
     - 5 s for the project's package (section 2) and 7.5 s to fetch every
       package from PyPI
     - 0.5
     - 2
   * - build, LVS netlists, extraction
     - 6 s for seven cells and one slice (section 2), scaled to twelve cells
       and four slices counted as two cells each
     - 0.2
     - 1
   * - characterisation, 12 cells at 2 corners
     - per corner, the measured 308.9 core-seconds of ``tgdff_1``,
       ``glatp_1``, ``glatn_1`` and ``gdff_1`` (the ``make bench`` run of
       2026-12-24, mean of both corners; 317 s for both corners in section 2),
       and ``gdffrn_1`` at 1.6, ``gdffe_1`` at 1.4 and ``gdff2_1`` at 4 times
       ``gdff_1`` (121.9), ``sckbuf_4`` at 0.3 and ``ha_1`` at 1 times
       ``tgdff_1`` (49.2), so 1226.2 core-seconds a corner on 2 cores; the fill
       and tap cells need none
     - 20.4
     - 12
   * - routed block
     - 121 s with seven row cells (section 2), doubled for an RTL that holds
       every row cell
     - 4.0
     - 5
   * - pytest
     - 87 s (section 2) with the rule proofs, the tap-span runs and every
       pin-access record reused, and a tenth more for the tests of the new
       cells and slices
     - 1.6
     - 6
   * - netlist checks of the library
     - 27 s for seven cells (section 2), mostly the start-up of one
       ``run_lvs.py`` a cell, scaled to twelve cells and four slices counted
       as two cells each
     - 1.0
     - in pytest
   * - decks over the kit's ``sg13g2_stdcell`` and ``make pitch``
     - 14 s and 2 s (section 2); the kit's cells do not grow, and each slice
       adds one pitch run
     - 0.4
     - in pytest
   * - energy sweep at tt
     - 129 s for ``gdff_1`` against three references (section 2, 38 points),
       with ``gdffrn_1`` against ``sg13g2_dfrbpq_1`` (18 points) and
       ``gdffe_1`` at E low and E high against the kit's mux and flip-flop
       pair (34 points) at the same cost a point
     - 5.1
     - 6
   * - energy sweep at ss
     - 104 s (section 2), scaled as at tt
     - 4.1
     - 5
   * - report
     - 4 s (section 2), one page a cell
     - 0.1
     - 1
   * - ``gcnt16`` bench
     - about 1100 devices at 0.5 ms a time point for the 46 of ``gdff_1``,
       so 12 ms, over 24 cycles of 400 points, for the gated build and the
       ``tgdff_1`` build side by side
     - 2.0
     - in ``signoff run``
   * - ``signoff run``, with the fill cells, slices and about 10 more faults
     - the checks of section 2 summed to 696 s against 293 s of wall time;
       drc at 4, abutment at (12/5)^2, routed at 2, logic and arcs at 2.6
       times, spec at 2.5 times with a hold bench of 180 s, faults with ten
       more at 20 s each and the small checks at 3 times, summed to 2201 s and
       taken at the same ratio of wall to summed time
     - 15.4
     - 17
   * - total
     -
     - 54.8
     - 55

The projection fits 55 minutes with 0.2 minute to spare, while the
characterisation share is 8.4 minutes over its own 12, because every constraint
figure and latch fall is now checked at doubled phases (section 3.3). A change
that redraws cells costs more in its first CI run, because its searches start
from their neighbours and its pin access runs live. Redrawing the four first
logic cells at once, as the re-sizing of issue 12 did and the denser row plan
will, adds about 1.2 times their characterisation (cold runs of both corners on
2026-12-24, 06:20 UTC, took 1182 core-seconds against 535 for the same cells
started from the committed figures in the same conditions), so about 740
core-seconds beside the 618 of section 2, and 908 core-seconds of pin access.
That is about 13.7 minutes on 2 cores, so such a run of the whole library comes
to about 68.5 minutes, past the hour. With today's cells the same run comes to
about 32 minutes. ``signoff/pending`` lists both projections that pass their
bound.
