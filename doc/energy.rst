.. =============================================================================
.. energy.rst : gating bench figures and the idle energy from Liberty
.. =============================================================================

=============================
 WILQA Gating and Idle Energy
=============================

1 Bench
=======

The gating bench (``benches/gating.sp``) holds every gated flip-flop beside
``tgdff_1`` at 50 MHz. Each cell has its own supply, its CK and D come from kit
``sg13g2_buf_1`` drivers on their own supplies, and Q drives one
``sg13g2_inv_1``. A third pair of drivers, fed by the same ideal ramps, drives
nothing. The energy of a cell is that of its own supply plus that of its two
drivers less that of the unloaded pair, so the CK and D input loads count as a
real driver pays them. signoff runs the deck on the extracted netlists at both
corners, and ``python3 -m wilqa.sim.gating`` reads the waveforms that it
writes.

CK rises at 10 ns and every 20 ns after. D pulses while CK is high and while
it is low, at both levels of Q, and later leaves Q after two or more idle
cycles, once in each sense with CK high and with CK low. D never moves within
3 ns of a rising edge. From 435 ns D rests at 0 and then at 1, and the idle
energy is taken over four whole cycles at each level.

The following table gives the figures that the bench prints for each gated
flip-flop, with the rows of the specification that hold them.

.. list-table::
   :header-rows: 1
   :widths: 28 50 22

   * - figure
     - counted as
     - limit
   * - ``off_edge_q_changes``
     - Q crossings of VDD/2 that follow no rising CK edge within 2 ns
     - 0
   * - ``q_errors``
     - rising edges after which Q, read 1 ns before the next edge, differs
       from D at the edge
     - 0
   * - ``idle_clock_toggles``
     - crossings of ``ckgm``, ``ckgm_n``, ``ckgs`` or ``ckgs_n`` in cycles
       through which D and Q stay equal
     - 0
   * - ``idle_energy_ratio``
     - idle energy per cycle of the cell over that of ``tgdff_1``
     - 0.5

2 Results
=========

The figures below come from a whole ``signoff run`` on a copy of
``signoff/wilqa.toml`` under another name, started on 2026-12-23 at 02:30 UTC,
with pin capacitances measured over the input ramp.
The following table gives the four rows for ``gdff_1`` at both corners.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - ``off_edge_q_changes``
     - 0
     - 0
   * - ``q_errors``
     - 0
     - 0
   * - ``idle_clock_toggles``
     - 0
     - 0
   * - ``idle_energy_ratio``
     - 0.190
     - 0.189

3 Idle Energy from Liberty
==========================

With D idle a flip-flop spends its energy on the clock. The hand figure of one
idle cycle, which the post of the bench computes, is the Liberty CK capacitance
times VDD squared plus the CK rise and fall internal energy, taken from the
Liberty file of the same corner. The
internal energy is the mean of the states ``!D&!Q`` and ``D&Q``, each table
read at the 20 to 80 % transition times that the bench measures on CK. Two rows
of ``signoff/wilqa.toml`` hold the simulated idle energy within 0.8 to 1.25
times the hand figure, which a factor of 2 either way breaks. The following
table gives both figures from the run of section 2, with the share of the CK
driver alone.

.. list-table::
   :header-rows: 1
   :widths: 16 22 16 16 16 14

   * - cell
     - corner
     - simulated (fJ)
     - CK driver (fJ)
     - hand (fJ)
     - ratio
   * - ``gdff_1``
     - typ_1p20V_25C
     - 9.34
     - 9.18
     - 8.60
     - 1.087
   * - ``gdff_1``
     - slow_1p08V_125C
     - 7.54
     - 7.28
     - 6.79
     - 1.109
   * - ``tgdff_1``
     - typ_1p20V_25C
     - 49.06
     - 7.05
     - 46.75
     - 1.049
   * - ``tgdff_1``
     - slow_1p08V_125C
     - 39.87
     - 5.60
     - 37.22
     - 1.071

Almost all of the idle energy of ``gdff_1`` is paid by its CK driver, because
the gated clocks stay put and only the CK devices of the two compares switch.
In ``tgdff_1`` the clock inverters and the latch clock gates inside the cell
take most of it. At the typical corner the simulated figure lies 9 % above the
hand figure for ``gdff_1`` and 5 % above it for ``tgdff_1``.

4 Faults
========

Two patches break the gating and must fail the bench. Each changes the layout
and the CDL of ``gdff_1`` together, so LVS still matches and the bench runs. The
following table gives what each did in the run of section 2, at
typ_1p20V_25C.

.. list-table::
   :header-rows: 1
   :widths: 22 42 36

   * - fault
     - change
     - bench
   * - ``gating_bypass``
     - the compare gates reduce to CK inverters, so both latches run on raw
       CK and its complement
     - ``idle_energy_ratio`` 1.753 against 0.5, ``idle_clock_toggles`` 120
   * - ``naive_edge_gating``
     - a plain master-slave flip-flop on CK & (D xor Q), the scheme that the
       letter warns against
     - ``off_edge_q_changes`` 6 and ``q_errors`` 2 against 0
