# Simulation cost and its levers

Where the CPU time of the sign-off run goes, and the levers measured on it. The README's cost table gives the figures of the latest whole run.

## One thread a run (2718bbd)

Until d3b4216 only `dcell`, `model` and the noise bench set `num_threads`; ngspice built with OpenMP takes two threads a run when the variable is unset (its circuit setup sets two by default), so each of the other decks ran on two threads, up to 16 threads on 8 cores in a whole run. Every deck now sets one. The whole run on 2718bbd (one thread a run, nothing else running) took 58:29 wall and 25,598 CPU-seconds; the whole run just before on f8ddaec (two threads a run for most decks) took 70:36 and 24,618 CPU-seconds, but other simulations ran beside it for most of its time, so the two are not a measurement of the lever. At tt the CPU time a time point of `thd` was 2,115 s for 147,407 points (2718bbd) against 2,741 s for 147,377 (f8ddaec, loaded) and 2,367 s for 147,377 (ddbbc54, two threads, nothing else running); the 50 uA error moved by less than 0.001 points at tt (0.454% in all three) and by 0.012 points at fs_cold (0.777 to 0.789%, with `huitra_bref`'s MR7 added in the same run). The README's cost table is that of 2718bbd.

## The whole run on ddbbc54

Each bench's CPU time at tt in the whole run on ddbbc54 (`.ci/run` on a clean clone, SIGNOFF OPEN for both configurations), as ngspice reports its analysis time (each deck prints it with `rusage`); the whole run ran the benches at five corners and `memerr` 24 more times for mismatch, eight runs of huitra.toml at a time on 8 cores, and for its first minutes the five `dcell` runs of huitra_dcell.toml beside them:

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

What moved a figure and why. The new sequencer has two flops fewer on the gated clock and less load on `s2`, so its slot edges come 20 to 50 ps earlier against `clk` (`seq_wake` block bench at tt, 05a3c72 against 08065c2; both pass, `ready` on the 30th edge in both, the worst slot overlap 6.6 -> -8.5 ps, the running 1.2 V current 43.6 -> 38.3 uA) and `make seq-sim` (the sequencer's bench then, replaced by `make logic` since) passes unchanged on the RTL and the gate netlist (151 checks, 0 errors); the core's phases move with the slots, which moves the 50 uA error by 0.004 points, the pattern's samples by up to 0.009 points and, at 80 MS/s where each slot is 4.2 ns and the error 13%, `memerr80` by 0.15 points. These are the new circuit's figures, not the simulator's. In all, the 50 uA error moved by 0.0053 points (0.0041 from the sequencer, 0.0002 from the pd source, 0.0010 from the 3 fF on `clk`), about the 0.005 points within which a simulation lever must leave it (doc/failures.md, the charge tolerance). The shorter `memerr`, `memerr80` and `func` runs leave the figures that they read unchanged to the last digit (the step cap is 0.1 ns however long the run), and `idd33` moves by 0.05 to 0.3% since it is now taken over the four periods before the read sample. The pd source alone left `clk` without the launching flop's clock pin; the first macro's clock then came earlier, the ring skew read 0.102 ns in place of 0.085 and the power-down current 1% higher, so the fixture keeps that pin as 3 fF on `clk`, which brought both back (0.0866 ns, 1.4600 uA).

Estimate of the whole run after these levers, from the tt runs only, made before the whole run on ddbbc54 (which took 60 minutes, so the estimate did not hold; see above): taking each bench's share of the run on 386743d (about 10,950 CPU-seconds of `thd`, 7,250 of `memerr` with its mismatch draws, 3,425 `wakeup`, 2,225 `pdcycle`, 2,140 `func`, 1,340 `memerr80`, 275 `pdown`, 225 `single`; 464 CPU-minutes in all) and scaling it by the ratio at tt of all levers to 05a3c72 (`thd` 0.85, `memerr` 0.63, `wakeup` 0.68, `pdcycle` 0.83, `func` 0.79, `memerr80` 0.50, `pdown` 0.85, `single` 1), the run needs about 347 CPU-minutes, 25% less (117 CPU-minutes); at the old run's 62 minutes of wall time for `huitra.toml`, that is about 46 minutes. This is an estimate from single tt runs on a shared machine, not a measurement of the whole run; `huitra_dcell.toml` (about 10 CPU-minutes) now runs beside `huitra.toml` (`make signoff`, 64ae4b8, each configuration's output in build/logs/signoff-NAME.log, printed whole when both have ended), so its 4 minutes no longer add to the wall time. Not measured: the levers at the other four corners and on the mismatch draws, and the whole CI time.
