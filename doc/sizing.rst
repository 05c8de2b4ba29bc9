========================================
WILQA Device Sizing of the First Cells
========================================

1 Design
========

The first four logic cells (``tgdff_1``, ``glatp_1``, ``glatn_1``, ``gdff_1``) were
drawn with every device at 0.74 um (``sg13_lv_nmos``) and 1.12 um (``sg13_lv_pmos``).
They are now drawn with a width per device, taken from a size table in each cell's
``layout.py`` (``SIZES``) that must equal the widths of its CDL. Every device keeps
L = 0.13 um and none is folded. The output inverter of every cell keeps the 0.74/1.12 um
of the kit's drive-1 cells, and the feedback devices of the gated cells go down to
0.15 um. The following table gives the chosen widths in um (NMOS/PMOS).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - group
     - ``tgdff_1``
     - ``glatp_1``
     - ``glatn_1``
     - ``gdff_1``
   * - clock inverters (``ckn``, ``ckp``)
     - 0.42/0.64
     - none
     - none
     - none
   * - data inverter (``dn``)
     - none
     - 0.42/0.64
     - 0.42/0.64
     - 0.42/0.64
   * - compare and gating gate (``g*``, ``gm*``, ``gs*``)
     - none
     - 0.42/0.64
     - 0.42/0.64
     - 0.42/0.64
   * - gated-clock inverters (``ckg``, ``ckgm``, ``ckgs``)
     - none
     - 0.42/0.64
     - 0.42/0.64
     - 0.42/0.64
   * - transmission gates (``tg*``)
     - 0.42/0.42
     - 0.42/0.42
     - 0.42/0.42
     - 0.42/0.42
   * - feedback (``fb*``)
     - 0.30/0.30
     - 0.15/0.15
     - 0.15/0.15
     - 0.15/0.15
   * - inner inverters (``invm``, ``mb``, ``m2``)
     - 0.42/0.64
     - none
     - none
     - 0.42/0.64
   * - output complement (``qb``)
     - none
     - 0.30/0.45
     - 0.30/0.45
     - 0.30/0.45
   * - output inverter (``q``)
     - 0.74/1.12
     - 0.74/1.12
     - 0.74/1.12
     - 0.74/1.12

The cells keep their widths in sites (17, 22, 22 and 44), because the device columns,
not the device widths, set the width of a row cell.

2 Drawing
=========

A gate column takes its own NMOS and PMOS width. NMOS active grows up from the VSS side
of the row plan and PMOS active down from the VDD side, so the gate lanes stay where
the widest device puts them. A slot is as tall as its taller neighbouring gate, and
never less than one contact with its Cnt.c enclosure (0.30 um). Active steps down
to a narrower gate at the end of the slot's contact enclosure, 0.15 um before the gate
poly, which keeps Gat.d (0.07 um), and halfway between two gates in series. A width
below Act.a (0.15 um), above the row plan or off the 5 nm grid stops the build with
exit 2, naming the cell, the device and its strip (``tests/test_draw_widths.py``).

The shorter slot contacts left some Metal1 pieces too short for M1.d. The router now
rejects a finished routing in which any column has no room to grow each net's Metal1
to M1.d, and grows them from the bottom up in a fixed order (``tests/test_route_fill.py``).
The earlier fill grew nets in the order of a Python set and could take a neighbour's
room.

3 Pre-layout Study
==================

The study ran on the CDL netlists with the kit's models at tt (1.2 V, 25 C), on the
bench of ``wilqa sim energy``: kit ``sg13g2_buf_1`` drivers on their own supplies, Q
loaded by ``sg13g2_inv_1``, 50 MHz, 40 measured cycles. Each cell has a base point,
its present widths, and one device group moved at a time through four widths, with
combined points added to the script after a first run. The kit's ``sg13g2_dfrbpq_1`` ran from
its own CDL as the pre-layout bar. Clock-to-Q is taken at 50 %, setup is the least D
lead at which Q holds D 1 and 2 ns after the edge (the closing edge of a latch), and
pin capacitance is charge over VDD on one ramp. ``doc/sizing_study.yaml`` holds every
point (``tests/cases/sizing_study.py``, run on 2026-12-23 at 11:44 UTC, 106 points,
965 s on 5 cores).

The following table gives the points that decided the groups, for ``tgdff_1`` and
``gdff_1`` (energies in fJ a cycle at D activity 0 and 1, times in ps).

.. list-table::
   :header-rows: 1
   :widths: 12 18 9 9 9 9 9 9 8 8

   * - cell
     - point
     - E(0)
     - E(1)
     - CK-Q rise
     - CK-Q fall
     - setup rise
     - setup fall
     - C(D) fF
     - C(CK) fF
   * - ``tgdff_1``
     - all 0.74/1.12
     - 31.28
     - 57.16
     - 150.9
     - 134.4
     - 2.1
     - 18.2
     - 7.78
     - 3.49
   * - ``tgdff_1``
     - base
     - 23.06
     - 37.51
     - 129.1
     - 142.9
     - 1.7
     - 10.9
     - 3.62
     - 3.63
   * - ``tgdff_1``
     - small clock
     - 13.16
     - 22.74
     - 126.5
     - 138.8
     - -0.4
     - 9.4
     - 2.30
     - 2.05
   * - ``gdff_1``
     - all 0.74/1.12
     - 8.00
     - 113.02
     - 213.5
     - 243.9
     - 216.7
     - 228.5
     - 7.88
     - 5.24
   * - ``gdff_1``
     - base
     - 4.58
     - 69.05
     - 214.0
     - 284.6
     - 213.1
     - 230.9
     - 4.37
     - 2.98
   * - ``gdff_1``
     - floor
     - 2.45
     - 36.30
     - 190.9
     - 233.0
     - 161.3
     - 181.6
     - 2.77
     - 1.57
   * - kit
     - ``sg13g2_dfrbpq_1``
     - 25.51
     - 52.86
     - 158.5
     - 153.4
     - 89.3
     - 88.6
     - 1.67
     - 3.59

Before layout every group pointed the same way. Narrower clock inverters, transmission
gates and feedback devices saved energy at little cost in delay, and the narrowest
gated-clock inverters were even the fastest, because their own gate load on the
compare output fell faster than their drive. The schematic study therefore chose the
smallest points (``small_clock`` for ``tgdff_1`` with a 0.74/1.12 um output, and
``floor`` with the same output for the gated cells), which met every goal of section 6
before layout.

4 Layout Trials
===============

The schematic points were drawn and extracted, and ``tests/cases/sizing_study.py
--layout`` ran the same figures on the extracted netlists of the cells and of the
kit's ``sg13g2_dfrbpq_1`` (extracted from the kit's layout by the same extractor). The
trials were throwaway runs in a scratch tree on 2026-12-23 between 11:55 and 12:15 UTC,
whose record files were not kept. The following table gives their figures with the
kit's.

.. list-table::
   :header-rows: 1
   :widths: 22 12 9 9 9 9 9 9 8

   * - trial
     - cell
     - E(0)
     - E(1)
     - CK-Q rise
     - CK-Q fall
     - setup rise
     - C(D) fF
     - C(CK) fF
   * - schematic choice
     - ``tgdff_1``
     - 32.21
     - 48.22
     - 244.6
     - 249.1
     - -22.1
     - 3.73
     - 2.83
   * - schematic choice
     - ``gdff_1``
     - 4.82
     - 92.19
     - 527.5
     - 526.6
     - 489.0
     - 7.29
     - 3.13
   * - A (chosen)
     - ``tgdff_1``
     - 33.73
     - 52.20
     - 233.5
     - 213.9
     - -36.5
     - 4.89
     - 2.80
   * - A (chosen)
     - ``gdff_1``
     - 6.46
     - 109.00
     - 350.0
     - 395.0
     - 384.0
     - 8.42
     - 4.27
   * - B
     - ``tgdff_1``
     - 36.80
     - 54.00
     - 194.9
     - 198.7
     - -20.7
     - 4.84
     - 3.36
   * - B
     - ``gdff_1``
     - 6.12
     - 112.48
     - 426.2
     - 526.4
     - 318.4
     - 8.69
     - 4.04
   * - kit
     - ``sg13g2_dfrbpq_1``
     - 27.02
     - 59.01
     - 145.5
     - 156.7
     - 112.2
     - 1.70
     - 3.18

After layout the wiring dominated. The schematic choice of ``tgdff_1`` spent 32.2 fJ
a cycle idle instead of 13.2 fJ, and the gated cells lost most of their speed: the
0.15/0.22 um gated-clock inverters and the 0.22/0.34 um compare stacks drive about
5 fF of wire each, so CK to Q of ``gdff_1`` rose to 527 ps, and at the slow corner the
master of ``gdff_1`` took longer than the characteriser's reference lead of 0.5 ns to
open. Trial A keeps the transmission gates, inner inverters and compare gates at
0.42/0.64 um and the gated-clock inverters at 0.42/0.64 um, and takes the small
feedback devices of the schematic choice. Trial B made the clock drivers of both cells
stronger (``ckp`` and the gated-clock inverters at 0.74/1.12 um, with 0.30/0.74 um
compare gates): ``tgdff_1`` gained 39 ps of CK to Q for 3.1 fJ and a CK pin past
2.8 fF, and ``gdff_1`` became slower, because the larger inverter loads the weak
compare output. A is the chosen point.

5 Chosen Point Against the Drawn Cells Before
=============================================

The following table compares the drawn cells before the re-sizing (the cells of commit
ff9234b, ``doc/sizing_layout_ff9234b.yaml``, run on 2026-12-23 at 12:18 UTC) with the
re-sized cells (``doc/sizing_layout.yaml``, run on 2026-12-23 at 12:16 UTC), on the
extracted netlists at tt.

.. list-table::
   :header-rows: 1
   :widths: 14 10 9 9 9 9 9 9 9 9

   * - cell
     - cells
     - E(0)
     - E(1)
     - CK-Q rise
     - CK-Q fall
     - setup rise
     - setup fall
     - C(D) fF
     - C(CK) fF
   * - ``tgdff_1``
     - before
     - 49.10
     - 76.49
     - 200.1
     - 156.0
     - -28.4
     - 8.7
     - 8.57
     - 4.00
   * - ``tgdff_1``
     - re-sized
     - 33.73
     - 52.20
     - 233.5
     - 213.9
     - -36.5
     - 1.2
     - 4.89
     - 2.80
   * - ``glatp_1``
     - before
     - 3.67
     - 77.89
     - 280.1
     - 292.4
     - 206.8
     - 275.8
     - 8.70
     - 2.33
   * - ``glatp_1``
     - re-sized
     - 2.64
     - 56.92
     - 347.9
     - 389.4
     - 267.0
     - 368.5
     - 6.51
     - 1.66
   * - ``glatn_1``
     - before
     - 4.86
     - 71.28
     - 338.3
     - 374.7
     - 293.6
     - 234.7
     - 8.30
     - 3.17
   * - ``glatn_1``
     - re-sized
     - 3.49
     - 51.20
     - 394.3
     - 460.3
     - 352.7
     - 300.6
     - 6.18
     - 2.26
   * - ``gdff_1``
     - before
     - 8.88
     - 146.47
     - 297.4
     - 304.1
     - 304.9
     - 277.7
     - 10.44
     - 5.93
   * - ``gdff_1``
     - re-sized
     - 6.46
     - 109.00
     - 350.0
     - 395.0
     - 384.0
     - 326.7
     - 8.42
     - 4.27

The re-sizing cuts energy by 27 to 32 % at both activities and costs 17 to 37 % of
CK to Q. A latch's CK to Q runs from the opening edge.

5.1 Clock wires
---------------

The coupling between the nets that swing in opposite senses, summed over the extracted
capacitors (``tests/cases/clock_coupling.py``, ``doc/clock_coupling.yaml``: before on
the cells of ff9234b at 09:31 UTC, after on the re-sized cells at 12:17 UTC), is given
below in fF, with the length over which the two nets run on neighbouring Metal2 tracks
as the router placed them (read from the router's board by a throwaway script, not
kept).

.. list-table::
   :header-rows: 1
   :widths: 14 18 12 12 14 14

   * - cell
     - pair
     - before fF
     - after fF
     - side by side before
     - side by side after
   * - ``tgdff_1``
     - ``ckn``, ``ckp``
     - 2.54
     - 1.88
     - 7.67 um
     - 3.84 um
   * - ``glatp_1``
     - ``ckg``, ``ckg_n``
     - 1.34
     - 1.34
     - 3.79 um
     - 3.79 um
   * - ``glatn_1``
     - ``ckg``, ``ckg_n``
     - 0.39
     - 0.41
     - 0 um
     - 0 um
   * - ``gdff_1``
     - ``ckgm``, ``ckgm_n``
     - 0.89
     - 1.14
     - 1.17 um
     - 2.33 um
   * - ``gdff_1``
     - ``ckgs``, ``ckgs_n``
     - 1.11
     - 0.76
     - 2.33 um
     - 0 um

``ckn`` and ``ckp`` each need a Metal2 track below the gate lanes and one above them,
because every clocked column of ``tgdff_1`` has one clock on its NMOS pad and the other
on its PMOS pad. The track order of ``tgdff_1`` was found by trying orders and pin
windows, and halves their side-by-side run. No order or window tried kept them apart
entirely, and neither did a floorplan with the clock inverters between master and
slave, which did not route (864 option sets tried). Keeping the gated-clock pairs of
``glatp_1`` and ``gdff_1`` apart made their routing fail, so their tracks are where the
router put them.

6 Goals
=======

The following table gives the goals of the re-sizing against the figures on the
extracted netlists at tt (``doc/sizing_layout.yaml``, 12:16 UTC, and the energy sweep
of section 7).

.. list-table::
   :header-rows: 1
   :widths: 12 34 28 26

   * - cell
     - figure
     - goal
     - measured
   * - ``tgdff_1``
     - energy a cycle at activity 0
     - at most 27.02 fJ (``sg13g2_dfrbpq_1``)
     - 33.73 fJ, missed
   * - ``tgdff_1``
     - energy a cycle at activity 1
     - at most 59.01 fJ
     - 52.20 fJ, met
   * - ``tgdff_1``
     - D and CK pin capacitance
     - D at most 2.5 fF, CK at most 2.8 fF
     - D 4.89 fF (CK low), missed; CK 2.80 fF on the bench's fast ramp, but
       3.33 fF in the Liberty file at the middle slew, missed
   * - ``tgdff_1``
     - area
     - 17 sites
     - 17 sites, met
   * - ``tgdff_1``
     - CK to Q
     - within 10 % of 145.5 and 156.7 ps
     - 233.5 and 213.9 ps, missed
   * - ``gdff_1``
     - energy a cycle at activity 0
     - at most a quarter of 27.02 fJ (6.76 fJ)
     - 6.46 fJ, met; 0.249 of ``sg13g2_dfrbpq_1`` on the converged bench
       (``doc/energy.rst`` section 5.4)
   * - ``gdff_1``
     - crossover against ``tgdff_1``
     - at least 0.40
     - 0.324 from activities 0 and 1, missed
   * - ``gdff_1``
     - area
     - no larger than drawn and at most 60 um2
     - 44 sites (79.83 um2), the same; 60 um2 missed

Each missed goal stands in ``signoff/pending``.

7 Views and Checks
==================

Liberty, Verilog, LEF and ``doc/cells.rst`` were rebuilt from the re-sized cells
(``wilqa char`` at both corners on 2026-12-23 at 12:48 UTC, then ``wilqa report``).
The following table gives the figures of ``doc/cells.rst`` at tt (CK to Q at the
table entry [1][1], constraints at [0][0]).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - cell
     - C(CK) fF
     - C(D) fF
     - CK-Q rise ps
     - CK-Q fall ps
     - setup ps
     - hold ps
   * - ``tgdff_1``
     - 3.33
     - 6.50
     - 326.4
     - 304.3
     - 8.2
     - 68.1
   * - ``gdff_1``
     - 4.30
     - 9.54
     - 431.6
     - 472.9
     - 581.1
     - -296.9
   * - ``sg13g2_dfrbpq_1`` (kit Liberty)
     - 2.77
     - none
     - 259.6
     - 246.8
     - 112.5
     - -34.2

Three characteriser changes were needed for the re-sized cells, and are listed in
``signoff/pending`` as not compared against the previous method. The capture pulse
of the delay deck grows with the load, because a slave whose feedback is driven from
Q kept its old state when the clock fell before a heavily loaded Q had crossed. A
flip-flop's D leads each delay test edge by 2 ns, because a shorter lead pushed CK
to Q of ``gdff_1`` at ss out by 44 %. Pin capacitance is taken at the middle slew of
the index, where the second slew lay 1.36 times below signoff's figure for CK of
``tgdff_1`` at ss. The lead of the constraint decks' reference runs is derived for
each cell and corner (``doc/cells.rst`` section 6).

The hold bench (``benches/hold.sp``) stops CK at each level for 200.1 us with D
against the stored value, at both stored values, and reads Q and the storage nodes
four times in every stop. A read more than 10 % of VDD from its expected rail is an
error. Every cell gave 0 errors at both corners, with its 0.15 um feedback devices
(the spec rows of ``signoff run --only spec`` on the re-sized cells, 2026-12-23 at
12:50 UTC). The fault ``slave_no_feedback``
removes the slave's feedback gate of ``gdff_1`` from layout and CDL, and its row
``hold_node_errors_gdff_1`` catches it in signoff's faults check.

Signoff's arcs check found one figure of the re-sized cells past its bound. It takes
the CK edges of ``glatp_1`` with D and Q low from the DC solution, where the compare
stack's inner nodes ``gn1`` and ``gn3`` sit near 0 V, and found 1.159 fJ at ss against
the 0.064 fJ of the Liberty file, which holds the idle clock. ``tests/cases/glatp_1_ck_energy.py``
(``doc/glatp_1_ck_energy.yaml``, ss, 2026-12-23 at 12:57 UTC) pulses CK five times
with D and Q low: the first cycle from the DC solution takes 1.259 fJ and the next
four lie between -0.021 and 0.018 fJ. The item stands in ``signoff/pending``.
