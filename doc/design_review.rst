.. =============================================================================
.. design_review.rst : design-review findings and their coverage
.. =============================================================================

==============================
WILQA Design Review Findings
==============================

1 Design
========

WILQA is a row-cell library for IHP SG13G2 built around the gated master-slave
flip-flop of A.G.M. Strollo and D. De Caro ("Low power flip-flop with clock
gating on master and slave latches", Electronics Letters, 2000), with a
transmission-gate flip-flop (``tgdff_1``) as the reference and its own QA decks
for slices, clock loads and storage nodes. Its plan is the WILQA Architecture.

The plan has had two reviews. The first gave findings R1 to R12, which the WILQA
Design Review (section 2) lists with the fix now in the plan. The second gave
three cases (issue 8), found by reading the plan and the specification with
nothing simulated. They are entered here as S1 to S3.

A finding is covered when a test or run in the tree exercises its fix. Where the
part is not built yet, the row names its key in ``signoff/pending``, where it
stays until the part and its test exist. Tests and runs marked "issue 2" were
written together with this table.

2 First Review
==============

The following table gives each finding of the first review with the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The first budget gave CI 100 minutes, and its characterisation and
       sign-off shares alone passed the 60-minute limit before the routed
       block and pytest were counted.
     - high
     - 55 minutes on 2 cores, split by step (Architecture, section 9), with
       every share measured as cells are added.
     - ``make bench`` times ``make`` and ``make test`` whole in a fresh clone
       on 2 cores, 18.0 minutes for seven cells and ``sreg4`` on 2026-12-24
       with every share within its budget, and a projection for the whole
       library of 54.8 minutes (``doc/budget.rst`` sections 2 and 4).
   * - R2
     - One ngspice run for every table point and every bisection step came to
       about 17,800 runs for two corners.
     - high
     - One ngspice process per cell, corner and table, with sweeps and searches
       in a ``.control`` loop seeded from the neighbouring point, and 3 x 3
       constraint tables.
     - ``wilqa char`` runs five processes a cell and corner (delay, setup,
       hold, passive, leakage). Each search starts from the committed
       Liberty figure, or else from a plane or line through the neighbours
       already found. ``make bench`` times the characterisation share with its
       transient count, recorded in ``doc/budget.rst``, and
       ``tests/test_char.py`` holds the search to its bracket and its count on
       synthetic push-out curves.
   * - R3
     - A full period of the 16-bit counter is 65,536 cycles, which is far too
       long for a transistor-level run.
     - high
     - The counting bench starts just below each carry and simulates a 2^m
       window. Upper bits are added from the cell sweep, and a 2^(m+1) window
       checks the sum.
     - Not built yet. Pending as ``plan:slice:gcnt16`` and
       ``plan:figure:counter_saving``.
   * - R4
     - Energy taken from ideal CK and D sources misses the charge of capacitive
       inputs, so the idle ratio and the crossover were wrong.
     - high
     - CK and D come from kit ``sg13g2_buf_1`` drivers on their own supplies,
       less the same drivers unloaded. The clock share at activity 0 is checked
       by hand against the Liberty.
     - The gating bench counts energy so (``benches/gating.sp``), and the
       rows ``gating_clock_hand_gdff_1`` and ``gating_clock_hand_tgdff_1`` of
       ``signoff/wilqa.toml`` hold the idle energy of each cell within 0.8 to
       1.25 times the Liberty hand figure at both corners (``doc/energy.rst``,
       section 3, issue 6). ``wilqa sim energy`` counts energy the same way,
       and ``tests/cases/energy_hand_check.py`` holds its energy at activity 0
       to the Liberty hand figure (``doc/energy.rst`` section 5.3).
   * - R5
     - Separate ``run_drc.py`` calls for the rule proofs took 20 to 25 minutes,
       and the density rules flagged every clean structure.
     - high
     - All structures in one GDS, one run with ``--no_density`` and the extra
       rules on, and every marker assigned to the structure that holds it.
     - Covered by ``tests/test_rule_proofs.py::test_rule_proofs_through_kit_deck``,
       which draws 180 structures of the 46 rules into one GDS and runs the
       kit's ``run_drc.py`` on it once, with ``--no_density`` and the extra
       rules on. No clean structure carries a marker, and every marker falls
       in one structure's box, which is its bounding box grown by 1 um with
       boxes at least 41 um apart (``doc/rule_proofs.rst``, issue 13). The
       marker assignment is tested on its own in the same file. The values of
       the rule table itself are held to the kit deck by
       ``tests/test_rule_table.py`` (issue 2).
   * - R6
     - ``check pitch`` was pointed at a GDS that the build never wrote, and a
       mirrored upper row could not meet a contract written for one row.
     - high
     - Slices are written to ``build/SLICE.gds``. The stacking rule is in
       ``slices/pitch.yaml``, and each row is checked in its own orientation,
       with a damaged upper row among the cases.
     - ``wilqa build slices/`` writes ``build/sreg4.gds``, which ``make pitch``
       checks. ``tests/test_pitch.py`` runs a two-row stack with its odd row
       mirrored, and a damaged upper row among its cases (``doc/pitch.rst``
       section 4, issue 22).
   * - R7
     - ``check clockload`` failed the clean ``gdff2_1``, whose raw CK drives a
       shared buffer, and had no outcome for cells without a clock or a
       Liberty.
     - high
     - The clock pin is read from the Liberty, no-logic cells are on a written
       list, unknown cells exit 2, and one clock buffer is allowed if its
       output obeys the same rule.
     - ``wilqa check clockload`` reads the clock pin from the Liberty, reports
       ``tapend_1`` and the fills as not judged and exits 2 on a cell in
       neither list, and allows one clock buffer (one inverter or two in
       series) whose output reaches only gating gates (``doc/checks.rst``
       section 2, issue 14). ``tests/test_netlist_checks.py`` covers the
       gated latch with and without raw CK on its transmission gate, the
       missing cell and the no-logic cell, and the fault
       ``clockload_slave_raw_ck`` ties the slave of ``gdff_1`` to raw CK.
       ``gdff2_1`` itself is not drawn yet (``plan:cell:gdff2_1``).
   * - R8
     - The gating-bypass patch passed the bench, because Q still moved only at
       edges and the probed inner net was unlabelled or gone.
     - high
     - Gated-clock nets are labelled in the top cell and in the CDL. The bench
       adds the idle energy ratio and the idle toggle count, and each patch
       changes layout and CDL together.
     - The labels: ``tests/test_labels.py`` draws each gated cell and finds
       a Metal1 text on Metal1 in its top cell for ``ckg`` and ``ckg_n``
       (``glatp_1``, ``glatn_1``) and ``ckgm``, ``ckgm_n``, ``ckgs`` and
       ``ckgs_n`` (``gdff_1``), each also a net of the CDL, and signoff's
       ``lvs`` item for each cell passes with them (issue 4). The gating
       bench prints the idle energy ratio and the idle toggle count, and the
       faults ``gating_bypass`` and ``naive_edge_gating`` of
       ``signoff/wilqa.toml`` patch layout and CDL together. In the run of
       ``doc/energy.rst`` the first raised the ratio to 1.75 and the second
       moved Q six times between edges (issue 6).
   * - R9
     - The damaged pitch cases were a missing tap and a width one site off,
       far past the limits, and pSD had no case.
     - medium
     - A clean case and copies one grid step (5 nm) past the limit on each side
       for every pitch rule, pSD and the tap span included.
     - Not built yet. Pending as ``plan:check:pitch``. The tap-span cases
       follow S3.
   * - R10
     - The Verilog models were written by hand, while their delays must come
       from the Liberty.
     - medium
     - ``wilqa char`` writes ``verilog/CELL.v`` from the typical Liberty,
       compared by a ``[[rebuilt]]`` entry.
     - ``wilqa char --corner tt`` writes ``verilog/tgdff_1.v`` from
       ``lib/wilqa_typ_1p20V_25C.lib``, and signoff's ``rebuilt`` item for
       ``verilog/*.v`` and its ``liberty`` item ``tgdff_1/specify`` (every
       specify value comes from the Liberty) pass in ``signoff run``.
       ``tests/test_verilog.py`` checks the chosen table entries.
   * - R11
     - The crossover was sought only between activities 0 and 0.5, although
       counter bit 0 runs at activity 1, and a sweep with no crossover had no
       outcome.
     - medium
     - Every sweep holds activities 0 and 1, and ``sim energy`` exits 1 with a
       message when the sign does not change.
     - ``wilqa/sim/energy.py`` adds 0 and 1 to every list, and
       ``tests/test_energy.py`` holds the crossover arithmetic to a change of
       sign in each direction, energies in either order, no change of sign
       and a change at a sweep point (issue 11).
   * - R12
     - The review table and the test inputs were planned in folders that the
       requirements do not name.
     - low
     - The table is ``doc/design_review.rst``, project-written inputs go to
       ``tests/cases/`` and inputs taken from elsewhere to ``tests/fixtures/``.
     - This file, and the rule-table cases in ``tests/cases/`` (issue 2).

3 Second Review
===============

The second review found S1 to S3, which the WILQA Design Review lists as R13
to R15. Each was judged by reading the plan, the kit's
latch-up rules and, for S2, the ``tgdff_1`` schematic. S2 was also simulated on
that schematic (section 3.2). S1 and S3 were not, because the reset cell and the
tap script did not exist then. All three hold for the plan as written. The following table
gives each case with its severity and coverage, and sections 3.1 to 3.3 give the
fix that this project takes into its rules.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 19 34

   * - id
     - failing case
     - severity
     - holds for the plan
     - covered by
   * - S1
     - ``gdffrn_1`` has no recovery, removal or pulse-width constraint, and no
       bench moves RN, so a cell that clears only its slave passes.
     - high
     - Yes
     - Not built yet. Pending as ``plan:cell:gdffrn_1``,
       ``plan:spec:gdffrn_1_reset_arcs`` and
       ``plan:spec:gdffrn_1_reset_bench``.
   * - S2
     - The storage-node definition leaves out the slave latch, so a flip-flop
       whose slave has lost its feedback passes ``check storage``.
     - high
     - Yes
     - ``tests/cases/review_s2_hold.py`` shows the loss (section 3.2).
       ``wilqa check storage`` takes every net driven only through
       switchable channels as a storage node, the slave node included
       (``doc/checks.rst`` section 4, issue 14). The faults
       ``storage_master_no_feedback`` and ``storage_slave_no_feedback``
       remove each feedback gate of ``tgdff_1`` in turn, and
       ``storage_latch_no_feedback`` that of ``glatp_1``;
       ``tests/test_netlist_checks.py`` holds a latch with and without its
       feedback.
   * - S3
     - The latch-up limit was applied to the spacing between taps, which leaves
       no room for ``gdff2_1`` or for a slice between two taps.
     - medium
     - Yes, already taken into ``slices/pitch.yaml``
     - ``slices/pitch.yaml`` records the measure and the values (a gap of
       39.84 um between taps and 19.68 um at a row end). The routed block's
       tap script keeps its gaps within the first
       (``tests/test_tap_script.py``), and signoff's ``routed`` check runs
       LU.a and LU.b on the block (issue 5). The pitch cases are pending as
       ``plan:check:pitch``.

3.1 S1, Reset Release
---------------------

The Architecture (section 6) gives ``wilqa char`` setup and hold tables only, and
the gating bench never moves RN. With RN low, D at 1 and CK low, a release of RN
just before the rising CK edge gives the master no time to take the 1, and
nothing in the Liberty or the Verilog flags it. Signoff's ``liberty`` check asks
for setup and hold arcs but not for recovery or removal, so it would not notice
their absence. Note also that a reset that clears only the slave goes
unnoticed, because with CK high and the master at 1 the release reopens the
slave and Q returns to 1 without an edge.

The project takes these rules for ``gdffrn_1``. RN must clear both the master and
the slave. Its Liberty carries recovery and removal of RN against rising CK and a
minimum pulse width for RN low and for CK high and low, and its Verilog specify
block takes ``$recovery``, ``$removal`` and ``$width`` from them. Signoff's
``arcs`` check then simulates each of these at one grid point. A reset bench
asserts and releases RN at both CK levels with D and the master at 1. It
counts the Q changes that follow neither a rising CK edge nor the assertion of
RN, which must be zero, so Q must stay at 0 from the release to the next rising
edge.

3.2 S2, Storage Nodes
---------------------

The Architecture (section 5) defines a storage node as a net reached from the
cell's inputs only through transmission-gate channels. In ``tgdff_1`` the slave
node ``s`` is reached from D through the master gate, the node ``m``, the
inverter to ``mb`` and the slave gate, and the inverter puts it outside that
definition. A copy without the slave's clocked-inverter feedback therefore
passes LVS and ``check storage``. At 50 MHz the node floats for only half a
period (10 ns), so the planned simulations are not expected to show the loss.
With CK stopped low the slave is in hold, and without feedback its node leaks
away.

The following table gives Q of the ``tgdff_1`` schematic and of a copy without
``MN_fbs2`` and ``MP_fbs2``, after D = 1 is taken at a rising edge at 10 ns, CK
falls at 20 ns and stays low, and D falls at 30 ns. The figures come from
``python3 tests/cases/review_s2_hold.py`` (2026-12-22, ngspice 45, kit models,
2 fF on Q). Both copies still hold Q at 25 ns, so a 50 MHz bench cannot tell
them apart, while the copy without feedback has lost Q after 200 us.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - corner
     - whole, 25 ns
     - cut, 25 ns
     - whole, 200 us
     - cut, 200 us
   * - ``typ_1p20V_25C``
     - 1.2 V
     - 1.2 V
     - 1.2 V
     - 18 uV
   * - ``slow_1p08V_125C``
     - 1.08 V
     - 1.08 V
     - 1.08 V
     - 0.68 uV

The project takes this definition. A storage node is any net whose every driver
is a switchable channel, whatever static gates lie before those channels. It is
listed when, in a phase in which every channel into it is off, no enabled
restoring driver holds it. A clocked inverter whose clock devices are on counts
as a restoring driver, because both latches of ``tgdff_1`` are held that way. The
missing-feedback fault is planted separately in the master and in the slave of a
flip-flop, beside the single-latch fault of the plan, and each must be listed.

3.3 S3, Tap Span
----------------

The kit bounds the distance from an active to its own tie, not the distance
between ties. The following table gives the two rules as the kit deck states
them.

.. list-table::
   :header-rows: 1
   :widths: 10 60 10 20

   * - rule
     - text
     - limit
     - deck
   * - LU.a
     - Max. space from any portion of P+Activ inside NWell to an nSD-NWell tie
     - 20.00 um
     - ``sg13g2_maximal.drc``, extra rules
   * - LU.b
     - Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie
     - 20.00 um
     - ``feol/7_2_latchup.drc``

The Architecture (sections 4 and 8) applies this limit to the spacing between
taps, and its pitch cases place two taps ``tap_span`` and ``tap_span`` + 5 nm
apart. A tapless cell or a pair of columns wider than the limit would then fit
between no two taps, although every active in it could lie within the limit of
a tie on one side or the other. The widths that the case estimates for
``gdff2_1`` and the bit pitch are not checked here, because neither is drawn,
but the reading of the rule is wrong whatever they turn out to be.

The project measures ``tap_span`` from each portion of active to its own tie,
and ``slices/pitch.yaml`` already records it so. The value is chosen at or below
the LU limit. Between two neighbouring tie columns the space from tie edge to
tie edge may then be up to twice ``tap_span``, and a row may end up to
``tap_span`` beyond its last tie. Check pitch and the routed block's tap script
use these derived distances. The cases of check pitch place an active exactly
``tap_span`` from its nearest tie (passes) and ``tap_span`` + 5 nm from it
(fails), on both sides of a tie and at a row end. LU.a measures inside NWell,
so the distance only counts where NWell is continuous from the active to the
tie, which the pitch contract already demands at every abutment. Note that the
LU.b code flags an N+ active only when no part of it reaches the tie, so the
project holds every portion of active to both rules as written.

4 Review Before the Sizing and Check Issues
===========================================

One further reviewer read the plan with the next five work items before they
were issued, and found R16 to R20 with three lesser findings. The following
table gives each with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R16
     - The hold bench probed ``s``, which carried no label, so under the
       layout fault that removes the slave feedback the probe voided the run
       instead of catching the fault.
     - high
     - Every storage node is labelled in the top cell and in the CDL, as the
       gated-clock nets are.
     - ``tests/test_labels.py`` finds ``m`` and ``s`` in ``tgdff_1`` and
       ``gdff_1`` and ``s`` in both latches, on Metal1 and in the CDL
       (issue 4). The hold bench (``benches/hold.sp``, a signoff
       ``[[bench]]``) reads them in 200 us CK stops at both corners, and the
       fault ``slave_no_feedback`` is caught by its row
       ``hold_node_errors_gdff_1`` in signoff's faults check (issue 12).
   * - R17
     - Re-sizing changes every device line, so fault patches written before
       it no longer apply.
     - high
     - The re-sizing brings every fault patch of a re-sized cell up to date.
     - ``tests/cases/fault_patches.py`` writes ``gating_bypass``,
       ``naive_edge_gating`` and ``slave_no_feedback`` again on the re-sized
       ``gdff_1``, and ``pin_strap_over_d`` was rewritten on the re-sized
       ``tgdff_1``. Each applies, its copy passes LVS, and signoff's faults
       check shows it caught (issue 12).
   * - R18
     - An energy hand check on E(1) - E(0) cancels the clock share, so a bench
       that loses the CK load passes it, and nodes that switch once a cycle
       were costed at C VDD^2.
     - high
     - The clock share is checked at activity 0, and the data share at
       activity 1 as transitions times C VDD^2 / 2.
     - ``tests/cases/energy_hand_check.py`` compares the energy at activity 0
       with C(CK) VDD^2 plus the CK internal energy for ``gdff_1``,
       ``tgdff_1`` and ``sg13g2_dfrbpq_1``, and E(1) - E(0) of ``gdff_1`` with
       transitions times C VDD^2 / 2 over its nets (``doc/energy.rst``
       section 5.3).
   * - R19
     - The ``tgdff_1`` area goal lay below its own 17 sites, and 60 um2 left
       too few sites for the 46 devices of ``gdff_1``.
     - medium
     - Goals are given in sites or as no larger than drawn, and an unmet
       area goal may stand in pending.
     - The ``[[goal]]`` of ``gdff_1`` (66 um2) fails at 79.83 um2 in
       ``signoff run`` and stands in ``signoff/pending`` with its gap.
   * - R20
     - The energy sweep had no CI share.
     - high
     - The sweep has 5 minutes and ``signoff run`` 20, and CI sweeps only
       ``gdff_1``, ``tgdff_1`` and ``sg13g2_dfrbpq_1`` at tt.
     - ``make`` sweeps ``gdff_1`` at tt and ss against ``tgdff_1``,
       ``sg13g2_dfrbpq_1`` and ``sg13g2_dfrbp_1``, and ``make test`` reuses
       the tt sweep. ``tests/bench.py`` times each sweep against its share, the
       ss sweep in a share of its own (``doc/budget.rst`` section 2).


The three lesser findings are covered as follows. The leakage states take Q
from the drive sequence, never from the measured Q, and a state whose measured
Q is off its rail fails the run with the state named (``tests/test_latch.py``,
issue 4). ``wilqa sim energy`` checks each crossover by a second run inside its
bracket, held to the sweep's line within 0.5 % of the reference's energy and
exiting 1 past it (R26 and R29 below). The rule-proof box margin belongs to a
part not built yet, pending as ``plan:check:rule_proofs``.

5 Review Before the CI Capacity Issues
======================================

One further reviewer read the plan with the next three work items (CI capacity,
slices with the pitch check, the decks over the kit's library) before they were
issued, and found R21 to R25 with one lesser finding. The following table gives
each with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R21
     - Four ``gdff_1`` bits between end taps leave 84.5 um between ties, and
       the fill cells were planned last, so no column could be filled to its
       pitch. At a pitch of 44 sites the Metal2 pins fall off the platform's
       tracks.
     - high
     - The bit pitch is a multiple of 7 sites, bit and service columns
       alternate above 41 sites, and the fills come with the first slice.
     - ``slices/pitch.yaml`` sets the bit pitch to 49 sites, and ``sreg4``
       puts each of its four ``gdff_1`` bits between two service columns whose
       taps face it, filled with ``fill_2`` and ``fill_1``, which signoff's
       drc, abutment, lef and routed checks hold (issue 22). ``make pitch``
       holds ``sreg4`` to the contract, and ``tests/test_tapspan.py`` runs the
       kit's deck on taps 39.84 um apart (clean) and one site farther (LU.a),
       ``doc/pitch.rst`` section 3. The pins lie 0.05 to 0.365 um off the
       platform's tracks, the same in every column (section 2 there). The
       pitch stays provisional, pending as ``plan:slice:bit_pitch``.
   * - R22
     - The pin-access record key left out the platform's ``config.mk`` and
       the kit's cell LEF, so a platform change would reuse stale records.
     - high
     - The key covers the generated script and DEF and every file they read.
     - ``wilqa/pinaccess.py`` copies every file the router reads into the
       cell's run folder and keys a record on the sha256 of those files, the
       platform ``config.mk``, the router's version line and the checker
       itself. ``tests/test_pin_access.py`` shows that a LEF moved by 5 nm, a
       changed ``config.mk`` line and a new router version each run again,
       that a matching record runs no router, and that a garbled record
       fails.
   * - R23
     - On the kit's cells a crash of a check exited 1 like a violation, and
       one unreadable cell stopped the run for every cell.
     - high
     - A finding is a per-cell line that names a rule, any other outcome
       fails, and each kit cell is judged on its own.
     - ``make kitqa`` (``wilqa/kitqa.py``) judges each kit cell and check on
       its own: a finding is a line naming the rule, and any other outcome is
       an error that fails the run unless listed with a pending row
       (``doc/kit_findings.rst``, issue 23). ``tests/test_kitqa.py`` covers a
       finding that does not fail, a garbled cell in a shared netlist that
       stops no other, and a crash inside a check, and the fault
       ``kitqa_check_crash`` raises inside ``check storage`` on the kit's
       flip-flops, which ``make kitqa`` must fail.
   * - R24
     - The CI work item could close at 35 minutes while the whole library
       projected past 55.
     - medium
     - The work item is done only when the projection fits 55 minutes.
     - ``doc/budget.rst`` section 4 projects every share for the whole
       library, with a row for each part that the work item names, to 54.8
       minutes on 2 cores, and ``make bench`` measured 18.0 minutes for
       ``make`` and ``make test`` with today's cells (section 2). The
       characterisation share alone projects 8.4 minutes over its 12, pending
       as ``plan:weakness:char_share_projection``, and the first run after a
       redraw of four cells projects to 68.5 minutes, pending as
       ``plan:weakness:redraw_run_projection``.
   * - R25
     - A characterisation that ends a transient when Q settles drops the
       gated-clock tail of ``gdff_1`` at light loads, about 3 % of its
       internal energy, which one heavy-load point would not show.
     - medium
     - Every figure at every table point of ``gdff_1`` and ``glatp_1`` is
       compared with a run of the old method, and no transient ends on Q.
     - ``tests/cases/char_method_compare.py`` runs the characteriser of
       6505e56 and the present one on the same netlists and compares every
       figure of both cells (``doc/char_method_compare.yaml``, summarised in
       ``doc/budget.rst`` section 3). No energy window is shortened, and
       ``tests/test_char.py`` holds each delay window to h from its test
       edge.

The lesser finding, that the pitch rail rule held only the outer edges of a
slice, is covered by ``wilqa check pitch``, which cuts the rails at every column
boundary: the cases of ``tests/test_pitch.py`` move and widen each rail in an
inner column, and the fault ``pitch_rail_moved`` moves the VDD rail of an inner
bit of ``sreg4``. A step inside a column is not cut
(``plan:weakness:pitch_inside_columns``).

6 Review Before the Repair of make
==================================

A run of ``make`` on a fresh clone gave R26. One fresh reviewer read the plan
with the next work items (the repair of ``make``, the characteriser held to the
kit, the denser row plan, ``gdffrn_1`` and ``gdffe_1``) and found R27 to R31.
The following table gives each with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R26
     - ``make energy`` at ss held the simulated difference at 0.275 to zero
       and failed at 2.49 % against 2 %, where the sweep's own line predicts
       -0.69 fJ, and ``make`` stopped for every new user while CI, which never
       ran ``make``, stayed green.
     - high
     - The check holds the simulated difference to the line's prediction at
       the same activity, within 0.5 % of the reference's energy, and
       ``.ci/run`` runs ``make`` before ``make test``.
     - ``tests/test_energy.py`` holds the check just inside and just past the
       bound on each side of the line, not to zero, and fails a sweep with no
       change of sign (exit 1) and a missing or garbled sweep file (exit 2).
       ``make energy`` passes at both corners (``doc/energy.rst`` section
       5.2), and ``.ci/run`` runs ``make`` and then ``make test``.
   * - R27
     - With E in both compares of ``gdffe_1``, a master that took D while E was
       high keeps it when E falls before the edge, and E rising while CK is
       high moves Q mid-cycle.
     - high
     - E ? D : Q feeds the master and its compare, E stays out of the slave
       compare, and the gating bench adds both cases.
     - Not built yet. Pending as ``plan:cell:gdffe_1``.
   * - R28
     - Every target was phony, so ``make`` then ``make test`` characterised
       both corners and routed the block twice, the ss sweep had no budget row,
       and ``timeout 55m`` bounded only ``make test``.
     - high
     - The steps are file targets, ``make``'s own steps enter the budget, and
       the bound covers the whole job.
     - The Makefile's install, build, extraction, characterisation, sweep and
       routed-block steps are files under ``build/``, and ``make test``
       depends on them. ``.ci/run`` bounds ``make`` and ``make test`` together
       at 57 minutes from its start. ``make bench`` times both commands whole
       in a fresh clone on 2 cores, with the ss sweep and the report in rows of
       their own (``doc/budget.rst`` section 2).
   * - R29
     - The crossover against ``sg13g2_dfrbpq_1`` at tt is 0.291 and the
       nearest realisable activity, 0.3, is a sweep point, so the check reran
       the sweep's own deck and compared it with itself.
     - high
     - The check runs at the nearest realisable activity strictly inside the
       bracket that is not a sweep point.
     - ``tests/test_energy.py`` places crossovers within 1/80 of a sweep
       point on either side and at a sweep point, and requires a check
       activity strictly inside the bracket that no sweep point equals, and a
       bracket with no such activity exits 2. In ``make energy`` the check
       against ``sg13g2_dfrbpq_1`` at tt runs at 0.275, not 0.3.
   * - R30
     - The constraint reference run leads D by a fixed 0.9 ns, 94 ps above the
       ss setup of ``gdff_1``, so a slower input stage pushes the reference
       out and the setup tables come out short with no error.
     - high
     - The lead doubles from 0.5 ns for each cell, corner and table until a
       reference at twice the lead agrees within 1 %, or the run exits 2.
     - ``tests/test_setup_far_reference.py`` bisects the ss setup and hold of
       ``gdff_1`` against D 4 ns from the clock after a 3 ns CK pulse, within
       5 % or 2 ps of the Liberty. Every constraint run checks its lead and
       phases at twice their length.
   * - R31
     - The slice pin tracks copy the windows of ``gdff_1`` as last drawn, so a
       redraw moves them, ``tgdff_1`` can never reach Q, and RN and E have
       none.
     - high
     - The tracks of D, CK, Q, RN and E are fixed within the narrowest bit
       cell, and every bit cell takes its windows from the contract.
     - Not built yet. Pending as ``plan:slice:pin_tracks``.
