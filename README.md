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

Every figure of the macro's table below comes from the schematic, simulated as transistors with the kit's models, the sequencer as kit standard cells; the double cell's own row (second table) comes from the extracted layout of the double cell, and no figure comes from a model yet. All of them were made by one whole sign-off run, `.ci/run` (which calls `make test`) on a clean clone of commit ddbbc54 with an empty HOME on 2026-12-24, verdict SIGNOFF OPEN for both configurations, exit 0, and the tables were printed from that run's report and logs by `tclsh doc/results.tcl build/signoff/huitra signoff/huitra.limits.toml signoff/huitra.toml` and `tclsh doc/results.tcl build/signoff/huitra_dcell signoff/huitra_dcell.limits.toml signoff/huitra_dcell.toml` (generated text, not edited by hand). "pass" and "fail" are signoff's verdicts on the row at all its corners; "listed" means the row stands in signoff/pending; mismatch_sigma is taken over 24 fixed-seed draws at tt.

| Row (bench) | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | State |
|---|---|---|---|---|---|---|---|
| memory_error (memerr) | at most 0.25 % | 0.454 | 0.201 | 0.186 | 0.179 | 0.777 | fail, listed |
| thd (thd) | at most -50 dBc | -58.89 | -61.84 | -46.53 | -47.76 | -55.0 | fail, listed |
| mismatch_sigma (memerr) | at most 0.2 % | 0.117 (sigma of 24 draws, mean 0.497) |  |  |  |  | pass |
| pm_ncell (loop) | at least 55 deg | 63.65 | 62.68 | 65.26 | 66.25 | 61.16 | pass |
| pm_pcell (loop) | at least 55 deg | 74.83 | 75.19 | 74.5 | 76.0 | 73.12 | pass |
| supply_current (memerr) | at most 800 uA | 296.3 |  |  |  |  | pass |
| powerdown_current (pdown) | at most 10 uA |  |  | 1.974 |  |  | pass |
| wakeup_time (wakeup) | at most 500 ns | 267.2 | 267.9 | 250.1 | 267.7 | 250.2 | pass |
| model_agreement (model) | at most 0.05 % | not run |  |  |  |  | fail, listed |
| function_typical (func) | at most 1.0 % | 0.598 |  |  |  |  | pass |
| function (func) | at most 1.0 % | 0.598 | 0.885 | 0.718 | 0.609 | 0.799 | pass |
| logic_bench (logic) | at most 0 | not run |  |  |  |  | fail, listed |
| logic_reset (logic) | at most 0 | not run |  |  |  |  | fail, listed |
| flow_violations (flow) | at most 0 | not run |  |  |  |  | fail, listed |
| flow_slack_slow (flow) | at least 0 ns | not run |  |  |  |  | fail, listed |
| flow_slack_fast (flow) | at least 0 ns | not run |  |  |  |  | fail, listed |
| thd_stretch (thd) | at most -58 dBc | -58.89 | -61.84 | -46.53 | -47.76 | -55.0 | stretch |
| memory_error_80 (memerr80) | at most 0.25 % | 11.93 | 10.42 | 16.72 | 16.32 | 7.085 | stretch |
| single_cell_error (single) | reported | 4.74 | 5.779 | 7.759 | 7.508 | 7.333 | reported |
| wakeup_every_sample (wakeup) | at most 0.25 % | 0.133 | 0.19 | 0.0221 | 0.201 | 0.0878 | pass |
| wakeup_same_edge (wakeup) | at most 1 ns | 0.0866 | 0.0772 | 0.0916 | 0.0863 | 0.0891 | pass |
| input_headroom_wakeup (wakeup) | at least 0 V | 2.105 | 1.677 | 2.451 | 1.652 | 2.467 | pass |
| input_headroom_powerdown (pdown) | at least 0 V | 2.126 | 1.726 | 2.516 | 1.701 | 2.512 | pass |
| pdcycle_wakeup_time (pdcycle) | at most 500 ns | 267.2 | 267.9 | 250.1 | 267.7 | 266.8 | pass |
| pdcycle_every_sample (pdcycle) | at most 0.25 % | 0.13 | 0.184 | 0.0206 | 0.197 | 0.104 | pass |
| pdcycle_ready_fall (pdcycle) | at most 4.17 ns | 0.409 | 0.644 | 0.31 | 0.527 | 0.333 | pass |
| park_ngate (pdcycle) | at most 5 % | 0.00166 | 0.00186 | 0.00177 | 0.0047 | 0.000549 | pass |
| park_pgate (pdcycle) | at most 5 % | 7.09e-7 | 1.15e-6 | 5.97e-7 | 2.57e-6 | 3.97e-7 | pass |
| park_nio (pdcycle) | at most 5 % | 0.933 | 1.148 | 0.92 | 2.701 | 0.312 | pass |
| park_pio (pdcycle) | at most 5 % | 3.74e-5 | 5.99e-5 | 1.35e-5 | 1.68e-5 | 1.8e-5 | pass |

The double cell's own configuration (`signoff run signoff/huitra_dcell.toml`, same run), judged on the extraction of its layout (kit DRC and LVS pass in the same run; the same row on the schematic read 0.052 to 0.514% in the whole run on 49988fa):

| Row (bench) | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | State |
|---|---|---|---|---|---|---|---|
| dcell_memory_error (dcell) | at most 0.25 % | 8.848 | 21.28 | 15.21 | 19.2 | 9.318 | fail, listed |

## Simulation cost

CPU time of each bench at tt in the same run, as ngspice reports its analysis time (each deck prints it with `rusage`); the whole run ran the benches at five corners and `memerr` 24 more times for mismatch, eight runs of huitra.toml at a time on 8 cores, and for its first minutes the five `dcell` runs of huitra_dcell.toml beside them:

| Bench at tt | Analysis CPU, s | Time points | Simulated, us | CPU per simulated us, s |
|---|---|---|---|---|
| func | 422 | 27303 | 0.718 | 588 |
| loop | 1 | 0 |  |  |
| memerr | 319 | 14198 | 0.418 | 763 |
| memerr80 | 193 | 12578 | 0.217 | 889 |
| pdcycle | 448 | 26838 | 0.81 | 553 |
| pdown | 60 | 3913 | 0.22 | 274 |
| single | 37 | 34616 | 0.11 | 335 |
| thd | 2367 | 147377 | 3.58 | 661 |
| wakeup | 605 | 22122 | 0.55 | 1101 |
| dcell (huitra_dcell.toml, extracted) | 240 | 17656 | 0.323 | 742 |

This run took 60 minutes on 8 cores (1:00:08 wall and 26,922 CPU-seconds, 449 CPU-minutes, by /usr/bin/time around `.ci/run` on ddbbc54; nothing else ran beside it but a few seconds of `make layout-png`), against 50 at most and 30 aimed, so ci_time stays listed in signoff/pending. The cost levers below cut the wall time from 66 to 60 minutes, far less than their estimate from tt runs (347 CPU-minutes, about 46 minutes): those runs had two or three other runs beside them, and with eight or more at once each time point costs about 1.6 times as much (`memerr` at tt 319 s for 14,198 points in this run against 200 s for 14,148 in the lever's measurement; `dcell` 240 s against 128 s in the run on 386743d for the same 17,656 points). `thd` is still the long pole: five runs of 1,940 to 2,390 CPU-seconds in this run.

The run before, on 386743d, took 66 minutes on 8 cores (490 CPU-minutes in all, /usr/bin/time around `.ci/run` on 386743d), against 50 at most and 30 aimed (signoff/pending, ci_time); the run before it, on 8a8d88f, took 52 minutes and 389 CPU-minutes with nothing else running. In this run every bench took 15 to 30% more CPU time a time point than in that one (for example `thd` 2,230 against 1,880 s with 149,757 against 149,539 points), and for its first minutes other simulations ran beside it, so part of the difference is the machine's load; the rest is the `wakeup` deck at sf_hot, which now finds its operating point and runs (in the run before it stopped at once). One microsecond of the whole macro costs 500 to 600 CPU-seconds here (about 1,320 for `wakeup`, which simulates two macros, and 960 for `memerr80`, whose 80 MS/s clock packs twice the edges); the extracted double cell costs 396, the schematic one 182 (run on 8a8d88f). `thd` is the long pole: five runs of about 37 CPU-minutes. The record of `thd` is fixed by its 128 samples, so what would cut the run without losing coverage is a lower cost per simulated microsecond (a 0.5 ns step cap moved `thd` by 5 dB and was not taken, doc/failures.md). Where the time goes, from `rusage all` and a profile of `memerr` at tt (copies of signoff's deck on 49ca40f): about 90% is device evaluation, most of it the PSP model over about 771 MOS devices, 464 of them in the sequencer's standard cells; 3.8 Newton iterations a time point; 4,328 of 18,475 points rejected, all by the truncation-error test; after `ready` the step stays short for about 3.5 ns after each rising clock edge and 1 ns after each falling one. Levers measured on that deck (full 525 ns window, error / supply current against 0.4409% / 265.667 uA): `itl4=30` and `maxord=3` changed no count; a clock source without breakpoints gave more rejected points and no gain; the load cell replaced by a diode moved the error by 0.05 points; `chgtol` 1e-13 and 1e-12 halved and thirded the CPU time but moved the error to 0.503 and 0.576% (doc/failures.md, the charge tolerance); `pd` from a source in place of the kit flop saved about 4.5% a Newton iteration and moved nothing (0.4415%, 265.665 uA; `func` 0.602%, `thd` -60.20 dBc at tt) but was not taken then, since `wakeup` and `pdcycle`, whose figures depend on where `pd` falls against the clock, had not been run with it (it is taken now, below). None of these brings the whole run near 30 minutes: the cost is the macro's own transistors at the charge tolerance that its figures need.

### Cost levers taken after 386743d

Each lever below is its own commit, measured with `signoff sim signoff/huitra.toml BENCH --corner tt` (`memerr` with `--samples 0`) in a clone at the commit named, against the commit before it; the other corners and the 24 mismatch draws were not run, and no whole CI run has been made with them. The runs shared the 8-core machine with two more of these runs and with other work, so a CPU time moves by up to about 15% with the load (the pd-source lever gave `memerr80` 180 -> 142 s for the same 12,460 time points); the time points and the figures do not. Two pairs were run side by side to compare like with like: `memerr` on 05a3c72 and on 4273c30 (all levers), and `pdown` likewise.

| Lever (commit) | Bench | CPU, s | Time points | Figures at tt, before -> after |
|---|---|---|---|---|
| Sequencer: `ready` from a second LFSR compare, 12 -> 10 flops, 464 -> 394 MOS (08065c2, against 05a3c72) | memerr | 318.7 -> 266.9 | 18,602 -> 18,611 | error 0.4423 -> 0.4464%; idd33 265.71 -> 265.72 uA |
| | memerr80 | 298.2 -> 244.2 | 16,265 -> 16,443 | error -13.326 -> -13.174%; idd33 349.44 -> 349.55 uA |
| | wakeup | 714.1 -> 636.5 | 23,159 -> 23,078 | wake-up 267.23 -> 267.16 ns; after ready 0.1278 -> 0.1289%; ring skew 0.0864 -> 0.0850 ns; headroom 2.1048 -> 2.1047 V |
| | pdcycle | 457.7 -> 395.2 | 26,496 -> 26,578 | wake-up 267.24 -> 267.17 ns; after ready 0.1268 -> 0.1276%; ready fall 0.446 -> 0.413 ns; parked ngate 0.00166 -> 0.00166, pgate 7.2e-7 -> 7.1e-7, nio 0.935 -> 0.933, pio 3.8e-5 -> 3.8e-5 %; headroom 2.1034 -> 2.1036 V |
| | func | 462.8 -> 392.9 | 27,531 -> 27,593 | worst 0.6018 -> 0.6102% (every sample +0.001 to +0.009 points) |
| memerr, memerr80: supply current over the four periods before the read sample, runs end 7 ns after it (1d3316c, against 08065c2) | memerr | 266.9 -> 200.5 | 18,611 -> 14,044 | error 0.44637% unchanged; idd33 265.72 -> 265.60 uA |
| | memerr80 | 244.2 -> 180.2 | 16,443 -> 12,464 | error -13.174% unchanged; idd33 349.55 -> 348.41 uA |
| wakeup: the second macro reduced to its sequencer and the s3 shifter, 1,289 -> 1,110 MOS (8cc6e13, against 08065c2) | wakeup | 636.5 -> 569.3 | 23,078 -> 21,874 | wake-up 267.16 ns and ready 250.22 ns unchanged; after ready 0.1289 -> 0.1307%; ring skew 0.08501 -> 0.08509 ns; headroom 2.1047 -> 2.1048 V |
| thd: 4 warm-up samples in place of 8, run 100 ns shorter (718a0df; run on 05a3c72 with the new window, against 05a3c72) | thd | 2,433.1 -> 2,369.6 | 149,757 -> 145,613 | -60.220 -> -60.191 dBc |
| pd from a source in place of the bench's kit flop, 34 MOS fewer (a0cab1e, against the commit before for each deck) | memerr | 200.5 -> 197.0 | 14,044 -> 13,857 | error 0.4464 -> 0.4466%; idd33 265.60 -> 265.60 uA |
| | memerr80 | 180.2 -> 142.3 | 12,464 -> 12,456 | error -13.174 -> -13.176% |
| | wakeup | 569.3 -> 527.8 | 21,874 -> 21,704 | wake-up 267.16 -> 267.15 ns; after ready 0.1307 -> 0.1237%; ring skew 0.0851 -> 0.1021 ns |
| | pdcycle | 395.2 -> 383.0 | 26,578 -> 26,254 | after ready 0.1276 -> 0.1292%; ready fall 0.413 -> 0.410 ns; wake-up 267.17 -> 267.15 ns |
| | func | 392.9 -> 372.3 | 27,593 -> 27,299 | worst 0.6102 -> 0.6058% |
| | pdown | 46.4 -> 58.5 (loaded machine) | 3,876 -> 3,825 | power-down current 1.4588 -> 1.4729 uA; headroom 2.1264 V unchanged |
| 3 fF on clk for the launching flop's clock pin (4273c30, all levers, against a0cab1e) | wakeup | 527.8 -> 484.4 | 21,704 -> 22,001 | after ready 0.1237 -> 0.1298%; ring skew 0.1021 -> 0.0866 ns; wake-up 267.15 -> 267.17 ns |
| | pdcycle | 383.0 -> 380.4 | 26,254 -> 26,763 | after ready 0.1292 -> 0.1264%; ready fall 0.410 -> 0.409 ns |
| | memerr (side by side with 05a3c72) | 197.0 -> 199.9 | 13,857 -> 14,148 | error 0.4466 -> 0.4476%; idd33 265.60 -> 265.61 uA |
| | memerr80 | 142.3 -> 148.9 | 12,456 -> 12,610 | error -13.176 -> -13.181% |
| | func (against e540a0f) | 318.6 -> 365.8 | 26,696 -> 27,251 | worst 0.6058 -> 0.6109% |
| | pdown (side by side with 05a3c72) | 53.2 -> 45.1 | 3,876 -> 3,913 | power-down current 1.4588 (05a3c72) -> 1.4600 uA |
| func: run ends 7 ns after the last delivered sample, 732 -> 718 ns (e540a0f, against a0cab1e) | func | 372.3 -> 318.6 (loaded machine) | 27,299 -> 26,696 | all 16 samples unchanged (worst 0.6058%) |

All levers together (4273c30) against 05a3c72, at tt: `memerr` 318.7 -> 199.9 s side by side (18,602 -> 14,148 points; error 0.4423 -> 0.4476%, idd33 265.71 -> 265.61 uA); `memerr80` 298.2 -> 148.9 s (error -13.326 -> -13.181%); `wakeup` 714.1 -> 484.4 s (wake-up 267.23 -> 267.17 ns, after ready 0.1278 -> 0.1298%, ring skew 0.0864 -> 0.0866 ns, headroom 2.1048 -> 2.1048 V); `pdcycle` 457.7 -> 380.4 s (wake-up 267.24 -> 267.17 ns, after ready 0.1268 -> 0.1264%, ready fall 0.446 -> 0.409 ns, parked levels within 0.003 points of before); `func` 462.8 -> 365.8 s (worst 0.6018 -> 0.6109%); `pdown` 53.2 -> 45.1 s side by side; `thd` 2,433.1 -> 2,068.3 s (149,757 -> 147,170 points; -60.220 -> -60.054 dBc, a move of 0.17 dB, of which 0.03 dB comes from the shorter warm-up; the other levers were not run on `thd` one by one). At tt every figure that was met is still met, and every row that failed still fails by about as much.

What moved a figure and why. The new sequencer has two flops fewer on the gated clock and less load on `s2`, so its slot edges come 20 to 50 ps earlier against `clk` (`seq_wake` block bench at tt, 05a3c72 against 08065c2; both pass, `ready` on the 30th edge in both, the worst slot overlap 6.6 -> -8.5 ps, the running 1.2 V current 43.6 -> 38.3 uA) and `make seq-sim` passes unchanged on the RTL and the gate netlist (151 checks, 0 errors); the core's phases move with the slots, which moves the 50 uA error by 0.004 points, the pattern's samples by up to 0.009 points and, at 80 MS/s where each slot is 4.2 ns and the error 13%, `memerr80` by 0.15 points. These are the new circuit's figures, not the simulator's. In all, the 50 uA error moved by 0.0053 points (0.0041 from the sequencer, 0.0002 from the pd source, 0.0010 from the 3 fF on `clk`), about the 0.005 points within which a simulation lever must leave it (doc/failures.md, the charge tolerance). The shorter `memerr`, `memerr80` and `func` runs leave the figures that they read unchanged to the last digit (the step cap is 0.1 ns however long the run), and `idd33` moves by 0.05 to 0.3% since it is now taken over the four periods before the read sample. The pd source alone left `clk` without the launching flop's clock pin; the first macro's clock then came earlier, the ring skew read 0.102 ns in place of 0.085 and the power-down current 1% higher, so the fixture keeps that pin as 3 fF on `clk`, which brought both back (0.0866 ns, 1.4600 uA).

Estimate of the whole run after these levers, from the tt runs only, made before the whole run on ddbbc54 (which took 60 minutes, so the estimate did not hold; see above): taking each bench's share of the run on 386743d (about 10,950 CPU-seconds of `thd`, 7,250 of `memerr` with its mismatch draws, 3,425 `wakeup`, 2,225 `pdcycle`, 2,140 `func`, 1,340 `memerr80`, 275 `pdown`, 225 `single`; 464 CPU-minutes in all) and scaling it by the ratio at tt of all levers to 05a3c72 (`thd` 0.85, `memerr` 0.63, `wakeup` 0.68, `pdcycle` 0.83, `func` 0.79, `memerr80` 0.50, `pdown` 0.85, `single` 1), the run needs about 347 CPU-minutes, 25% less (117 CPU-minutes); at the old run's 62 minutes of wall time for `huitra.toml`, that is about 46 minutes. This is an estimate from single tt runs on a shared machine, not a measurement of the whole run; `huitra_dcell.toml` (about 10 CPU-minutes) now runs beside `huitra.toml` (`make signoff`, 64ae4b8, each configuration's output in build/logs/signoff-NAME.log, printed whole when both have ended), so its 4 minutes no longer add to the wall time. Not measured: the levers at the other four corners and on the mismatch draws, and the whole CI time.

## Getting started

The tools that the project needs are the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Yosys, Magic (the double cell's layout), KLayout's Python module for the layout rules (`$PYTHON_EXE`), Tcl with tcllib, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending.

On a fresh machine, the main job (the macro stores and returns its 16-sample pattern at typical and prints the error of each sample):

    make func

and the tests (the measurement scripts' own tests, then the whole sign-off run; `make signoff` runs both configurations at the same time, each into build/logs/signoff-NAME.log, prints both logs whole when both have ended, and fails if either fails):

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
