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
``tapend_1`` built and ``tgdff_1`` characterised.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 36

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
     - 1.5
     - ``wilqa build slices/`` (0.5 s) and ``signoff extract`` (1.0 s)
   * - characterisation
     - 12
     - 113.4
     - ``wilqa char`` at the typical corner (56.6 s, 442 transients) and the
       slow corner (56.8 s, 454 transients), 2 jobs each
   * - routed block
     - 6
     - not measured
     - not built yet (issue 5)
   * - pytest
     - 6
     - 14.2
     - ``pytest -q tests``
   * - ``signoff run``
     - 25
     - 21.9
     - ``signoff run signoff/wilqa.toml``, whole
   * - total
     - 55
     - 155.9
     -

The characterisation of ``tgdff_1`` at both corners takes 1.9 minutes of the
3 minutes that the first flip-flop may use. The install figure holds only the
project's own package, because the machine already had the other packages. A
fresh CI machine also downloads gdstk and liberty-parser from PyPI, which this
run did not time.
