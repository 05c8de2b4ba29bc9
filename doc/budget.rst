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
(17:56 to 18:09 UTC), on an 8-core machine with every step held to 2 cores with
``taskset``, with ``tgdff_1``, ``tapend_1``, ``glatp_1``, ``glatn_1`` and
``gdff_1`` drawn and the four logic cells characterised at both corners.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 36

   * - share
     - budget (min)
     - measured (s)
     - command
   * - install
     - 3
     - 6.3
     - ``pip install -e .``, packages already cached
   * - build, LVS netlists, extraction
     - 3
     - 3.8
     - ``wilqa build slices/`` (1.9 s) and ``signoff extract`` (1.9 s)
   * - characterisation
     - 12
     - 654.0
     - ``wilqa char`` at the typical corner (317.4 s, 1838 transients) and the
       slow corner (336.6 s, 1888 transients), 2 jobs each
   * - routed block
     - 6
     - not measured
     - not built yet (issue 5)
   * - pytest
     - 6
     - 30.6
     - ``pytest -q tests``
   * - energy sweep
     - 5
     - not measured
     - not built yet (issue 11)
   * - ``signoff run``
     - 20
     - 80.5
     - ``signoff run signoff/wilqa.toml``, whole
   * - total
     - 55
     - 775.2
     -

Characterisation takes 10.9 of its 12 minutes with four logic cells. In a
``wilqa char --corner tt --jobs 4`` run on 2026-12-22 (17:44 UTC, 8 cores), the
delay, setup and hold decks of ``gdff_1`` took 122.5 s, 97.5 s and 99.9 s
against 45.8 s, 33.9 s and 32.7 s for ``tgdff_1``, so ``gdff_1`` is the largest
part. Each further cell needs cheaper searches or a larger share. The install figure holds only the project's own package,
because the machine already had the other packages. A fresh CI machine also
downloads gdstk and liberty-parser from PyPI, which this run did not time.
