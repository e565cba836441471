Design review
=============

The plan of Huitra was reviewed before design work, and a second review of the plan followed. Each finding is a failing case worked through the plan. The table keeps the case, its severity, the fix and the test or run that shows it, with its state today: shown, not yet shown, or failing with its figure. Figures name their run: the whole sign-off run named in the README, "whole run 3f33405" (``.ci/run`` on a clean clone of commit 3f33405, whose cold corners found no operating point), "cold runs 412716a" (``signoff sim signoff/huitra.toml BENCH --corner C --samples 0`` at ss_cold and fs_cold on 412716a, with the shunt that fixed them), the crossing runs on 83f277c (``--at temp=... --at vdd=... --at vdd12=...``), or a block bench, run with ``signoff sim benches/blocks/blocks.toml BENCH --corner CORNER``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by
     - State
   * - R1
     - The PMOS cell's NMOS sampling switch has negative overdrive at 25 uA, ss_cold, 2.97 V, and the NMOS cell's runs short at 75 uA.
     - certain
     - Both sampling switches are NMOS devices with identical bootstrapped drives (``huitra_boot``), overdrive budget 0.35 V.
     - ``boot_overdrive`` (block bench, two running double cells, commit cb08d8a), least overdrive over 25 and 75 uA: NMOS cell's switch 1.00 V tt, 0.89 ss_cold, 1.20 ff_hot, 0.74 sf_hot, 1.17 fs_cold; PMOS cell's switch (now 1u/0.45u against the NMOS cell's 1u/0.6u) 0.37 V tt, 0.33 ss_cold, 0.49 ff_hot, 0.58 sf_hot, 0.41 fs_cold, each at 25 uA. Without KLU and the shunt the same deck found no operating point at tt and read 0.73 V at ss_cold, so the PMOS figure depends on the state the deck starts from; not yet explained.
     - failing: the PMOS cell's switch has 0.33 V at ss_cold, 25 uA, against the 0.35 V budget; the two switches are no longer the same device (V9 below)
   * - R2
     - The NMOS cell collapses in its idle slot, and settling was budgeted from too small a step.
     - likely
     - Timing with no idle cell (tracking in slots 3 and 1, transfer in slot 2, clamp on ``in`` whenever ``pa`` is low); settling from the real step.
     - ``func``, with full-scale steps both ways; ``dcell`` also prints the 25 uA sample after 75 uA.
     - shown: ``func`` 0.609% tt, 0.750 ss_cold, 0.634 ff_hot, 0.416 sf_hot, 0.799 fs_cold (whole run 49988fa; 1.43% at tt and 9.88% at sf_hot before pio was held at ``vp`` in the gap before slot 2, doc/failures.md); at the crossings 1.07 and 1.25% (R8)
   * - R3
     - Both cells' output-conductance errors add over a 1.3 to 1.9 V swing.
     - certain
     - R_out at least 250 MOhm per cell over 25 to 75 uA.
     - ``benches/blocks/ncell_rout.sp`` and ``pcell_rout.sp``, over each cell's real swing (its own level to the other cell's at the same current and corner).
     - shown at ss_cold and ff_hot: NMOS cell 373 to 450 MOhm at ff_hot and 1.8 to 3.2 GOhm at ss_cold; PMOS cell 2.2 to 7.5 GOhm at both
   * - R4
     - Measurement windows fell inside the wake-up.
     - certain
     - Every window starts at the rising edge of ``ready``; a deck in which ``ready`` never rises fails.
     - Every post script takes ``ready`` first and fails without it (tests ``ready-never``, ``ready-falls``).
     - shown
   * - R5
     - The ``loop`` bench had no defined operating point.
     - likely
     - Each state set at block level; the deck fails unless each memory device carries its set current within 2%.
     - ``loop``: every memory device within 0.011% of its set current at every corner (the run's log prints each current beside its margin); a current off by more than 2% or a measure without its crossover prints an ``Error:`` line and leaves both margins unreported. In the sampling state the bench drives each switch gate from an ideal source at io plus the supply, in place of ``huitra_boot``, whose bootstrapped node has no operating point; the loop itself is the cells' and the real ``huitra_bias``.
     - shown
   * - R6
     - The PMOS cell's feedthrough drifts with the supply.
     - likely
     - Identical bootstrapped drives in both cells.
     - ``memerr`` at tt with 2.97 V and 3.63 V, outside CI (``signoff sim signoff/huitra.toml memerr --corner tt --at vdd=2.97 --samples 0``, commit cb08d8a).
     - failing: 0.154% at 2.97 V, 0.441% at 3.3 V, 0.668% at 3.63 V: the error moves by 0.51% over the supply range (0.19% before the PMOS cell's switch was shortened, commit 83f277c), against the plan's 0.10% for the two cells' difference (listed in signoff/pending as crossing_runs)
   * - R7
     - A running clock took most of the power-down current.
     - likely
     - The kit's latch clock gate ahead of every flop, ``pd`` resets every flop.
     - ``pdown`` with the clock running: 2.01 uA at ff_hot, 1.46 uA at tt.
     - shown
   * - R8
     - The level shifters' worst crossing is in no corner.
     - certain
     - The crossings sf at -20 C (1.08 V, 3.63 V) and fs at 85 C (1.32 V, 2.97 V) are run outside CI.
     - ``benches/blocks/ls_delay.sp`` and ``phases_timing.sp`` at both crossings: shifter delay at most 1.07 ns, gaps at least 0.43 ns, early falls at least 0.49 ns.
     - shown on the shifter and phase benches; ``func`` at the crossings fails: 1.07% at sf_hot, -20 C, 3.63 V, 1.08 V and 1.25% at fs_cold, 85 C, 2.97 V, 1.32 V (commit cb08d8a; 1.59 and 6.10% before pio was held in the gap, commit 83f277c) (listed in signoff/pending as crossing_runs)
   * - R9
     - Chained macros on an asynchronous ``pd`` could start one slot apart.
     - likely
     - ``pd`` is synchronous, launched by a flop on ``clk``; no synchroniser inside.
     - ``wakeup``: two macros on clocks 100 ps apart start their rings 0.076 to 0.091 ns apart at all five corners (row wakeup_same_edge); since 8cc6e13 the second macro is its sequencer alone with the shifter that its ``s3`` drives, which reads 0.0866 ns at tt (signoff sim, 4273c30).
     - shown
   * - R10
     - The benches cost about twice the 30-minute CI.
     - certain
     - The load is a second ``huitra_dcell`` with its own phases and bias; only the measured nodes are saved; CPU times recorded; cost levers measured at tt (README, Simulation cost).
     - The whole CI's time and the CPU table in the README.
     - failing: 60 minutes on 8 cores, 449 CPU-minutes (.ci/run on ddbbc54, with the cost levers and both configurations at once), against 50 at most (signoff/pending, ci_time)

Review of the first cut
-----------------------

The findings V1 to V14 of the review of the first cut (design-review.md, "Review of the first cut"). Figures from single-bench runs (``signoff sim CONFIG BENCH --corner C``) on commit c5009f5 unless the row names another run; ``dcell`` is ``signoff sim signoff/huitra_dcell.toml dcell``, the block benches ``signoff sim benches/blocks/blocks.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by
     - State
   * - V1
     - Every hand-over slews io by about 1.1 V; the PMOS gate dipped 0.77 V at the start of slot 2 and was not back within the slot.
     - certain
     - Two-finger cascodes (half the io junction); ``nio`` precharged to a PMOS replica level ``vp`` from the fall of ``pa`` until just after ``pbe`` rises, and brought back to an NMOS replica level ``vn`` in the gap after slot 2; ``pio`` held at ``vp`` in the same window as ``nio`` (MPP1, MPP2), a stiffer ``vp`` (1.84 pF) and a shorter PMOS-cell switch (``huitra_dcell``, ``huitra_bref``, ``huitra_pmem``).
     - ``dcell`` dips at 25/50/75 uA (whole run 49988fa): NMOS at most 65 mV (ss_cold, 50 uA); PMOS 89/63/125 mV tt, 93/51/153 ss_cold, 140/59/96 ff_hot, 55/85/181 sf_hot, 124/61/85 fs_cold (first cut 770 mV at tt). ``func`` 0.42 to 0.80% at five corners (R2).
     - failing: PMOS dips of 153 mV (ss_cold) and 181 mV (sf_hot) at 75 uA over the 150 mV budget; the dependence on the sample before is shown gone in ``func``
   * - V2
     - One cell's own error (1.6 to 7.4%) is too large for the cancellation to reach 0.25%.
     - certain
     - The two cells' errors matched as errors: dummy switches (NMOS 0.26 um, PMOS 0.58 um), switch gate driven from references.
     - ``single`` (whole run 49988fa): NMOS cell -4.74% tt to -7.76% ff_hot, PMOS cell +4.02 to +5.52%; ``dcell`` 50 uA: 0.162% tt, 0.052 ss_cold, 0.279 ff_hot, 0.309 sf_hot, 0.514 fs_cold; ``memerr`` 0.441% tt, 0.199 ss_cold, 0.200 ff_hot, 0.094 sf_hot, 0.786 fs_cold; sigma over 24 draws 0.113% (met).
     - failing: each cell 4.0 to 7.8% against the 1% budget; memory_error missed at tt and fs_cold
   * - V3
     - The PMOS cascode leaves its amplifier load no headroom at ss_cold, 2.97 V (R_out 2.6 to 19 MOhm).
     - certain
     - Amplifiers at 10 uA in weak inversion, PMOS cascode 32u/0.6u with its body on vdd.
     - ``pcell_rout`` at ss_cold: 0.39 V to spare at 75 uA, R_out at least 3.2 GOhm; ``ncell_rout`` at ff_hot at least 269 MOhm (75 uA) (runs on the cells of commit 1e7cd56, the same as c5009f5's).
     - shown
   * - V4
     - ``pae`` dips to 0.79 of the supply at the hand-over from slot 3 to slot 1 (ss_cold).
     - certain
     - The ``pa`` request held in a latch set by slot 3 and cleared by slot 2 and ``pd33``; slot 2 also ends it at once.
     - ``phases_timing`` at all five corners and both crossings (commit d040f89): ``pa`` and ``pae`` at 1.00 of the supply between slots 3 and 1 (lowest 0.99999).
     - shown
   * - V5
     - The macro has no operating point in power-down.
     - certain
     - ``pd33`` parks the memory gates, cascode sources and gates (MKNG, MKNX, MKNC, MKPG, MKPX, MKPC), ``qb`` (MQK) and the boot references; every deck starts from the operating point with KLU.
     - Every macro deck without ``uic`` and with KLU and a 10 TOhm shunt on every node (without the shunt no operating point at ss_cold and fs_cold, doc/failures.md); ``pdown`` 1.28 to 2.03 uA over the corners; ``pdcycle`` at five corners: ``ready`` falls 0.33 to 0.71 ns after ``pd``, gates and io parked within 2.8% of their rails, output valid 250 to 293 ns after the second release (whole run 49988fa).
     - shown at five corners: the ``wakeup`` deck (two macros) found no operating point at sf_hot until the phase generator's ``pa`` loop was parked by ``pd33`` (MNSAK, d2b500f; doc/failures.md), and runs at all five corners in the whole run on 386743d; ``pdcycle_every_sample`` (0.409%) and ``wakeup_every_sample`` (0.467%) miss at sf_hot (signoff/pending)
   * - V6
     - The whole CI takes 74 minutes against 30.
     - certain
     - Bias wait 20 clk periods; decks start from the operating point; the load's phases and bias copied; the fault aimed at ``pdown``; CPU time of each bench recorded.
     - The clean-clone CI time and the README's CPU table.
     - failing: 60 minutes (.ci/run on ddbbc54), see R10
   * - V7
     - Schematics and the loop deck written by Python generators; the block benches' runner repeats signoff's corner table.
     - certain
     - ``xschem/gen/`` and ``benches/gen/`` removed; the ``.sch`` files and the hand-written decks are the sources; block benches run through ``benches/blocks/blocks.toml``, which takes its corners from the locked file.
     - The repository.
     - shown
   * - V8
     - The first cut's own review items stay open.
     - certain
     - Each row reaches "shown" or stays listed with its figure.
     - This file and signoff/pending.
     - R1, R6, R10 still open (above); R2 shown
   * - V9
     - A larger overdrive of the memory device makes one cell's error worse once settling binds.
     - certain
     - The charge left on the gate is the lever: reference-fed switch drive, dummy switches, smaller switch swing after opening; the memory devices keep their overdrive. The PMOS cell's switch is now 1u/0.45u (against 0.6u) with a 0.48u dummy: three quarters of the channel charge and on-resistance, so its loop settles at ff_hot.
     - ``single`` gate steps at tt (commit c5009f5): NMOS -16.8 mV before and +5.3 mV after the switch opens, PMOS -6.8 and -5.3 mV; each cell's own error in V2.
     - not yet shown: the charge left is still 4 to 8% of the signal in each cell
   * - V10
     - The boot drives' reset nodes cause most of each hand-over dip.
     - certain
     - Bottom plate held at the reference ``vr`` while on and charged from ``vc`` while off; the switch gate rests at ``vl`` (the cell's off level), so nothing is reset to vss.
     - ``dcell`` dips (V1): NMOS dips at most 61 mV at every corner.
     - shown for the boot's share; the PMOS dips are the io step's (V1)
   * - V11
     - The same switch and drive do not give the two cells the same charge; the PMOS cell's switch swing follows VDD.
     - likely
     - The two cells' errors measured alone and their difference budgeted at 0.10% at 2.97 and 3.63 V.
     - ``single`` difference (whole run 49988fa): +0.02% tt, -0.26% ss_cold, -3.74% ff_hot, -3.50% sf_hot, -1.86% fs_cold (the last three from a tracked level that the bench gets wrong, signoff/pending, single_bench_level); ``memerr`` at tt 0.154% with 2.97 V and 0.668% with 3.63 V (R6).
     - failing: the error moves by 0.51% over the supply range
   * - V12
     - The CI time bound could not be met even at the plan's own budgets.
     - certain
     - As V6; ``thd`` minutes set from a measured run.
     - ``thd`` at tt 37.2 CPU-minutes (commit d040f89); the whole run's time in the README.
     - failing: 60 minutes, see R10
   * - V13
     - Dips and loop judged at 50 uA only.
     - likely
     - ``dcell`` prints both dips at 25, 50 and 75 uA; ``loop`` keeps its three currents.
     - ``dcell`` (V1); ``loop``.
     - shown (the bench); the dips themselves in V1
   * - V14
     - The boot drive kicked io and the still-connected memory gate at every turn-off.
     - certain
     - The bottom plate is held at the reference ``vr`` (MB2) while ``ph`` is high and charged from ``vc`` while it is low; the drive's only kick capacitor (CK, 3 um square) drives the gate of MT2, not the bottom plate or io.
     - ``single`` at tt, ss_cold and ff_hot: gate step before the switch opens -16.8, -14.9 and -20.6 mV (NMOS) and -6.8, -14.0 and -2.5 mV (PMOS), no rise of the gate before opening.
     - shown: nothing lifts the gate while the switch conducts; the step left is the channel charge's (V9)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by
     - State
   * - S1
     - During the bias wait all slots are low, so with the clamp on ``pb`` neither the NMOS cell nor the clamp takes ``in``, and a 50 uA source lifts ``in`` above the supply.
     - likely
     - The clamp switch is driven by ``pab``, so it holds ``in`` whenever ``pa`` is low: in power-down, through the wait and in slot 2.
     - Rows input_headroom_wakeup and input_headroom_powerdown: ``in`` stays at least 1.70 V below the supply in ``pdown`` at five corners (whole run 49988fa); the planted fault clamp_on_pb lifts it 0.80 V above the supply at ss_cold and is caught.
     - shown: input_headroom_wakeup at least 1.65 V at five corners (whole run 386743d)
   * - S2
     - Phase margin was measured only at 50 uA, although the second pole falls with the signal current.
     - likely
     - ``loop`` runs 25, 50 and 75 uA in both states and reports the lowest margin of each cell.
     - ``loop``: lowest margins 61.2 (NMOS cell) and 73.1 degrees (PMOS cell), both at fs_cold, over the five corners (whole run 49988fa).
     - shown
   * - S3
     - No bench checked that the output is valid when ``ready`` rises.
     - likely
     - ``wakeup`` reports the later of ``ready`` and the first valid sample, and every sample after ``ready`` must lie within 0.25% of the final one.
     - Row wakeup_every_sample: 0.022 to 0.201% at five corners, and pdcycle_every_sample 0.021 to 0.197% (whole run ddbbc54); 0.467% and 0.409% at sf_hot before the faster ``vp`` reference (whole run 386743d; 524d649, doc/failures.md).
     - shown on the schematic core (B3)

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by
     - State
   * - B1
     - At ss_cold ``pae`` dips to 0.79 of the supply at the hand-over from slot 3 to slot 1, although ``pa`` must stay high through both slots.
     - certain
     - The ``pa`` request in ``huitra_phases`` must hold across the hand-over (for example a set-reset latch set by ``s3`` and cleared by ``s2``, reset in power-down).
     - ``phases_timing`` (block bench) at every corner and both crossings: ``pa`` and ``pae`` stay at 1.00 of the supply between slots 3 and 1; gaps 0.43 to 0.66 ns, early falls 0.49 to 0.77 ns.
     - shown
   * - B2
     - In power-down the memory gates, boot capacitors and cascode nodes of ``huitra_dcell`` float, and no operating point of the whole macro is found.
     - certain
     - Park those nodes with ``pd33``; every deck starts from the operating point in power-down.
     - Every macro deck (with KLU and the 10 TOhm shunt); ``pdown`` and ``pdcycle`` from that state at five corners (whole run 49988fa).
     - shown at five corners (whole run 386743d; the ``wakeup`` deck at sf_hot since d2b500f, V5)
   * - B3
     - Rows called met only on the schematic core; ``ready`` called a valid output; ``iref`` flowing in power-down and ``pd`` the only reset, unstated.
     - certain
     - The README, datasheet and pending say each.
     - Their text.
     - mended

Review of the second cut
------------------------

The findings V15 to V26 of the review of the second cut (design-review.md, "Review of the second cut" and "Power-down entered from operation"). Only V26 is mended; for the others the benches now print the figures that their budgets are judged on, and the table gives today's cell's figures. ``single`` is ``signoff sim signoff/huitra.toml single`` with the deck of 3acf1e6 (the cells of f8ddaec); ``dcell`` is ``signoff sim signoff/huitra_dcell.toml dcell`` with the deck of 39fac86, on the schematic less its 15 wire-load estimates (``--schematic``, the netlist that LVS compares) unless marked extracted; ``boot_stress`` and ``pcell_rout`` are block benches (``signoff sim benches/blocks/blocks.toml``) on e84f1f7 and 4672e2d.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by
     - State
   * - V15
     - The paper's cancellation condition (same gm, same memory capacitance, same switch) holds only by dummy trims at tt.
     - certain
     - Equal MIM in both cells, gm/C within 2% at tt and 8% at every corner, one switch and one dummy in both cells, each switch's overdrive set from its own cell's level.
     - ``single``: gm/C of the PMOS cell 33.1% above the NMOS cell's at tt (1.835 against 2.442 per ns; gate capacitance 109.3 and 79.4 fF, gm 200.6 and 193.9 uS), 31.4 to 35.8% over the corners and 33.1 and 33.3% at 2.97 and 3.63 V.
     - failing
   * - V16
     - The drawn cell couples io and switching nets into both memory gates (83 to 115 aF).
     - certain
     - Memory-gate wires shielded, io terminals facing away; at most 5 aF of wiring onto either gate.
     - Not yet shown: the couplings are not yet read from the extraction by a report of the project's own; the drawing is that of the second cut.
     - not yet shown
   * - V17
     - The drawn io nodes (44.3 and 43.3 fF of wire, about 143 fF in all) are too large for the PMOS cell to settle in slot 2.
     - certain
     - nio plus pio at most 40 fF in the extraction.
     - Not yet shown (second-cut drawing). ``dcell`` extracted at tt: the PMOS gate still falls about 35 mV over the last 2 ns of slot 2.
     - not yet shown
   * - V18
     - THD at ff_hot comes from the 25 uA end of the PMOS cell; the error's second difference was 0.71 uA.
     - likely
     - A switch overdrive independent of the stored current, and the io capacitance of V17.
     - ``dcell``: second difference -0.194 uA tt, -0.165 ss_cold, 0.251 ff_hot, 0.283 sf_hot, -0.267 fs_cold on the schematic (budget 0.4 uA); -4.156 uA extracted at tt.
     - shown on the schematic; failing extracted
   * - V19
     - The PMOS cell's dummy forms a channel between 25 and 50 uA.
     - likely
     - Both dummies alike, never or always with a channel.
     - ``single``: the PMOS gate's capacitance rises by about 3 fF from 25 to 75 uA at every corner (76.0 to 79.1 fF at 25 uA, 79.4 to 81.8 fF at 75 uA), the dummy's channel forming.
     - failing
   * - V20
     - The macro's figures come from a schematic whose wire estimates are not the drawing's.
     - certain
     - Wire estimates taken from the extraction or set as the next drawing's budget; the macro judged on the drawn core once it meets its own row.
     - The schematic still carries the estimates of the second cut (5 fF on each io node, 3 fF on each memory gate).
     - open
   * - V21
     - A switch's own terminals couple the io swing after the sample into its memory gate, and the two cells' terms add.
     - certain
     - The memory gate kept from the io swing after the sample (for example a T-switch); at most 0.05% of 50 uA in either cell.
     - ``dcell``: each gate's move from the release of its io to the use of its current, 0.084 to 0.105% (NMOS cell) and 0.163 to 0.388% (PMOS cell) on the schematic over the corners; extracted at tt 1.23% and 2.71%, most of it the switch still turning off, of which 0.33% and 0.39% is io's own coupling (a copy of the extracted deck without the io-to-gate capacitors). On the schematic the kit models give the open switch no io-to-gate capacitance: the NMOS step comes through the memory device's gate-drain capacitance, most of the PMOS one from ``psg`` still settling.
     - failing
   * - V22
     - Two switch charges within 10% leave 0.26%; the budget is on the net gate charge after the dummies, within 0.012 fC.
     - certain
     - Net charges matched within 0.012 fC, each cell's own error at most 0.5%.
     - ``single``: net charges -1.263 (NMOS) and -0.982 fC (PMOS) at tt and 50 uA, 0.114 to 0.570 fC apart over the corners, currents and supplies; each cell's own error 4.01 to 5.78%.
     - failing
   * - V23
     - A drive referenced to fixed levels moves the two overdrives in opposite directions with the signal.
     - certain
     - Each switch gate follows its own cell's io while it conducts.
     - ``single`` at tt: NMOS switch overdrive 1.391, 1.218 and 1.091 V at 25, 50 and 75 uA, PMOS switch 0.729, 0.898 and 1.027 V.
     - failing
   * - V24
     - The PMOS cell's bootstrapped gate must rise above VDD; the stress rule per terminal pair.
     - certain
     - At most VDD across gate-source, gate-drain and drain-source; gate above VDD against the body only with a channel; checked on a block bench.
     - ``boot_stress``: 22 devices over the rule at tt and ff_hot, 21 at ss_cold, the worst pair 0.27 to 0.29 V over VDD (``phb`` undershoot through CK, the NMOS drive's top plate above vdd at ss_cold, ``psd`` lifted, the PMOS switch gate 3.685 V against its body without a channel at ff_hot); doc/failures.md.
     - failing
   * - V25
     - A PMOS memory device widened to match gm/C leaves its cascode no headroom while it samples 25 uA.
     - likely
     - Memory Vsg less amplifier Vsg at least the cascode's Vdsat plus 0.1 V at 25 uA, every corner.
     - ``pcell_rout``: the present cell's cascode keeps 0.104 (fs_cold) to 0.129 V (sf_hot) over its Vdsat while sampling 25 uA; its memory device is not yet widened.
     - shown for the present cell only
   * - V26
     - After ``pd`` rises while running, the follower MR4 of ``huitra_bref`` kept tens of uA flowing for microseconds (50 uA 40 ns after the entry, 18 uA after 1.1 us at tt).
     - certain
     - ``pd33`` parks MR4's gate ``nd`` (MR7, drawn in the layout too); ``pdcycle`` holds power-down 200 ns and prints both supplies averaged from 100 to 200 ns after ``pd`` rises (row pdcycle_entry_current, at most 10 uA).
     - ``pdcycle``: 2.42 uA at tt (0.96 uA from 3.3 V) and 2.97 uA at ff_hot (``signoff sim``, 4c27db0); every corner in the README's whole run.
     - shown
