.. =============================================================================
.. routed_block.rst : the routed block on every row cell
.. =============================================================================

=========================
 WILQA Routed Block
=========================

1 Design
========

``wilqa_block`` is a 16-bit counter with a capture register, placed and routed
by OpenROAD flow scripts on the ihp-sg13g2 platform with the WILQA cells added
as extra LEF, Liberty and GDS. It proves that the row cells place in the
platform's rows, abut the kit's cells, route, and pass the kit's DRC and LVS
as one layout.

The counter clears on ``clr``, counts while ``en`` is high and holds
otherwise. Bit k toggles at activity 2^-k. Bits 0 to 2 use ``tgdff_1`` and
bits 3 to 15 use ``gdff_1`` (``TG_BITS`` = 3). This split does not follow the
measured crossover, which would put bit 2 on ``gdff_1``. The capture register takes the count on a rising edge of ``clk`` while ``cap`` is
high. Each of its bits is a ``glatn_1`` master, open while ``clk`` is low,
followed by a ``glatp_1`` slave, open while ``clk`` is high. The block grows
with every new row cell.

2 Ports
=======

The following table gives the ports of ``wilqa_block``.

.. list-table::
   :header-rows: 1
   :widths: 14 10 8 68

   * - port
     - direction
     - width
     - function
   * - ``clk``
     - input
     - 1
     - clock, 50 MHz in the SDC
   * - ``en``
     - input
     - 1
     - count enable
   * - ``clr``
     - input
     - 1
     - synchronous clear, over ``en``
   * - ``cap``
     - input
     - 1
     - capture enable of the register
   * - ``count``
     - output
     - 16
     - counter state
   * - ``held``
     - output
     - 16
     - capture register

3 Sources
=========

The block lives in ``flow/``. The following table lists its files.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - file
     - contents
   * - ``config.mk``
     - flow settings, with the library views taken from ``build/``
   * - ``wilqa_block.v``
     - RTL, instantiating the WILQA cells by name
   * - ``wilqa_block.sdc``
     - 50 MHz clock, 20 % of the period as input and output delay
   * - ``tap.tcl``
     - tap script, which places ``tapend_1``

``make flow`` characterises the cells and runs the flow, and ``make
flow-only`` runs the flow on the views already built. Both write to
``build/flow/``. The WILQA cells are on the flow's do-not-use list, so
synthesis and timing repair only place them where the RTL does.

4 Floorplan, Taps and Fill
==========================

The core is sized for 40 % utilisation at synthesis, with the platform's core
margin and power grid. The input and output pins are placed on the top and
bottom edges. On the left and right edges every Metal1 rail climbs to the
TopMetal1 ring through a via stack. With pins on all four edges (two runs of
2026-12-22 between 23:50 and 23:59 UTC), Metal3 pins among these stacks kept
two spacing violations open through more than twenty iterations of the
detailed router, which took 9.4 and 9.6 CPU minutes against 3.8 with the pins
on the top and bottom edges.

``tap.tcl`` places ``tapend_1`` at both ends of every row and as few between
them as keep every gap, from the edge of one tap to the edge of the next,
within ``tap_span.gap`` of ``slices/pitch.yaml`` (39.84 um, 83 sites). The
value follows from LU.a and LU.b of the kit, which allow 20 um from any active
to its own tie, because both ties of ``tapend_1`` span its whole width.
``tests/test_tap_script.py`` runs the script on rows whose gaps come out
exactly at the span and one site past it.

Rows are filled with the kit's ``sg13g2_fill_1``, ``_2``, ``_4`` and ``_8``
only, never with its decap cells. The plan gives M1.b against the decaps as
the reason. The kit's DRC deck found no violation when
``tests/cases/decap_beside_row_cells.py`` placed ``sg13g2_decap_4`` and
``sg13g2_decap_8`` on both sides of every row cell in every pairing of N and
FN (2026-12-23, 00:12 UTC), so that reason was not reproduced with the cells
as drawn now.

5 Results
=========

The following table gives the figures of the flow run of 2026-12-23 (00:00 to
00:03 UTC, 8 cores) from its final report at the typical corner
(``sg13g2_stdcell_typ_1p20V_25C`` and ``wilqa_typ_1p20V_25C``), with
parasitics from OpenRCX. The same sources run again at 00:03 UTC with two
cores gave the same routed database.

.. list-table::
   :header-rows: 1
   :widths: 44 18 38

   * - figure
     - value
     - note
   * - worst negative slack, total negative slack
     - 0, 0
     - setup and hold
   * - worst setup slack
     - 5.65 ns
     - ``cap`` to a ``glatn_1`` master, against the opening edge
   * - worst hold slack
     - 0.31 ns
     - ``tgdff_1`` of bit 2 to itself
   * - setup skew
     - 0.01 ns
     - after clock tree synthesis
   * - minimum period
     - 5.19 ns
     - includes the 4 ns input and output delays
   * - total power
     - 66.2 uW
     - at the flow's default activity, 81 % in the clock group
   * - die area
     - 15997 um2
     - core 7929 um2
   * - instance area
     - 4329 um2
     - 54.6 % of the core, fill cells excluded
   * - sequential cell area
     - 2408 um2
     - 3 ``tgdff_1``, 13 ``gdff_1``, 16 ``glatn_1``, 16 ``glatp_1``
   * - taps
     - 92
     - four in each of 23 rows of 190 sites
   * - fill cells
     - 394
     - 72, 72, 58 and 192 of fill_1, _2, _4 and _8
   * - routed wire length
     - 4667 um
     - 1159 vias, no violation left in the detailed router

The setup slack of a latch is measured to its opening edge, so the 5.65 ns is
the time left before ``glatn_1`` opens on the falling edge of ``clk``. The
minimum period is the one that the flow reports, and its port paths carry the
fixed 4 ns delays of the SDC. The power figure uses the flow's default
switching activity, not a simulated workload, and is given for the record
only.

6 Sign-off
==========

signoff's ``routed`` check reads ``6_final.odb`` and ``6_final.gds`` of the
run, as named in ``[routed]`` of ``signoff/wilqa.toml``. In a ``signoff run
--only routed`` on the run of section 5 (2026-12-23, 00:12 UTC), it found
every row cell in the block as drawn now, 664 instances, 2228 devices matched
in LVS and no DRC violation, LU.a and LU.b included. The check notes that it does not judge the
block's timing, antennas or density, so none of these is claimed here beyond
the flow's own reports.
