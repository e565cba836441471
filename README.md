# Huitra

Huitra is a switched-current sample-memory hard macro for IHP SG13G2. It stores an input current of 25 to 75 uA and returns it one clock period later (25 ns at 40 MS/s), as the unit delay of a switched-current FIR filter. The memory is a double cell: an NMOS regulated-cascode cell samples the input and hands the sample to a PMOS regulated-cascode cell, which drives the output. Both cells sample through identical bootstrapped NMOS switches, so the clock feedthrough of the first cell lowers the stored current and that of the second raises it, and the two errors cancel (A High-Performance SI Memory Cell, Sections II and III).

What a user works with: the macro's netlist (`spice/huitra.spice`), the real-number model `rtl/huitra_model.sv` for building and simulating a FIR, the sequencer's RTL and its routed gate netlist, and the datasheet (doc/datasheet.md). Every block exists on transistors and the double cell is drawn (kit DRC and LVS clean). On the schematic core the function rows, the model's agreement with the transistors, the wake-up and power-down rows and the sequencer's logic and flow rows are met, and the memory error at 50 uA misses the specification's 0.25% at two corners: each cell alone errs by 4 to 6%, and the two errors do not cancel closely enough. With the extracted double cell, which the specification judges, the memory error, the function rows and the model's agreement are missed by far.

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

The macro's rows come from the schematic core as transistors with the kit's models (the sequencer as kit cells), model_agreement and model_error from the real-number model fitted to that core, the logic and flow rows from Icarus and the stock OpenROAD flow; the second table from the extraction of the double cell's layout. All come from one whole sign-off run, `.ci/run` on a clean clone of abfa167 with an empty HOME (2026-12-25, SIGNOFF OPEN for both configurations, exit 0), printed by `tclsh doc/results.tcl build/signoff/huitra signoff/huitra.limits.toml signoff/huitra.toml` and the same for huitra_dcell (generated text, not edited by hand). "pass" and "fail" are signoff's verdicts on the row at all its corners; "listed" means the row stands in signoff/pending; mismatch_sigma is taken over 24 fixed-seed draws at tt.

| Row (bench) | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | State |
|---|---|---|---|---|---|---|---|
| memory_error (memerr) | at most 0.25 % | 0.454 | 0.201 | 0.186 | 0.176 | 0.789 | fail, listed |
| thd (thd) | at most -50 dBc | -58.88 | -61.87 | -46.53 | -47.77 | -54.98 | fail, listed |
| mismatch_sigma (memerr) | at most 0.2 % | 0.115 (sigma of 24 draws, mean 0.438) |  |  |  |  | pass |
| pm_ncell (loop) | at least 55 deg | 63.65 | 62.68 | 65.26 | 66.25 | 61.16 | pass |
| pm_pcell (loop) | at least 55 deg | 74.83 | 75.19 | 74.5 | 76.0 | 73.12 | pass |
| supply_current (memerr) | at most 800 uA | 296.3 |  |  |  |  | pass |
| powerdown_current (pdown) | at most 10 uA |  |  | 1.974 |  |  | pass |
| wakeup_time (wakeup) | at most 500 ns | 267.2 | 267.9 | 250.1 | 267.7 | 266.8 | pass |
| model_agreement (model) | at most 0.05 % | 0.0229 |  |  |  |  | pass |
| function_typical (func) | at most 1.0 % | 0.598 |  |  |  |  | pass |
| function (func) | at most 1.0 % | 0.598 | 0.889 | 0.716 | 0.609 | 0.798 | pass |
| logic_bench (logic) | at most 0 | 0 |  |  |  |  | pass |
| logic_reset (logic) | at most 0 | 0 |  |  |  |  | pass |
| flow_violations (flow) | at most 0 | 0 |  |  |  |  | pass |
| flow_slack_slow (flow) | at least 0 ns | 0.321 |  |  |  |  | pass |
| flow_slack_fast (flow) | at least 0 ns | 0.101 |  |  |  |  | pass |
| thd_stretch (thd) | at most -58 dBc | -58.88 | -61.87 | -46.53 | -47.77 | -54.98 | stretch |
| memory_error_80 (memerr80) | at most 0.25 % | 11.94 | 10.42 | 16.72 | 16.32 | 7.081 | stretch |
| single_cell_error (single) | reported | 4.74 | 5.779 | 4.179 | 4.196 | 5.109 | reported |
| wakeup_every_sample (wakeup) | at most 0.25 % | 0.134 | 0.192 | 0.022 | 0.2 | 0.0961 | pass |
| wakeup_same_edge (wakeup) | at most 1 ns | 0.0871 | 0.0772 | 0.0916 | 0.0862 | 0.0891 | pass |
| input_headroom_wakeup (wakeup) | at least 0 V | 2.105 | 1.677 | 2.451 | 1.652 | 2.467 | pass |
| input_headroom_powerdown (pdown) | at least 0 V | 2.126 | 1.726 | 2.516 | 1.701 | 2.512 | pass |
| pdcycle_wakeup_time (pdcycle) | at most 500 ns | 267.2 | 267.9 | 250.1 | 267.7 | 266.8 | pass |
| pdcycle_every_sample (pdcycle) | at most 0.25 % | 0.136 | 0.185 | 0.0229 | 0.197 | 0.104 | pass |
| pdcycle_ready_fall (pdcycle) | at most 4.17 ns | 0.409 | 0.644 | 0.31 | 0.527 | 0.333 | pass |
| park_ngate (pdcycle) | at most 5 % | 1.18e-9 | 2.06e-9 | 1.09e-9 | 1.46e-7 | 3.05e-10 | pass |
| park_pgate (pdcycle) | at most 5 % | 2.09e-7 | 2.53e-7 | 1.98e-7 | 2.59e-7 | 1.93e-7 | pass |
| park_nio (pdcycle) | at most 5 % | 1.51e-6 | 1.21e-6 | 6.31e-5 | 9.89e-5 | 1.66e-7 | pass |
| park_pio (pdcycle) | at most 5 % | 7.27e-7 | 5.56e-7 | 4.69e-5 | 3.94e-5 | 3.8e-7 | pass |
| pdcycle_entry_current (pdcycle) | at most 10 uA | 2.421 | 2.205 | 2.966 | 2.529 | 2.427 | pass |
| model_error (model) | at most 0.25 % | 0.431 | 0.222 | 0.246 | 0.127 | 0.807 | fail, listed |

These rows are the schematic core's. With the extracted double cell in the macro, which the specification judges, memory_error, model_agreement, function_typical and function are missed: that cell alone errs by -8.80 to -21.63% at 50 uA (second table), and the model, fitted to the schematic, by +0.431% at tt (signoff/pending, dcell_layout).

The double cell's own configuration (`signoff run signoff/huitra_dcell.toml`, same run), judged on the extraction of its layout (kit DRC and LVS pass in the same run):

| Row (bench) | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | State |
|---|---|---|---|---|---|---|---|
| dcell_memory_error (dcell) | at most 0.25 % | 8.8 | 21.63 | 15.11 | 19.89 | 9.301 | fail, listed |

Planted faults (`tests/faults/`, patches that signoff applies to a copy), caught in the same run: the input clamp on `pb` (input_headroom_powerdown), `ready` one period early (logic_bench), the PMOS switch gated by the NMOS boot drive in the layout (LVS). The PMOS memory capacitor at the NMOS cell's size cannot count as caught while model_error fails without it (signoff/pending).

Open items (signoff/pending, with reasons and figures): memory error (tt, fs_cold), THD (ff_hot, sf_hot), the model's error, the extracted double cell, the CI time, and design faults not mended yet (each cell's own error, hand-over dips, boot stress); doc/design_review.rst (V15 to V26) gives the rebuild that they need.

## Simulation cost

CPU time of each bench at tt in the same run (ngspice's analysis time, one thread a run, eight runs at a time on 8 cores):

| Bench at tt | Analysis CPU, s | Time points | Simulated, us | CPU per simulated us, s |
|---|---|---|---|---|
| flow | no ngspice run | | | |
| func | 327 | 27323 | 0.718 | 456 |
| logic | no ngspice run | | | |
| loop | 1 | 0 |  |  |
| memerr | 338 | 14195 | 0.418 | 809 |
| memerr80 | 156 | 12627 | 0.217 | 720 |
| model | 184 | 47133 |  |  |
| pdcycle | 381 | 29754 | 0.97 | 392 |
| pdown | 39 | 3946 | 0.22 | 177 |
| single | 43 | 37309 | 0.119 | 361 |
| thd | 2147 | 147407 | 3.58 | 600 |
| wakeup | 455 | 22061 | 0.55 | 828 |
| dcell (huitra_dcell.toml, extracted) | 349 | 27215 | 0.498 | 700 |

This run took 57 minutes on 8 cores (56:43 wall, 414 CPU-minutes, /usr/bin/time around `.ci/run` on abfa167, nothing else running), against 50 at most and 30 aimed (ci_time, signoff/pending). `thd` is the long pole: five runs of 1,684 to 2,147 CPU-seconds, set by its 128-sample record. History: doc/cost.md.

## Getting started

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Yosys, Magic, KLayout's Python module (`$PYTHON_EXE`), Icarus Verilog 13 or later, OpenROAD with the stock flow scripts (`$FLOW_HOME`, /opt/orfs/flow by default), gnuplot for the plots, Tcl with tcllib, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands on the list of open items, signoff/pending.

The main job, the macro storing and returning its 16-sample pattern at typical (prints each sample's error):

    make func

The tests: the measurement scripts' own tests, the layout rules that signoff does not run (tie distance, the kit's antenna deck), then the whole sign-off run of both configurations at the same time (`make signoff`, logs in build/logs/signoff-NAME.log, printed at the end; fails if either fails):

    make test

CI runs `.ci/run`, which installs the Debian packages that the build uses, checks the other tools and calls `make test`.

Other targets:

| Target | What it runs |
|---|---|
| `make dcell` | the double cell alone at tt, the bench on which the core is designed |
| `make logic` | the sequencer's self-checking Icarus bench with the model (RTL and gate netlist) and the reset test of the gate netlist |
| `make flow` | the sequencer through the stock OpenROAD flow at 4.17 ns, repaired at the slow and fast corners (build/flow) |
| `make model-params` | the model bench at tt: e0, g and f fitted to the double cell |
| `make linearity`, `make fft` | records of the model outside CI: 25 to 75 uA in 0.5 uA steps; 4,096 samples of the THD tone (doc/model_records.md) |
| `make gds`, `make layout-check`, `make layout-png` | the double cell's layout from Magic; its rules and signoff's drc and lvs alone; its picture |

Block benches: `signoff sim benches/blocks/blocks.toml BENCH --corner CORNER` (the noise estimate is the bench `noise`, doc/noise.md).

## Layout of the repository

| Folder | Holds |
|---|---|
| `xschem/` | one `.sch` and `.sym` per analog block, the sources of the netlists |
| `spice/` | `huitra.spice`, the macro |
| `rtl/` | `huitra_seq.sv` and its synthesis, `huitra_model.sv`, the logic benches and `logic.tcl` |
| `flow/` | the sequencer's run through the stock OpenROAD flow (`flow.tcl`, its configuration and constraints) |
| `layout/` | `huitra_dcell.tcl`, the Magic script that draws the double cell, its checks and picture scripts |
| `benches/` | the sign-off decks and command benches, their post scripts (`post/`), the shared measurements (`lib/`), the block benches (`blocks/`) |
| `signoff/` | `huitra.toml`, `huitra_dcell.toml`, the locked limits files and `pending` |
| `doc/` | the datasheet and the other documents, plots with their generators (`plots/`), and `results.tcl`, which prints the results tables from a sign-off run |
| `tests/` | tests of the measurement scripts (inputs in `cases/`) and the planted faults (`faults/`) |
