.. =============================================================================
.. energy.rst : gating bench, idle energy and energy against D activity
.. =============================================================================

===================================
 WILQA Gating and Energy per Cycle
===================================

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

The figures below come from the whole ``signoff run`` of ``.ci/run`` on a fresh
clone of commit de6fcd4, with an empty HOME, whose gating bench ran on 2026-12-23
at 21:59 UTC. The following table gives the four rows for ``gdff_1`` at both
corners.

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
     - 0.203
     - 0.199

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
     - 6.80
     - 6.70
     - 6.26
     - 1.087
   * - ``gdff_1``
     - slow_1p08V_125C
     - 5.49
     - 5.35
     - 4.98
     - 1.102
   * - ``tgdff_1``
     - typ_1p20V_25C
     - 33.55
     - 5.28
     - 32.98
     - 1.017
   * - ``tgdff_1``
     - slow_1p08V_125C
     - 27.54
     - 4.22
     - 26.46
     - 1.041

Almost all of the idle energy of ``gdff_1`` is paid by its CK driver, because
the gated clocks stay put and only the CK devices of the two compares switch.
In ``tgdff_1`` the clock inverters and the latch clock gates inside the cell
take most of it. At the typical corner the simulated figure lies 9 % above the
hand figure for ``gdff_1`` and 2 % above it for ``tgdff_1``. The gating bench
runs at a fixed 50 ps step, and its idle energies lie within 0.7 % of those of
the energy sweep of section 5.2 (6.76 and 33.79 fJ at tt).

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
     - ``idle_energy_ratio`` 1.918 against 0.5, ``idle_clock_toggles`` 120
   * - ``naive_edge_gating``
     - a plain master-slave flip-flop on CK & (D xor Q), the scheme that the
       letter warns against
     - ``off_edge_q_changes`` 6 and ``q_errors`` 2 against 0

5 Energy Against D Activity
===========================

``wilqa sim energy CELL --activity LIST --corner CORNER`` measures the energy
per cycle of a flip-flop against the activity of D, the mean number of D
transitions per cycle, on the same set-up as the gating bench: CK at 50 MHz and
D come from kit ``sg13g2_buf_1`` drivers on their own supplies, the same drivers
unloaded are subtracted, and Q drives one ``sg13g2_inv_1``. D moves a quarter
period after a cycle starts, while CK is low, in cycles spread evenly over 40
measured cycles after 3 cycles of warm-up, so an activity is realised as a
multiple of 0.025 and no random draw is made. Activities 0 and 1 are always
run. Each point is one ngspice process with one thread, on the extracted
netlists of ``build/extracted``. The kit's ``sg13g2_dfrbpq_1`` and
``sg13g2_dfrbp_1`` are extracted from the kit's layout by the same
``signoff extract`` run into ``build/`` only, and run on the bench with
RESET_B tied to their supply. The command writes ``build/energy/CELL_CORNER.csv``
and a plot beside it.

A crossover is interpolated linearly where the energy difference to a
reference changes sign between two neighbouring sweep points, its bracket. One
more run of both cells checks it, at the activity that 40 cycles realise nearest
the crossover, strictly inside the bracket and never at a sweep point, so the
check never repeats a run of the sweep. There the simulated difference must lie
within 0.5 % of the reference's energy of the difference that the line between
the two sweep points predicts at the same activity. The check is held to the
line, not to zero, because the check activity lies up to 0.0125 from the
crossover, where the difference of ``gdff_1`` grows by about 60 fJ per unit of
activity. A sweep with no change of sign, or a check past its bound, ends the
command with exit status 1, and a bracket that holds no realisable activity, or a
sweep file that cannot be read, with exit status 2. ``make`` sweeps both corners
against all three references, and ``make test`` reuses the typical sweep.

5.1 Time Step
-------------

Each supply of the bench feeds a current-controlled source of gain 1 into a
1 pF capacitor, and the energy of the supply is read from the charge that the
capacitor holds at both ends of the measured window. The simulator integrates
that charge with the same gear method as the circuit's own charges. The bench
took the trapezoidal integral of the sampled supply currents before, and that
integral loses charge wherever the step grows again after an edge. The idle
energy of ``gdff_1`` is almost all the difference between its loaded CK driver
and the unloaded one, about 17 and 11 fJ a cycle, so a loss of 2 to 3 % in each
left the difference 4 % low at the 200 ps step and settled only near 3 ps.

``tests/cases/energy_step_study.py`` runs ``gdff_1``, ``tgdff_1`` and
``sg13g2_dfrbpq_1`` at activities 0, 0.5 and 1 at both corners, halving the
largest step from 200 ps until one halving moves every energy by less than
0.5 %, with both measures (``doc/energy_step_study.yaml``, run on 2026-12-23 from
22:18 to 22:55 UTC). The following table gives the largest change in each halving.

.. list-table::
   :header-rows: 1
   :widths: 20 20 15 15 15 15

   * - step (ps)
     - halved (ps)
     - sampled, tt (%)
     - sampled, ss (%)
     - integrator, tt (%)
     - integrator, ss (%)
   * - 200
     - 100
     - 0.669
     - 1.040
     - 0.067
     - 0.091
   * - 100
     - 50
     - 0.628
     - 0.562
     - 0.109
     - 0.065
   * - 50
     - 25
     - 0.659
     - 2.222
     - 0.181
     - 0.509
   * - 25
     - 12.5
     - 2.752
     - 2.955
     - 0.384
     - 0.330
   * - 12.5
     - 6.25
     - 2.326
     - 0.341
     - 0.117
     - 0.274
   * - 6.25
     - 3.125
     - 0.214
     -
     - 0.307
     -

The sampled measure settles at 6.25 ps at tt and 12.5 ps at ss, where a point
takes about 70 s against 6 s at 200 ps. The bench keeps the 200 ps step with the
integrator, because at 200 ps every energy of the integrator lies within 0.42 %
of the sampled measure at its settled finer step (3.125 ps at tt and 6.25 ps at
ss), and the idle energy of ``gdff_1`` at tt is 6.756 fJ against 6.748 fJ there.
The integrator's first halving moves every energy by less than 0.1 %, but its
later halvings move them by up to 0.51 %. That spread is the circuit's own step
error, and one of them (50 to 25 ps at ss, ``tgdff_1`` idle) lies just past
0.5 %, which ``signoff/pending`` lists. The bench keeps ``reltol`` at 1e-4.
Tighter tolerances (``reltol`` 1e-5, ``trtol`` 1) and the trapezoidal method left
the sampled measure 1.2 to 5.0 % off at 200 ps.

5.2 Results
-----------

The following table gives the energy per cycle in fJ from the ``make`` of
``.ci/run`` on a fresh clone of commit de6fcd4, on 2026-12-23 (21:52 UTC at tt,
21:53 UTC at ss), at both corners.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - activity
     - ``gdff_1`` tt
     - ``tgdff_1`` tt
     - ``dfrbpq_1`` tt
     - ``dfrbp_1`` tt
     - ``gdff_1`` ss
     - ``tgdff_1`` ss
     - ``dfrbpq_1`` ss
     - ``dfrbp_1`` ss
   * - 0
     - 6.76
     - 33.79
     - 27.11
     - 27.13
     - 5.42
     - 27.31
     - 21.72
     - 21.73
   * - 0.05
     - 11.94
     - 34.72
     - 28.77
     - 28.95
     - 9.63
     - 28.07
     - 23.05
     - 23.21
   * - 0.1
     - 17.12
     - 35.66
     - 30.38
     - 30.74
     - 13.84
     - 28.82
     - 24.36
     - 24.65
   * - 0.2
     - 27.47
     - 37.52
     - 33.61
     - 34.31
     - 22.23
     - 30.33
     - 26.96
     - 27.52
   * - 0.3
     - 37.81
     - 39.38
     - 36.83
     - 37.88
     - 30.61
     - 31.84
     - 29.57
     - 30.39
   * - 0.4
     - 48.14
     - 41.24
     - 40.05
     - 41.44
     - 38.98
     - 33.35
     - 32.17
     - 33.27
   * - 0.5
     - 58.48
     - 43.10
     - 43.28
     - 45.01
     - 47.36
     - 34.86
     - 34.77
     - 36.14
   * - 1
     - 110.09
     - 52.40
     - 59.37
     - 62.82
     - 89.18
     - 42.36
     - 47.76
     - 50.47

The following table gives the crossovers and their checks from the same run,
beside the letter's figures (0.8 um, 5 V, 50 MHz), which are given for
comparison only. Each check gives the simulated difference and the line's
prediction at the check activity, and their gap as a share of the reference's
energy.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 42

   * - against
     - corner
     - idle energy lower by
     - crossover
     - check
   * - ``tgdff_1``
     - tt
     - 80.0 %
     - 0.319
     - at 0.325: +0.550 fJ against +0.549 fJ, 0.00 %
   * - ``tgdff_1``
     - ss
     - 80.2 %
     - 0.318
     - at 0.325: +0.487 fJ against +0.490 fJ, 0.01 %
   * - ``sg13g2_dfrbpq_1``
     - tt
     - 75.1 %
     - 0.286
     - at 0.275: -0.829 fJ against -0.799 fJ, 0.08 %
   * - ``sg13g2_dfrbpq_1``
     - ss
     - 75.0 %
     - 0.282
     - at 0.275: -0.436 fJ against -0.401 fJ, 0.12 %
   * - ``sg13g2_dfrbp_1``
     - tt
     - 75.1 %
     - 0.301
     - at 0.325: +1.593 fJ against +1.625 fJ, 0.08 %
   * - ``sg13g2_dfrbp_1``
     - ss
     - 75.1 %
     - 0.296
     - at 0.275: -1.193 fJ against -1.161 fJ, 0.11 %
   * - the letter's TG flip-flop
     - 0.8 um, 5 V
     - 36 %
     - 0.16
     -

Every check holds its bound, and no check runs at a sweep point. Against the
sampled measure of the ``make energy`` runs of 2026-12-23 at 12:23 and 12:24
UTC, the integrator puts every energy of ``gdff_1`` 0.9 to 5.1 % higher, the
most at activity 0, and every crossover 0.005 lower.

5.3 Hand Checks
---------------

``tests/cases/energy_hand_check.py`` holds the bench to two figures from
first principles on 2026-12-23 (08:11 UTC, ``doc/energy_hand_check.yaml``),
each of which must come within a factor of 2. It ran on the cells before the
re-sizing and was not run again on the re-sized cells. The clock share of every
``signoff run`` stays checked by the gating bench rows
``gating_clock_hand_gdff_1`` and ``gating_clock_hand_tgdff_1`` (section 2). At activity 0 the energy per
cycle is compared with the Liberty CK capacitance times VDD squared plus the
CK rise and fall internal energy of the idle states, each table read at the CK
transition times of the bench. The following table gives this check at
typ_1p20V_25C.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - cell
     - simulated (fJ)
     - CK driver (fJ)
     - Liberty (fJ)
     - ratio
   * - ``gdff_1``
     - 8.88
     - 8.79
     - 8.60
     - 1.033
   * - ``tgdff_1``
     - 49.10
     - 6.94
     - 46.84
     - 1.048
   * - ``sg13g2_dfrbpq_1``
     - 27.02
     - 5.06
     - 30.79
     - 0.878

At activity 1 the energy that D adds to ``gdff_1``, E(1) less E(0), is
137.59 fJ against 156.19 fJ, the sum over every net of the cell of its
transitions per cycle times half its capacitance times VDD squared, a ratio of
0.881. Each net's capacitance is its wiring capacitance from the extracted
netlist, the gate capacitance W L Cox of the devices it drives and the zero-bias
junction capacitance of the sources and drains on it, from the kit's PSP cards
(Cox 15.41 and 17.53 fF/um2, bottom junction 0.976 and 0.863 fF/um2 for nmos and
pmos). The gated clocks pulse once a cycle each, two transitions, and so does
the master's feedback stack node ``fbmp``, which dips through half the supply at
each pulse. The waveforms of the bench confirm every count. The four gated-clock nets alone
make up 69 fJ of the hand figure.

5.4 Goals
---------

The following table gives the goals of the energy sweep at tt against the
figures of section 5.2. Each goal that is missed stands in ``signoff/pending``
with its figure.

.. list-table::
   :header-rows: 1
   :widths: 44 18 18 20

   * - goal
     - bound
     - measured
     - result
   * - crossover against ``tgdff_1``
     - at least 0.40
     - 0.319 (tt), 0.318 (ss)
     - missed
   * - crossover against ``sg13g2_dfrbpq_1``
     - at least 0.30
     - 0.286 (tt), 0.282 (ss)
     - missed
   * - energy of ``gdff_1`` at activity 0 over ``sg13g2_dfrbpq_1``
     - at most 0.25
     - 0.249 (tt), 0.250 (ss)
     - met
