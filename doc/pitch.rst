Row and Slice Contract
======================

1 Design
--------

Every WILQA cell is a row cell on the kit's ``CoreSite``, and slices are blocks
of one row of columns, each one bit pitch wide. A bit column holds one bit cell
at the column's left edge and ``fill_2`` and ``fill_1`` to its right. A service
column holds ``tapend_1`` at each edge that faces a bit column or ends the
slice, with fill between. ``wilqa build slices/`` draws each slice described in
``slices/`` into ``build/SLICE.gds``, writes its CDL from the description and
the cells' own CDL into ``build/slices/SLICE.cdl``, and writes a LEF of class
BLOCK whose pins are the Metal2 strips over the bit cells' pin windows. It also
writes the slice's Verilog model into ``build/verilog/SLICE.v``, with one
instance of the bit cell's own model in each bit column, so the delays and
timing checks are those that ``wilqa char`` writes for the bit cell from the
Liberty file.

The first slice is ``sreg4``, four ``gdff_1`` bits between five service
columns, 211.68 um wide. Its pins are ``D0`` to ``D3``, ``CK0`` to ``CK3`` and
``Q0`` to ``Q3``, one clock pin a bit, each on its column's own Metal2 track,
so that a datapath joins the clocks above or below the slice. Its Verilog
model is committed as ``verilog/sreg4.v``, and its Liberty comes with the
demonstrator.

2 Contract
----------

``slices/pitch.yaml`` holds the contract, and ``wilqa check pitch`` holds each
slice to it. The table gives each value with the drawing or run that set it.

.. list-table::
   :header-rows: 1
   :widths: 18 26 56

   * - key
     - value
     - chosen from
   * - ``site``
     - 0.48 x 3.78 um
     - the kit's ``CoreSite``
   * - ``rail``
     - Metal1, 0.44 um, VSS at 0 and VDD at 3.78 um
     - the kit's cells
   * - ``nwell``
     - 1.75 to 4.17 um, 0.24 um past each side
     - 70 of the kit's 84 cells
   * - ``psd``
     - 1.76 to 3.60 um and -0.18 to 0.18 um, 0.07 um past each side
     - the kit's cells
   * - ``bit_pitch``
     - 49 sites, 23.52 um (provisional)
     - ``gdff_1`` at 44 sites, rounded up to a multiple of 7 sites
   * - ``bit_offset``
     - 0 um
     - the bit cell at the column's left edge
   * - ``pin_tracks``
     - D 0.625, CK 10.445, Q 20.63 um; strips 0.2 um wide
     - the Via1 windows of ``gdff_1`` (``wilqa build``, issue 22)
   * - ``tap_span``
     - 39.84 um between tap pairs, 19.68 um to a row end
     - LU.a and LU.b, proven by the runs of section 3
   * - ``stacking``
     - row k at k x 3.78 um, odd rows mirrored
     - the kit's rows

The pin offsets lie 0.205, 0.365 and 0.05 um past the platform's 0.42 um Metal2
tracks, the same in every column, because the pin columns of ``gdff_1`` stand
on its own device grid.

3 Tap Span
----------

Both ties of ``tapend_1`` span its whole width, so the tap span is a limit on
the gap between neighbouring taps. ``python3 -m wilqa.tapspan`` composes a row
of ``tapend_1``, a gap of ``fill`` with ``gdff_1`` placed so that one of its P+
actives in NWell covers the middle of the gap, a second ``tapend_1``, and a row
end of 41 sites that ``tgdff_1`` closes flush. It runs the kit's ``run_drc.py``
with ``--no_density`` and the extra rules on, once on a gap of 83 sites and once
on the same row with one more fill site in the gap.

The table gives both runs of 2026-12-23 at 15:38 UTC.

.. list-table::
   :header-rows: 1
   :widths: 18 14 22 18 28

   * - row
     - tie to tie
     - middle to each tie
     - row end
     - markers
   * - ``tap_span``
     - 39.84 um
     - 19.92 um
     - 19.24 um
     - none
   * - ``tap_span_wide``
     - 40.32 um
     - 20.16 um
     - 19.24 um
     - one LU.a, the P+ active from x 21.44 to 21.76 um, which lies more
       than 20 um from both ties

The deck flags no LU.b on the wider row, because it flags an N+ active only
when no part of it lies within 20 um of a substrate tie, and the NMOS actives
of ``gdff_1`` reach nearer. The row end keeps LU.a and LU.b too, with the last
P+ active 19.24 um from its tie. ``tests/test_tapspan.py`` runs both rows in CI.

4 check pitch
-------------

``wilqa check pitch GDS --pitch YAML`` splits the GDS into rows of the slice
height and turns each odd row into its own orientation. It cuts each row one
grid step inside each side of every column boundary and slice edge, and holds
the cuts to the contract:

* the width is a whole number of bit pitches;
* the Metal1 interval through each rail's centre spans the rail's y and width;
* NWell and both pSD bands span their contract's y, also just past each cell's
  overhang;
* each Metal2 pin lies on its declared track, with the declared width;
* tap pairs stand at most 39.84 um apart, and each row end at most 19.68 um
  from its nearest pair.

It prints every violation with its row, x and the value against the contract,
the larger first, and exits 1 on a violation and 2 on a GDS or YAML that it
cannot read, or a GDS without rails. ``make pitch`` runs it on every slice,
and ``sreg4`` passes. The cases of ``tests/cases/pitch_cases.py`` draw a clean
two-row stack and damaged copies one grid step past each rule, and
``tests/test_pitch.py`` runs them. The faults ``pitch_rail_moved`` and
``pitch_pin_off_track`` move the VDD rail of an inner bit of ``sreg4`` up one
grid step and its D pin 5 nm off its track, and ``make pitch`` must fail each.

The check cuts at column boundaries only, as the contract states the rules, so
a step where a bit cell meets its fill inside a column is left to signoff's
``drc`` and ``abutment`` checks. It stands in signoff/pending as
``plan:weakness:pitch_inside_columns``.
