Design review
=============

The plan of Huitra was reviewed before design work, and a second review of the plan followed. Each finding is a failing case worked through the plan. The table keeps the case, its severity, the fix and the test or run that shows it, with its state today: shown, not yet shown, or failing with its figure. Figures come from the whole sign-off run named in the README (schematic, 2026-12-23) unless the row names a block bench, which is run with ``signoff sim benches/blocks/blocks.toml BENCH --corner CORNER`` (crossings with ``--at temp=... --at vdd=...``); the block benches' figures were reported by their runs at the corners named.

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
     - ``benches/blocks/boot_overdrive.sp``: least overdrive 1.73 V (NMOS cell) and 1.50 V (PMOS cell) at tt over 25 to 75 uA.
     - shown at tt; the other corners not yet run
   * - R2
     - The NMOS cell collapses in its idle slot, and settling was budgeted from too small a step.
     - likely
     - Timing with no idle cell (tracking in slots 3 and 1, transfer in slot 2, clamp on ``in`` whenever ``pa`` is low); settling from the real step.
     - ``func``, with full-scale steps both ways.
     - failing: 2.34% at tt. The error of a sample depends on the one before by up to 1.6%, because the PMOS cell has not settled from the charge shared at the start of slot 2 (``benches/blocks/dcell_func.sp`` at half the clock rate shows no such dependence)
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
     - ``memerr`` at tt with 2.97 V and 3.63 V, outside CI.
     - not yet shown (listed in signoff/pending as crossing_runs)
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
     - shown on the shifter and phase benches; ``func`` at the crossings not yet run
   * - R9
     - Chained macros on an asynchronous ``pd`` could start one slot apart.
     - likely
     - ``pd`` is synchronous, launched by a flop on ``clk``; no synchroniser inside.
     - ``wakeup``: two macros on clocks 100 ps apart start their rings 0.076 to 0.091 ns apart at all five corners (row wakeup_same_edge).
     - shown
   * - R10
     - The benches cost about twice the 30-minute CI.
     - certain
     - The load is a second ``huitra_dcell`` with its own phases and bias; only the measured nodes are saved; CPU times recorded.
     - The CPU times in the README.
     - failing: about 620 core-minutes, about 80 minutes on 8 cores

Review of the first cut (cell headroom and loop bench)
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by
     - State
   * - V3
     - The PMOS cascode leaves its amplifier load no headroom at ss_cold, 2.97 V (R_out 2.6 to 19 MOhm).
     - certain
     - Amplifiers at 10 uA in weak inversion (Vsg 0.80 V at ss_cold), PMOS cascode 32u/0.6u with its body on vdd.
     - ``benches/blocks/pcell_rout.sp`` at ss_cold: 0.39 V to spare at 75 uA, cascode 0.10 V above Vdsat while sampling 25 uA.
     - shown
   * - V1 (window)
     - Gate levels may move only inside the window in which both cascodes stay saturated at 2.97 V, ss_cold, 25 to 75 uA.
     - certain
     - NMOS cell input level minus cascode source at least Vdsat + 0.1 V at 25 uA, ss_cold.
     - ``benches/blocks/ncell_rout.sp`` at ss_cold: 0.278 V against 0.244 V. The memory devices are unchanged, so the gate levels are too (1.11 and 2.17 V at 50 uA, tt).
     - window shown; levels not moved
   * - V7 (loop)
     - ``benches/loop.sp`` was written by a Python generator.
     - certain
     - The deck is written by hand and runs its cases from a ``.control`` loop; ``benches/gen/`` is removed.
     - The repository.
     - shown for the loop deck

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
     - Rows input_headroom_wakeup and input_headroom_powerdown: ``in`` stays at least 1.65 V below the supply.
     - shown
   * - S2
     - Phase margin was measured only at 50 uA, although the second pole falls with the signal current.
     - likely
     - ``loop`` runs 25, 50 and 75 uA in both states and reports the lowest margin of each cell.
     - ``loop``: lowest margins 64.5 (NMOS cell) and 72.2 degrees (PMOS cell), both at fs_cold, over the five corners.
     - shown
   * - S3
     - No bench checked that the output is valid when ``ready`` rises.
     - likely
     - ``wakeup`` reports the later of ``ready`` and the first valid sample, and every sample after ``ready`` must lie within 0.25% of the final one.
     - Row wakeup_every_sample: at most 0.121% (ff_hot).
     - shown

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
     - Every macro deck (with KLU: Sparse 1.3 still fails on the whole macro); ``pdown`` and ``pdcycle`` from that state.
     - shown at tt
