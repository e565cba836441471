# Huitra

Huitra is a switched-current sample-memory hard macro for IHP SG13G2. It stores an input current of 25 to 75 uA and returns it one clock period later (25 ns at 40 MS/s), as the unit delay of a switched-current FIR filter. The memory is a double cell: an NMOS regulated-cascode cell samples the input and hands the sample to a PMOS regulated-cascode cell, which drives the output. Both cells sample through identical bootstrapped NMOS switches, so the clock feedthrough of the first cell lowers the stored current and that of the second raises it, and the two errors cancel (A High-Performance SI Memory Cell, Sections II and III).

This is the first cut: every block exists on transistors and the whole macro stores and returns a pattern at every corner, but the memory error (0.9 to 5.1% at 50 uA, 2.3 to 6.2% over a 25 to 75 uA pattern) is still far above the specification's 0.25%. The results table says which rows are met.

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

Every figure below comes from the schematic (no layout is drawn yet), simulated as transistors with the kit's models, the sequencer as kit standard cells. All of them were made by one whole sign-off run, `signoff run signoff/huitra.toml` called by `.ci/run` on a clean clone of commit 950fd13 on 2026-12-23 (74 minutes on 8 cores, verdict SIGNOFF OPEN), and read from its report and post-script logs. A row counts as met only when it holds at all five corners.

| Row (bench) | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | State |
|---|---|---|---|---|---|---|---|
| memory_error (memerr), % | at most 0.25 | 0.91 | 2.03 | 3.85 | 5.07 | 2.17 | missed |
| thd (thd), dBc | at most -50 | -29.9 | -38.3 | -23.8 | -24.9 | -36.9 | missed |
| mismatch_sigma (memerr, 24 draws at tt), % | at most 0.2 | 0.45 (mean 1.11) | | | | | missed |
| pm_ncell (loop), deg | at least 55 | 63.9 | 65.9 | 62.2 | 65.1 | 62.7 | met |
| pm_pcell (loop), deg | at least 55 | 61.2 | 63.2 | 56.4 | 61.9 | 60.9 | met |
| supply_current (memerr), uA | at most 800 at tt | 265 | | | | | met |
| powerdown_current (pdown), uA | at most 10 at ff_hot | 1.46 | 1.28 | 2.01 | 1.39 | 1.61 | met |
| wakeup_time (wakeup), ns | at most 500 | 309 | 326 | 325 | 326 | 325 | met |
| function_typical (func), % | at most 1 at tt | 2.34 | | | | | missed |
| function (func), % | at most 1 | 2.34 | 2.87 | 4.14 | 6.18 | 4.42 | missed |
| model_agreement | at most 0.05 % | | | | | | not built |
| logic_bench, logic_reset | 0 | | | | | | not built |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, at least 0 ns | | | | | | not built |
| thd_stretch (thd), dBc | at most -58 | as thd | | | | | stretch, missed |
| memory_error_80 (memerr80), % | at most 0.25 | 5.26 | 7.59 | 5.34 | 56.9 | 12.3 | stretch, missed |
| single_cell_error (single), % | reported | 3.74 | 1.63 | 7.38 | 2.53 | 5.21 | reported |

The project's own rows, from the review of the plan, in the same run:

| Row (bench) | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| wakeup_every_sample (wakeup), % | at most 0.25 | 0.055 | 0.106 | 0.137 | 0.128 | 0.075 |
| wakeup_same_edge (wakeup), ns | at most 1 | 0.085 | 0.076 | 0.091 | 0.084 | 0.088 |
| input_headroom_wakeup (wakeup), V | at least 0 | 2.09 | 1.66 | 2.46 | 1.65 | 2.46 |
| input_headroom_powerdown (pdown), V | at least 0 | 2.13 | 1.73 | 2.52 | 1.70 | 2.51 |

CPU time of one run at tt on one core, from single-bench runs (`signoff sim signoff/huitra.toml BENCH --corner tt --samples 0`) made before the whole run: memerr 7.0 min (with a 720 ns window, now 600 ns), memerr80 11.3 min (560 ns window, now 340 ns), func 8.5 min, wakeup 17.1 min (two whole macros, 700 ns window, now 600 ns), thd more than 40 min (that run was stopped by the limit of 40 minutes, which is now 100), pdown 1.5 min, loop 2.4 s, single 3.1 s. The whole run with five corners and 24 mismatch draws took 74 minutes on 8 cores, 44 minutes over the 30 that the plan aims at (see doc/datasheet.md, Simulation cost).

Since then the core is parked in power-down and every macro deck starts from the operating point with `pd` high (KLU solver, no `uic`), the bias wait is 20 clk periods, `ready` rises three sample periods after the ring starts, and the load's phases, power-down and bias are copies of the macro's own nets. Measured at tt on this machine (shared, so wall and CPU times vary by about 10%): `memerr` 6.9 CPU-minutes with its 550 ns window, against 8.7 for the first cut rerun beside it; the load copies alone saved 5% (410 against 433 s) and moved the error by 0.007%. `func` 11.5 min, `pdcycle` 9.2 min, `pdown` 1.1 min.

Block benches run through signoff with their own configuration, which takes its corners from the locked limits file: `signoff sim benches/blocks/blocks.toml BENCH --corner CORNER`, and the crossings with `--at temp=-20 --at vdd=3.63` (on sf_hot) or `--at temp=85 --at vdd=2.97` (on fs_cold).

## Getting started

The tools that the project needs are the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Yosys, Tcl with tcllib, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending.

On a fresh machine, the main job (the macro stores and returns its 16-sample pattern at typical and prints the error of each sample):

    make func

and the tests (the measurement scripts' own tests, then the whole sign-off run):

    make test

CI runs `.ci/run`, which installs the Debian packages the build uses and then calls `make test`.

The double cell's first layout is drawn by Magic with the kit's device generators (`make gds`, build/gds/huitra_dcell.gds); `make layout-check` runs the tie-distance rule and the kit's antenna rules, then the kit's DRC and LVS through signoff on a configuration in build/layout/ that compares it with the schematic less its estimated wire loads; `make layout-png` redraws doc/huitra_dcell_layout.png. None of them is part of `make all` or `make test`.

## Layout of the repository

| Folder | Holds |
|---|---|
| `xschem/` | one `.sch` and `.sym` per analog block; `gen/` holds the scripts that wrote them from device lists |
| `spice/` | `huitra.spice`, the macro |
| `rtl/` | `huitra_seq.sv`, its synthesis script and the gate-netlist to SPICE converter |
| `benches/` | the sign-off decks, their post scripts (`post/`), the shared measurements (`lib/`) and the designers' block benches (`blocks/`) |
| `signoff/` | `huitra.toml`, the locked `huitra.limits.toml` and `pending` |
| `layout/` | `huitra_dcell.tcl`, the Magic script that draws the double cell, and the layout checks and picture scripts |
| `doc/` | datasheet, design review, design failures |
| `tests/` | tests of the measurement scripts, with their inputs in `cases/` |
