# Huitra

Huitra is a switched-current sample-memory hard macro for IHP SG13G2. It stores an input current of 25 to 75 uA and returns it one clock period later (25 ns at 40 MS/s), as the unit delay of a switched-current FIR filter. The memory is a double cell: an NMOS regulated-cascode cell samples the input and hands the sample to a PMOS regulated-cascode cell, which drives the output. Both cells sample through identical bootstrapped NMOS switches, so the clock feedthrough of the first cell lowers the stored current and that of the second raises it, and the two errors cancel (A High-Performance SI Memory Cell, Sections II and III).

This is the second cut. Every block exists on transistors, the core is parked by `pd33` in power-down and every bench starts from the operating point, and the double cell is drawn in Magic and signed in its own configuration on that layout (DRC and LVS clean), where its extraction still misses the memory error by far (1.4 to 18.9% at 50 uA): its boot drives and `vl` reference were sized for the schematic's estimated wiring, and the macro's configuration still simulates the schematic. A 16-sample pattern from 25 to 75 uA comes back within 0.42 to 0.80% at all five corners, so the function rows are met; the memory error at 50 uA (0.10 to 0.79% over the corners) is still above the specification's 0.25% at tt and fs_cold, because each cell alone errs by 4 to 8% and the two errors do not cancel closely enough everywhere. The results table says which rows are met; signoff/pending lists every row that is not, with its reason.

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

Every figure of the macro's table below comes from the schematic, simulated as transistors with the kit's models, the sequencer as kit standard cells; the double cell's own row (second table) comes from the extracted layout of the double cell, and no figure comes from a model yet. All of them were made by one whole sign-off run, `.ci/run` (which calls `make test`) on a clean clone of commit 386743d with an empty HOME on 2026-12-24, verdict SIGNOFF OPEN for both configurations, exit 0, and the tables were printed from that run's report and logs by `tclsh doc/results.tcl build/signoff/huitra signoff/huitra.limits.toml signoff/huitra.toml` and `tclsh doc/results.tcl build/signoff/huitra_dcell signoff/huitra_dcell.limits.toml signoff/huitra_dcell.toml` (generated text, not edited by hand). "pass" and "fail" are signoff's verdicts on the row at all its corners; "listed" means the row stands in signoff/pending; mismatch_sigma is taken over 24 fixed-seed draws at tt.

| Row (bench) | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | State |
|---|---|---|---|---|---|---|---|
| memory_error (memerr) | at most 0.25 % | 0.442 | 0.2 | 0.197 | 0.102 | 0.788 | fail, listed |
| thd (thd) | at most -50 dBc | -60.22 | -62.22 | -45.13 | -48.04 | -54.47 | fail, listed |
| mismatch_sigma (memerr) | at most 0.2 % | 0.153 (sigma of 24 draws, mean 0.463) |  |  |  |  | pass |
| pm_ncell (loop) | at least 55 deg | 63.65 | 62.68 | 65.26 | 66.25 | 61.16 | pass |
| pm_pcell (loop) | at least 55 deg | 74.83 | 75.19 | 74.5 | 76.0 | 73.12 | pass |
| supply_current (memerr) | at most 800 uA | 265.7 |  |  |  |  | pass |
| powerdown_current (pdown) | at most 10 uA |  |  | 2.028 |  |  | pass |
| wakeup_time (wakeup) | at most 500 ns | 267.2 | 267.8 | 250.2 | 292.7 | 266.9 | pass |
| model_agreement (model) | at most 0.05 % | not run |  |  |  |  | fail, listed |
| function_typical (func) | at most 1.0 % | 0.602 |  |  |  |  | pass |
| function (func) | at most 1.0 % | 0.602 | 0.748 | 0.65 | 0.423 | 0.799 | pass |
| logic_bench (logic) | at most 0 | not run |  |  |  |  | fail, listed |
| logic_reset (logic) | at most 0 | not run |  |  |  |  | fail, listed |
| flow_violations (flow) | at most 0 | not run |  |  |  |  | fail, listed |
| flow_slack_slow (flow) | at least 0 ns | not run |  |  |  |  | fail, listed |
| flow_slack_fast (flow) | at least 0 ns | not run |  |  |  |  | fail, listed |
| thd_stretch (thd) | at most -58 dBc | -60.22 | -62.22 | -45.13 | -48.04 | -54.47 | stretch |
| memory_error_80 (memerr80) | at most 0.25 % | 13.33 | 11.48 | 17.63 | 12.15 | 8.786 | stretch |
| single_cell_error (single) | reported | 4.74 | 5.779 | 7.759 | 7.512 | 7.333 | reported |
| wakeup_every_sample (wakeup) | at most 0.25 % | 0.128 | 0.212 | 0.0138 | 0.467 | 0.0993 | fail, listed |
| wakeup_same_edge (wakeup) | at most 1 ns | 0.0864 | 0.0768 | 0.0909 | 0.0831 | 0.088 | pass |
| input_headroom_wakeup (wakeup) | at least 0 V | 2.105 | 1.677 | 2.45 | 1.652 | 2.468 | pass |
| input_headroom_powerdown (pdown) | at least 0 V | 2.126 | 1.726 | 2.516 | 1.701 | 2.512 | pass |
| pdcycle_wakeup_time (pdcycle) | at most 500 ns | 267.2 | 267.9 | 250.2 | 292.7 | 266.9 | pass |
| pdcycle_every_sample (pdcycle) | at most 0.25 % | 0.127 | 0.211 | 0.0107 | 0.409 | 0.103 | fail, listed |
| pdcycle_ready_fall (pdcycle) | at most 4.17 ns | 0.446 | 0.71 | 0.327 | 0.584 | 0.354 | pass |
| park_ngate (pdcycle) | at most 5 % | 0.00166 | 0.00187 | 0.00177 | 0.00472 | 0.00055 | pass |
| park_pgate (pdcycle) | at most 5 % | 7.16e-7 | 1.16e-6 | 5.98e-7 | 2.6e-6 | 3.99e-7 | pass |
| park_nio (pdcycle) | at most 5 % | 0.935 | 1.153 | 0.921 | 2.709 | 0.312 | pass |
| park_pio (pdcycle) | at most 5 % | 3.83e-5 | 6.21e-5 | 1.34e-5 | 1.94e-5 | 1.81e-5 | pass |

The double cell's own configuration (`signoff run signoff/huitra_dcell.toml`, same run), judged on the extraction of its layout (kit DRC and LVS pass in the same run; the same row on the schematic read 0.052 to 0.514% in the whole run on 49988fa):

| Row (bench) | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | State |
|---|---|---|---|---|---|---|---|
| dcell_memory_error (dcell) | at most 0.25 % | 3.829 | 18.85 | 7.256 | 10.9 | 1.422 | fail, listed |

## Simulation cost

CPU time of each bench at tt in the same run, as ngspice reports its analysis time (each deck prints it with `rusage`); the whole run ran the benches at five corners and `memerr` 24 more times for mismatch, eight runs at a time on 8 cores:

| Bench at tt | Analysis CPU, s | Time points | Simulated, us | CPU per simulated us, s |
|---|---|---|---|---|
| func | 410 | 27531 | 0.732 | 560 |
| loop | 1 | 0 |  |  |
| memerr | 260 | 18602 | 0.525 | 495 |
| memerr80 | 264 | 16265 | 0.275 | 959 |
| pdcycle | 451 | 26496 | 0.81 | 557 |
| pdown | 59 | 3876 | 0.22 | 269 |
| single | 47 | 34615 | 0.11 | 427 |
| thd | 2230 | 149757 | 3.68 | 606 |
| wakeup | 725 | 23159 | 0.55 | 1318 |
| dcell (huitra_dcell.toml, extracted) | 128 | 17653 | 0.323 | 396 |

The whole run took 66 minutes on 8 cores (490 CPU-minutes in all, /usr/bin/time around `.ci/run` on 386743d), against 50 at most and 30 aimed (signoff/pending, ci_time); the run before it, on 8a8d88f, took 52 minutes and 389 CPU-minutes with nothing else running. In this run every bench took 15 to 30% more CPU time a time point than in that one (for example `thd` 2,230 against 1,880 s with 149,757 against 149,539 points), and for its first minutes other simulations ran beside it, so part of the difference is the machine's load; the rest is the `wakeup` deck at sf_hot, which now finds its operating point and runs (in the run before it stopped at once). One microsecond of the whole macro costs 500 to 600 CPU-seconds here (about 1,320 for `wakeup`, which simulates two macros, and 960 for `memerr80`, whose 80 MS/s clock packs twice the edges); the extracted double cell costs 396, the schematic one 182 (run on 8a8d88f). `thd` is the long pole: five runs of about 37 CPU-minutes. The record of `thd` is fixed by its 128 samples, so what would cut the run without losing coverage is a lower cost per simulated microsecond (a 0.5 ns step cap moved `thd` by 5 dB and was not taken, doc/failures.md). Where the time goes, from `rusage all` and a profile of `memerr` at tt (copies of signoff's deck on 49ca40f): about 90% is device evaluation, most of it the PSP model over about 771 MOS devices, 464 of them in the sequencer's standard cells; 3.8 Newton iterations a time point; 4,328 of 18,475 points rejected, all by the truncation-error test; after `ready` the step stays short for about 3.5 ns after each rising clock edge and 1 ns after each falling one. Levers measured on that deck (full 525 ns window, error / supply current against 0.4409% / 265.667 uA): `itl4=30` and `maxord=3` changed no count; a clock source without breakpoints gave more rejected points and no gain; the load cell replaced by a diode moved the error by 0.05 points; `chgtol` 1e-13 and 1e-12 halved and thirded the CPU time but moved the error to 0.503 and 0.576% (doc/failures.md, the charge tolerance); `pd` from a source in place of the kit flop saved about 4.5% a Newton iteration and moved nothing (0.4415%, 265.665 uA; `func` 0.602%, `thd` -60.20 dBc at tt) but is not taken in this cut, since `wakeup` and `pdcycle`, whose figures depend on where `pd` falls against the clock, were not run with it. None of these brings the whole run near 30 minutes: the cost is the macro's own transistors at the charge tolerance that its figures need.

## Getting started

The tools that the project needs are the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Yosys, Magic (the double cell's layout), KLayout's Python module for the layout rules (`$PYTHON_EXE`), Tcl with tcllib, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending.

On a fresh machine, the main job (the macro stores and returns its 16-sample pattern at typical and prints the error of each sample):

    make func

and the tests (the measurement scripts' own tests, then the whole sign-off run):

    make test

CI runs `.ci/run`, which installs the Debian packages the build uses and then calls `make test`.

The designers' block benches run through signoff with a configuration of their own, which takes its corners from the locked limits file: `signoff sim benches/blocks/blocks.toml BENCH --corner CORNER`, and the crossings with `--at temp=-20 --at vdd=3.63 --at vdd12=1.08` on sf_hot or `--at temp=85 --at vdd=2.97 --at vdd12=1.32` on fs_cold. The double cell alone, the bench on which the core is designed: `make dcell`.

The double cell's layout is drawn by Magic with the kit's device generators (`make gds`, build/gds/huitra_dcell.gds), and `make all` builds it. signoff/huitra_dcell.toml signs the double cell on that layout: the kit's DRC, LVS against the schematic netlist less its estimated wire loads (build/layout/huitra_dcell.spice, made by the Makefile from the xschem netlist, since LVS refuses ideal elements and the extraction replaces them), and the `dcell` bench on the extracted netlist; a planted slip in the layout script (tests/faults/pswitch_gate_nsg.patch) must fail its LVS. The macro's configuration, signoff/huitra.toml, still simulates the schematic with its wire loads (signoff/pending, dcell_layout). `make layout-rules` runs the tie-distance rule (15 um) and the kit's antenna rules, which signoff does not run, and is part of `make test`; `make layout-check` runs them and then signoff's drc and lvs alone; `make layout-png` redraws doc/huitra_dcell_layout.png (not part of `make test`).

## Layout of the repository

| Folder | Holds |
|---|---|
| `xschem/` | one `.sch` and `.sym` per analog block, the sources of the netlists |
| `spice/` | `huitra.spice`, the macro |
| `rtl/` | `huitra_seq.sv`, its synthesis script and the gate-netlist to SPICE converter |
| `benches/` | the sign-off decks, their post scripts (`post/`), the shared measurements (`lib/`) and the designers' block benches (`blocks/`) |
| `signoff/` | `huitra.toml` and `huitra_dcell.toml`, the locked `huitra.limits.toml` and `huitra_dcell.limits.toml`, and `pending` |
| `layout/` | `huitra_dcell.tcl`, the Magic script that draws the double cell, and the layout checks and picture scripts |
| `doc/` | datasheet, design review, design failures, the layout picture, and `results.tcl`, which prints the README's results tables from a sign-off run |
| `tests/` | tests of the measurement scripts, with their inputs in `cases/`, and the planted faults in `faults/` |
