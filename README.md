# Huitra

Huitra is a switched-current sample-memory hard macro for IHP SG13G2. It stores an input current of 25 to 75 uA and returns it one clock period later (25 ns at 40 MS/s), as the unit delay of a switched-current FIR filter. The memory is a double cell: an NMOS regulated-cascode cell samples the input and hands the sample to a PMOS regulated-cascode cell, which drives the output. Both cells sample through identical bootstrapped NMOS switches, so the clock feedthrough of the first cell lowers the stored current and that of the second raises it, and the two errors cancel (A High-Performance SI Memory Cell, Sections II and III).

This is the first cut: every block exists on transistors and the whole macro stores and returns a pattern at every corner, but the memory error is still well above the specification's 0.25% away from 50 uA and at every corner but typical. The results table says which rows are met.

## Block diagram

```
             clk  pd                                       ready
              |    |                                         ^
          +---v----v-----------------------------------------+--+
          | huitra_seq (sg13g2_stdcell, 1.2 V)                  |
          |  clock gate, wait counter, slot ring s3 s1 s2, ready|
          +---+--------------------------+----------------------+
              | bias_en                  | s1 s2 s3
          +---v--------+            +----v----------------------+
          | huitra_pdn |            | huitra_phases             |
          | shifter    |            | 3 shifters, non-overlap,  |
          +---+--------+            | drivers: pa pab pae       |
              | pd33 pd33b          |          pb pbb pbe       |
  iref    +---v--------+            +----+----------------------+
  ------->| huitra_bias|  vbp vbn        |
          +------------+------+          |
                              v          v
          +---------------------------------------------------+
   in --->| huitra_dcell: input switch, clamp, huitra_ncell,  |---> out
          | isolation switch, huitra_pcell, output switch,    |
          | two huitra_boot                                   |
          +---------------------------------------------------+
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), simulated as transistors with the kit's models, the sequencer as kit standard cells. Each was made by `signoff sim signoff/huitra.toml BENCH --corner CORNER --samples 0` on 2026-12-23; the run folder is named after the bench and corner. Rows whose limit is met at every corner that was run are marked met; a row counts only once it holds at all five corners.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | State |
|---|---|---|---|---|---|---|---|
| memory_error (memerr), % | at most 0.25 | 0.060 | 2.03 | 3.85 | 5.07 | 2.17 | missed |
| thd, dBc (double cell with its real phases, `benches/blocks/dcell_thd.sp`) | at most -50 | -29.5 | -38.1 | -23.7 | -25.1 | -36.5 | missed |
| mismatch_sigma (memerr at tt, first 15 of 24 draws), % | at most 0.2 | 0.44 | | | | | missed |
| pm_ncell (loop), deg | at least 55 | 63.9 | 65.9 | 62.2 | 65.1 | 62.7 | met |
| pm_pcell (loop), deg | at least 55 | 61.2 | 63.2 | 56.4 | 61.9 | 60.9 | met |
| supply_current (memerr), uA | at most 800 at tt | 264 | | | | | met |
| powerdown_current (pdown), uA | at most 10 at ff_hot | 1.46 | 1.28 | 2.01 | 1.39 | 1.61 | met |
| wakeup_time (wakeup), ns | at most 500 | 309 | 326 | 325 | 326 | 325 | met |
| function_typical (func), % | at most 1 at tt | 2.28 | | | | | missed |
| function (func), % | at most 1 | 2.28 | 2.87 | 4.14 | 6.18 | 4.42 | missed |
| model_agreement | at most 0.05 % | | | | | | not built |
| logic_bench, logic_reset | 0 | | | | | | not built |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, at least 0 ns | | | | | | not built |
| thd_stretch (stretch), dBc | at most -58 | as thd | | | | | stretch, missed |
| memory_error_80 (stretch), % | at most 0.25 | 4.99 | | | | | stretch, missed |
| single_cell_error (reported), % | | 3.74 | | | | | reported |

The project's own rows, from the review of the plan:

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| wakeup_every_sample (wakeup), % | at most 0.25 | 0.065 | 0.083 | 0.121 | 0.079 | 0.085 |
| wakeup_same_edge (wakeup), ns | at most 1 | 0.085 | 0.076 | 0.091 | 0.084 | 0.088 |
| input_headroom_wakeup (wakeup), V | at least 0 | 2.09 | 1.66 | 2.46 | 1.65 | 2.46 |
| input_headroom_powerdown (pdown), V | at least 0 | 2.13 | 1.73 | 2.52 | 1.70 | 2.51 |

The THD figures come from a block bench, not from the sign-off bench `thd`: its first run at tt did not finish within the 40 minutes it was then allowed, so the double cell with its real phase generator and bias, fed from ideal slot pulses, was run for the same 136 samples (`tclsh benches/blocks/run.tcl benches/blocks/dcell_thd.sp CORNER`) and its delivered samples were put through the same DFT. The mismatch figure covers the first 15 of the 24 draws; the run was stopped to free the machine for CI. The figures at corners other than tt were read from the same runs' waveforms by the current post scripts (the first post scripts took a sample on a phase glitch, see doc/failures.md). The whole sign-off run that CI makes (`signoff run signoff/huitra.toml`) is the reference; its report is build/signoff/huitra/report.json.

CPU time of one run at tt on one core, from the same runs: memerr 7.0 min, memerr80 11.3 min (before its window was cut from 560 to 340 ns), func 8.5 min, wakeup 17.1 min (two whole macros, before its window was cut from 700 to 600 ns), thd more than 40 min (the first run was stopped by the 40-minute limit, which is now 100 minutes), pdown 1.5 min, loop 2.4 s, single 3.1 s. A whole run with five corners and 24 mismatch draws is about 620 core-minutes, about 80 minutes on 8 cores, which is 50 minutes over the 30 the plan aims at (see doc/datasheet.md, Simulation cost).

## Getting started

The tools that the project needs are the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Yosys, Tcl with tcllib, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending.

On a fresh machine, the main job (the macro stores and returns its 16-sample pattern at typical and prints the error of each sample):

    make func

and the tests (the measurement scripts' own tests, then the whole sign-off run):

    make test

CI runs `.ci/run`, which installs the Debian packages the build uses and then calls `make test`.

## Layout of the repository

| Folder | Holds |
|---|---|
| `xschem/` | one `.sch` and `.sym` per analog block; `gen/` holds the scripts that wrote them from device lists |
| `spice/` | `huitra.spice`, the macro |
| `rtl/` | `huitra_seq.sv`, its synthesis script and the gate-netlist to SPICE converter |
| `benches/` | the sign-off decks, their post scripts (`post/`), the shared measurements (`lib/`) and the designers' block benches (`blocks/`) |
| `signoff/` | `huitra.toml`, the locked `huitra.limits.toml` and `pending` |
| `doc/` | datasheet, design review, design failures |
| `tests/` | tests of the measurement scripts, with their inputs in `cases/` |
