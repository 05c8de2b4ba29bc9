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

The following table gives the shares measured by ``make bench`` on 2026-12-22,
on an 8-core machine with every step held to 2 cores, with ``tgdff_1`` and
``tapend_1`` built.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - share
     - budget (min)
     - measured (s)
     - command
   * - install
     - 3
     - 4.9
     - ``pip install -e .``, packages already cached
   * - build, LVS netlists, extraction
     - 3
     - 1.2
     - ``wilqa build slices/`` (0.3 s) and ``signoff extract`` (0.9 s)
   * - characterisation
     - 12
     - not measured
     - not built yet (issue 3)
   * - routed block
     - 6
     - not measured
     - not built yet (issue 5)
   * - pytest
     - 6
     - 2.0
     - ``pytest -q tests``, 31 tests
   * - ``signoff run``
     - 25
     - 15.5
     - ``signoff run signoff/wilqa.toml``, whole
   * - total
     - 55
     - 23.6
     -

The install figure holds only the project's own package, because the machine
already had the other packages. A fresh CI machine also downloads gdstk and
liberty-parser from PyPI, which this run did not time.
