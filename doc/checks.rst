Netlist Checks
==============

1 Design
--------

Two decks read each cell's transistors as the kit's LVS deck extracts them
from the layout. ``make lvs`` runs the kit's ``run_lvs.py`` with ``--net_only``
and ``--run_mode=deep`` on every GDS under ``build/gds``, one run folder a
cell, and copies each ``CELL_extracted.cir`` to ``build/lvs/CELL.cir``.
``make checks`` then runs

* ``wilqa check clockload build/lvs/*.cir``, which holds the gate load on the
  clock pin to the Liberty capacitance of that pin, and the raw clock of a
  gated cell to its gating gates, and
* ``wilqa check storage build/lvs/*.cir``, which lists every storage node that
  floats while its latch is closed.

Both take the cell name from the file name and the pins from the typical
Liberty file (``lib/wilqa_typ_1p20V_25C.lib`` unless ``--liberty`` names
another). A cell on the list of cells without logic (``tapend_1``, ``fill_1``,
``fill_2``) is reported as not judged. A cell in neither that list nor the
Liberty, and a netlist that is missing, empty or holds a line that the reader
does not parse, end the command with exit status 2, naming the file. Each
netlist is judged on its own, so one such file does not hide the verdicts of
the others. A check that finds a fault exits 1.

Both checks read the netlist at switch level. A node inside a stack has
channels only, and no gate, pin or supply on it. The network of a net is every
device reached from it through stack nodes. A net is a static gate output when
its network's pull-up and pull-down conduct in exactly complementary ways for
every value of the network's gate inputs, each taken on its own. Channels from
the net to other nets, such as the transmission gate that an inverter feeds,
are not part of its gate.

2 check clockload
-----------------

The clock pin is the ``clocked_on`` pin of an ``ff`` group or the ``enable``
pin of a ``latch`` group. A cell without either is not judged. The check sums
W x L of the gates on the clock pin, on each net driven by inverters from it
(buffered), and on each net that drives the gate of a transmission gate
(internal clock nets). The sum on the clock pin is turned into a capacitance
with the oxide capacitance of the kit's model cards at the typical corner
(``libs.tech/ngspice/models/sg13g2_moslv_parm.lib``, ``epsroxo`` 3.9,
``toxo`` 2.2404 nm for ``sg13g2_lv_nmos`` and 1.9704 nm for
``sg13g2_lv_pmos``), which gives 15.413 and 17.525 fF/um2.

The Liberty capacitance must lie between 0.5 and 2.0 times that figure. It is
lower than W x L x Cox for a gate whose channel does not invert over the edge,
such as a device in a stack whose inner node floats, which keeps little more
than its overlap (about 0.45 of W x L x Cox at these lengths). It is higher by
the overlap, fringe and the cell's own wiring. A ratio outside the band means a
gate on the pin that the Liberty does not carry, or Liberty load that no gate
on the pin explains.

A cell is gated when its clock, or one clock buffer from it, drives a static
gate with another input. In a gated cell the clock may reach only such gating
gates, or the input of one clock buffer (one inverter, or two in series) whose
output obeys the same rule. A clock on a device in no static gate (a
transmission gate or a clocked stack), a second buffer, or a third inverter in
series fails the cell.

The table below gives the figures of ``make checks`` on 2026-12-23 at 13:36
UTC, on the cells of commit ddfc9aa.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 14 10 12

   * - cell
     - W x L on CK (um2)
     - gates on CK (fF)
     - Liberty CK (fF)
     - ratio
     - gated
   * - ``tgdff_1``
     - 0.1378
     - 2.30
     - 3.33
     - 1.45
     - no
   * - ``glatp_1``
     - 0.1378
     - 2.30
     - 1.67
     - 0.73
     - yes
   * - ``glatn_1``
     - 0.1378
     - 2.30
     - 2.26
     - 0.98
     - yes
   * - ``gdff_1``
     - 0.2756
     - 4.60
     - 4.30
     - 0.94
     - yes

The lowest ratio is that of ``glatp_1``, whose NFET on CK stands in a stack
whose inner node is cut off whenever D equals Q, so its channel does not invert
on those edges.

3 Hand Check of tgdff_1
-----------------------

In ``cells/tgdff_1/tgdff_1.cdl`` CK drives the clock inverter alone:
``MN_ckn`` (0.42 x 0.13 um) and ``MP_ckn`` (0.64 x 0.13 um). Multiplied out
from those two lines, that is 0.0546 um2 of NFET gate and 0.0832 um2 of PFET
gate. With
3.9 x 8.854e-12 F/m divided by the oxide thickness, the NFET gives
0.0546 x 15.41 = 0.842 fF and the PFET 0.0832 x 17.53 = 1.458 fF, so
2.300 fF in all. The check gave 0.1378 um2 and 2.30 fF in the run of
section 2, and ``lib/wilqa_typ_1p20V_25C.lib`` gives CK of ``tgdff_1`` as
3.326 fF, a ratio of 1.45. The extracted netlist carries the same two
devices as the CDL, so a factor of 2 or a swapped device kind would show
here.

4 check storage
---------------

A storage node is a net that is neither a supply, an input pin, a stack node
nor a static gate output, and has channels on it. It is driven only through
switchable channels (transmission gates and clocked stacks), whatever gates
come before them, so the slave node of a flip-flop behind the master's
inverter is one.

The check settles the cell for every value of its input pins and every charge
on its storage nodes. In each state, a channel conducts when its gate is at a
known level that turns it on, and nets joined by conducting channels take the
level of the supply or input pin they reach, or else keep their charge. A
supply or input pin is split at every device, so two paths never join through
it. Levels are settled again until none changes, within 200 passes, and a cell
that does not settle ends the command with exit status 2. A storage node that
reaches no supply or input pin in some state floats there, and is listed with
the clock levels of those states.

In the run of section 2, ``m`` and ``s`` of ``tgdff_1`` and ``gdff_1`` and
``s`` of ``glatp_1`` and ``glatn_1`` are storage nodes, and each is held in
every phase.

5 Faults and Tests
------------------

Each fault below is a ``[[fault]]`` patch in ``signoff/wilqa.toml`` that
changes the layout and the CDL together, so LVS still matches. Its command is
``make checks`` on the patched cell.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - fault
     - cell
     - must fail
   * - ``clockload_slave_raw_ck``
     - ``gdff_1``, slave latch on raw CK
     - ``check clockload``, CK on a transmission gate of a gated cell
   * - ``storage_master_no_feedback``
     - ``tgdff_1``, no master feedback
     - ``check storage``, ``m`` floats with CK high
   * - ``storage_slave_no_feedback``
     - ``tgdff_1``, no slave feedback
     - ``check storage``, ``s`` floats with CK low
   * - ``storage_latch_no_feedback``
     - ``glatp_1``, no feedback
     - ``check storage``, ``s`` floats

``tests/test_netlist_checks.py`` runs both checks on cases that
``tests/cases/netlist_checks.py`` writes: the band edges just inside and just
outside on each side, two clock nets with unequal sums in both device orders,
a gated latch with and without raw CK on its transmission gate, a latch with
and without feedback, a cell missing from the Liberty, a netlist with an
unparsed line, an empty netlist and a missing one. It also holds the gate
capacitance per area to the kit's model card.
