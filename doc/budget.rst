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
