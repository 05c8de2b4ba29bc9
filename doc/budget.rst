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

The following table gives the shares measured by ``make bench`` on 2026-12-22
(21:52 to 22:50 UTC), on an 8-core machine with every step held to 2 cores with
``taskset``, with ``tgdff_1``, ``tapend_1``, ``glatp_1``, ``glatn_1`` and
``gdff_1`` drawn and the four logic cells characterised at both corners. A CI
run on a fresh clone used the other 6 cores from 21:50 to 22:28, so the steps up
to the pin-access test shared the machine with it.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 36

   * - share
     - budget (min)
     - measured (s)
     - command
   * - install
     - 3
     - 11.4
     - ``pip install -e .``, packages already cached
   * - build, LVS netlists, extraction
     - 3
     - 6.7
     - ``wilqa build slices/`` (3.4 s) and ``signoff extract`` (3.3 s)
   * - characterisation
     - 12
     - 944.9
     - ``wilqa char`` at the typical corner (474.3 s, 1828 transients) and the
       slow corner (470.7 s, 1877 transients), 2 jobs each
   * - routed block
     - 6
     - not measured
     - not built yet (issue 5)
   * - pytest
     - 6
     - 1371.1
     - ``pytest -q tests`` without the pin-access test (47.6 s), and the
       pin-access test alone (1323.5 s)
   * - energy sweep
     - 5
     - not measured
     - not built yet (issue 11)
   * - ``signoff run``
     - 20
     - 926.5
     - ``signoff run signoff/wilqa.toml``, whole, of which the faults took
       825 s
   * - total
     - 55
     - 3260.6
     -

The pytest share is over by a factor of almost four, because of the pin-access
test. It places 1120 instances, each of the five row cells at 7 offsets against
the Metal2 tracks, 8 against the Metal1 tracks and in 4 orientations, and every
one is a unique instance to the router, whose ``pin_access`` spends about 2.3 s
of one core on each (43 core-minutes in a run on all 8 cores on 2026-12-22 at
22:00 UTC). The fault ``pin_strap_over_d`` runs the same test on ``tgdff_1``
alone, which is most of the 825 s that the faults took.

Characterisation took 15.7 of its 12 minutes here, against 10.9 minutes in the
previous bench (17:56 to 18:09 UTC, alone on the machine, typical corner
317.4 s). The cells changed between the two runs, and this run shared the
machine with CI, so the two effects are not separated. In a
``wilqa char --corner tt --jobs 4`` run on 2026-12-22 (17:44 UTC, 8 cores), the
delay, setup and hold decks of ``gdff_1`` took 122.5 s, 97.5 s and 99.9 s
against 45.8 s, 33.9 s and 32.7 s for ``tgdff_1``, so ``gdff_1`` is the largest
part. The install figure holds only the project's own package, because the
machine already had the other packages. A fresh CI machine also downloads gdstk
and liberty-parser from PyPI, which this run did not time.
