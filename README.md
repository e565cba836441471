# Huitra

Huitra is a switched-current sample-memory hard macro for IHP SG13G2. It stores an input current of 25 to 75 uA and returns it one clock period later (25 ns at 40 MS/s), as the unit delay of a switched-current FIR filter. The memory is a double cell: an NMOS regulated-cascode cell samples the input and hands the sample to a PMOS regulated-cascode cell, which drives the output. Both cells sample through identical bootstrapped NMOS switches, so the clock feedthrough of the first cell lowers the stored current and that of the second raises it, and the two errors cancel (A High-Performance SI Memory Cell, Sections II and III).

This is the second cut. Every block exists on transistors, the core is parked by `pd33` in power-down and every bench starts from the operating point, and the double cell is drawn in Magic (not yet the signed configuration). A 16-sample pattern from 25 to 75 uA comes back within 0.42 to 0.80% at all five corners, so the function rows are met; the memory error at 50 uA (0.09 to 0.79% over the corners) is still above the specification's 0.25% at tt and fs_cold, because each cell alone errs by 4 to 8% and the two errors do not cancel closely enough everywhere. The results table says which rows are met; signoff/pending lists every row that is not, with its reason.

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

Every figure below comes from the schematic, simulated as transistors with the kit's models, the sequencer as kit standard cells; none comes from the extracted layout or from a model yet (the layout key of `huitra_dcell` is still empty: signoff/pending, dcell_layout). All of them were made by one whole sign-off run, `.ci/run` (which calls `make test`) on a clean clone of commit 8a8d88f with an empty HOME on 2026-12-24, verdict SIGNOFF OPEN for both configurations, exit 0; its circuits and decks are those of the whole run on 49988fa, which gave the same figures to the last digit, and the tables were printed from that run's report and logs by `tclsh doc/results.tcl build/signoff/huitra signoff/huitra.limits.toml signoff/huitra.toml` (generated text, not edited by hand). "pass" and "fail" are signoff's verdicts on the row at all its corners; "listed" means the row stands in signoff/pending; mismatch_sigma is taken over 24 fixed-seed draws at tt.

| Row (bench) | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | State |
|---|---|---|---|---|---|---|---|
| memory_error (memerr) | at most 0.25 % | 0.441 | 0.199 | 0.2 | 0.0938 | 0.786 | fail, listed |
| thd (thd) | at most -50 dBc | -60.22 | -62.05 | -45.16 | -48.02 | -54.52 | fail, listed |
| mismatch_sigma (memerr) | at most 0.2 % | 0.113 (sigma of 24 draws, mean 0.453) |  |  |  |  | pass |
| pm_ncell (loop) | at least 55 deg | 63.65 | 62.68 | 65.26 | 66.25 | 61.16 | pass |
| pm_pcell (loop) | at least 55 deg | 74.83 | 75.19 | 74.5 | 76.0 | 73.12 | pass |
| supply_current (memerr) | at most 800 uA | 265.7 |  |  |  |  | pass |
| powerdown_current (pdown) | at most 10 uA |  |  | 2.028 |  |  | pass |
| wakeup_time (wakeup) | at most 500 ns | 267.2 | 267.8 | 250.2 | no value | 266.9 | error, listed |
| model_agreement (model) | at most 0.05 % | not run |  |  |  |  | fail, listed |
| function_typical (func) | at most 1.0 % | 0.609 |  |  |  |  | pass |
| function (func) | at most 1.0 % | 0.609 | 0.75 | 0.634 | 0.416 | 0.799 | pass |
| logic_bench (logic) | at most 0 | not run |  |  |  |  | fail, listed |
| logic_reset (logic) | at most 0 | not run |  |  |  |  | fail, listed |
| flow_violations (flow) | at most 0 | not run |  |  |  |  | fail, listed |
| flow_slack_slow (flow) | at least 0 ns | not run |  |  |  |  | fail, listed |
| flow_slack_fast (flow) | at least 0 ns | not run |  |  |  |  | fail, listed |
| thd_stretch (thd) | at most -58 dBc | -60.22 | -62.05 | -45.16 | -48.02 | -54.52 | stretch |
| memory_error_80 (memerr80) | at most 0.25 % | 13.29 | 11.46 | 17.63 | 12.15 | 8.735 | stretch |
| single_cell_error (single) | reported | 4.74 | 5.779 | 7.759 | 7.512 | 7.333 | reported |
| wakeup_every_sample (wakeup) | at most 0.25 % | 0.128 | 0.214 | 0.0137 | no value | 0.0937 | error, listed |
| wakeup_same_edge (wakeup) | at most 1 ns | 0.0864 | 0.0768 | 0.0909 | no value | 0.088 | error, listed |
| input_headroom_wakeup (wakeup) | at least 0 V | 2.105 | 1.677 | 2.45 | no value | 2.468 | error, listed |
| input_headroom_powerdown (pdown) | at least 0 V | 2.126 | 1.726 | 2.516 | 1.701 | 2.512 | pass |
| pdcycle_wakeup_time (pdcycle) | at most 500 ns | 267.2 | 267.8 | 250.2 | 292.7 | 266.9 | pass |
| pdcycle_every_sample (pdcycle) | at most 0.25 % | 0.126 | 0.205 | 0.0129 | 0.412 | 0.0993 | fail, listed |
| pdcycle_ready_fall (pdcycle) | at most 4.17 ns | 0.446 | 0.71 | 0.327 | 0.584 | 0.354 | pass |
| park_ngate (pdcycle) | at most 5 % | 0.00167 | 0.00188 | 0.00177 | 0.00477 | 0.00055 | pass |
| park_pgate (pdcycle) | at most 5 % | 7.19e-7 | 1.16e-6 | 6.01e-7 | 2.6e-6 | 3.98e-7 | pass |
| park_nio (pdcycle) | at most 5 % | 0.94 | 1.162 | 0.925 | 2.741 | 0.312 | pass |
| park_pio (pdcycle) | at most 5 % | 3.84e-5 | 6.13e-5 | 1.34e-5 | 1.66e-5 | 1.81e-5 | pass |

The double cell's own configuration (`signoff run signoff/huitra_dcell.toml`, same run), whose row is judged on the extracted cell and is printed meanwhile on the schematic:

| Row (bench) | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | State |
|---|---|---|---|---|---|---|---|
| dcell_memory_error (dcell) | at most 0.25 % | 0.162 | 0.0517 | 0.279 | 0.309 | 0.514 | fail, listed |

## Simulation cost

CPU time of each bench at tt in the same run, as ngspice reports its analysis time (each deck prints it with `rusage`); the whole run ran the benches at five corners and `memerr` 24 more times for mismatch, eight runs at a time on 8 cores:

| Bench at tt | Analysis CPU, s | Time points | Simulated, us | CPU per simulated us, s |
|---|---|---|---|---|
| func | 347 | 27560 | 0.732 | 474 |
| loop | 1 | 0 |  |  |
| memerr | 237 | 18475 | 0.525 | 451 |
| memerr80 | 216 | 16245 | 0.275 | 786 |
| pdcycle | 324 | 26427 | 0.81 | 400 |
| pdown | 41 | 3867 | 0.22 | 184 |
| single | 34 | 34615 | 0.11 | 308 |
| thd | 1880 | 149539 | 3.68 | 511 |
| wakeup | 593 | 23191 | 0.55 | 1078 |
| dcell (huitra_dcell.toml) | 59 | 18405 | 0.323 | 182 |

The whole run took 52 minutes on 8 cores (389 CPU-minutes in all, /usr/bin/time around `.ci/run`), against 50 at most and 30 aimed (signoff/pending, ci_time). A run's CPU time here is taken with eight runs side by side; alone, `memerr` at tt took 274 s and `thd` 2,233 s (commit d040f89), close to the table's 237 and 1,880 s. One microsecond of the whole macro costs 400 to 510 CPU-seconds (about 1,080 for `wakeup`, which simulates two macros, and 790 for `memerr80`, whose 80 MS/s clock packs twice the edges); the double cell alone costs 182. `thd` is the long pole: five runs of about 31 CPU-minutes start with the 24 mismatch draws and hold five of the eight cores for most of the run. The record of `thd` is fixed by its 128 samples, so what would cut the run without losing coverage is a lower cost per simulated microsecond; (a 0.5 ns step cap moved `thd` by 5 dB and was not taken, doc/failures.md). Where the time goes, from `rusage all` and a profile of `memerr` at tt (copies of signoff's deck on 49ca40f): about 90% is device evaluation, most of it the PSP model over about 771 MOS devices, 464 of them in the sequencer's standard cells; 3.8 Newton iterations a time point; 4,328 of 18,475 points rejected, all by the truncation-error test; after `ready` the step stays short for about 3.5 ns after each rising clock edge and 1 ns after each falling one. Levers measured on that deck (full 525 ns window, error / supply current against 0.4409% / 265.667 uA): `itl4=30` and `maxord=3` changed no count; a clock source without breakpoints gave more rejected points and no gain; the load cell replaced by a diode moved the error by 0.05 points; `chgtol` 1e-13 and 1e-12 halved and thirded the CPU time but moved the error to 0.503 and 0.576% (doc/failures.md, the charge tolerance); `pd` from a source in place of the kit flop saved about 4.5% a Newton iteration and moved nothing (0.4415%, 265.665 uA; `func` 0.602%, `thd` -60.20 dBc at tt) but is not taken in this cut, since `wakeup` and `pdcycle`, whose figures depend on where `pd` falls against the clock, were not run with it. None of these brings the whole run near 30 minutes: the cost is the macro's own transistors at the charge tolerance that its figures need.

## Getting started

The tools that the project needs are the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Yosys, Tcl with tcllib, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending.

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
