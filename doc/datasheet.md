# Huitra datasheet (first cut)

Huitra takes a current of 25 to 75 uA into `in`, stores it at the end of each sample period and delivers it from `out` through the next period, into the input of the next stage. At 40 MS/s the bench clock `clk` runs at 120 MHz, three slots a sample. Everything below is simulated on the schematic with the kit's typical or corner models, in the whole sign-off run named in the README's results table; no layout is drawn yet.

## Pins

| Pin | Direction | Supply | Function |
|---|---|---|---|
| `in` | input | 3.3 V | current into the macro, 25 to 75 uA; held near 1.1 to 1.3 V |
| `out` | output | 3.3 V | stored current, pushed into the next stage's `in` in slots 3 and 1 |
| `iref` | input | 3.3 V | 20 uA reference current into the macro |
| `clk` | input | 1.2 V | three times the sample rate |
| `pd` | input | 1.2 V | power-down, high active, launched by a flop on the rising edge of `clk` |
| `ready` | output | 1.2 V | high once `out` is valid |
| `vdd33`, `vdd12`, `vss` | supply | | 2.97 to 3.63 V, 1.08 to 1.32 V, one ground |

## Blocks

| Block | Ports | Contents |
|---|---|---|
| `huitra_ncell` | `io sg gate xs cg vbp vdd vss` | `huitra_nmem` (memory device, cascode, sampling switch, memory capacitor) and `huitra_namp` (common-source regulating amplifier) |
| `huitra_pcell` | `io sg gate xs cg vbn vdd vss` | `huitra_pmem` and `huitra_pamp`, the PMOS mirror image, still with an NMOS sampling switch |
| `huitra_boot` | `ph io sg vdd vss` | bootstrapped gate drive of one sampling switch |
| `huitra_dcell` | `in out pa pab pae pb pbb pbe pd33 vbp vbn vdd vss` | both cells, two boot drives, transmission-gate input, isolation and output switches, input clamp on `pab` |
| `huitra_bias` | `iref pd33 pd33b vbp vbn vdd vss` | mirror tree from `iref`, off in power-down |
| `huitra_ls` | `a y yb vdd12 vdd vss` | 1.2 V to 3.3 V level shifter |
| `huitra_phases` | `s2 s3 pd33 pa pab pae pb pbb pbe vdd12 vdd vss` | two shifters, a request latch for `pa` (set by slot 3, cleared by slot 2 and `pd33`), non-overlap logic, switch drivers |
| `huitra_pdn` | `bias_en pd33 pd33b vdd12 vdd vss` | shifter and buffers for the analog power-down |
| `huitra_seq` | `clk pd bias_en s1 s2 s3 ready vdd12 vss` | 19 kit cells from `rtl/huitra_seq.sv` |

Each regulated-cascode cell is split into its memory half and its amplifier half (ports `io sg xs cg vss` or `vdd`, and `xs cg vbp` or `vbn` with the supplies), because the loop bench opens the loop between the two with a Tian probe, and ngspice can only probe between instances that the deck itself places. The cells' own port lists are those of the plan.

## Timing

| Slot | NMOS cell | PMOS cell | `in` | `out` |
|---|---|---|---|---|
| 3 | tracks `in` | drives `out` | into the NMOS cell | into the next cell |
| 1 | tracks, samples as `pae` falls | drives `out` | into the NMOS cell | next cell samples |
| 2 | drives the PMOS cell | samples as `pbe` falls | into the input clamp | held by the next input clamp |

A sample taken at the end of slot 1 of period n is delivered in slots 3 and 1 of period n+1. Macros on one `clk` and `pd` start their rings on the same edge. After `pd` falls, `bias_en` rises on the first gated clock edge, the slot ring starts on the 31st and `ready` rises on the 37th (308.6 ns at 120 MHz in `wakeup` at tt). On the edge that launches `pd` high, the flops clock once before `pd` clears them, so the slot due on that edge can rise for up to 0.23 ns; the outputs are not valid from that edge on.

`pd` reaches the clock gate about 0.3 ns after the `clk` edge that launched it. The kit's typical Liberty gives the gate's hold as at most 0.17 ns, so `pd` must be launched by a flop on the same `clk` with less than about 0.1 ns of skew in the late direction. This margin was not simulated.

## Electrical figures

| Quantity | Value | Run |
|---|---|---|
| Memory error, 50 uA dc, 40 MS/s | 0.91% at tt, 2.0 to 5.1% at the other corners | `memerr` |
| Worst error, 16 samples 25 to 75 uA with full-scale steps | 2.34% at tt, up to 6.18% (sf_hot) | `func` |
| THD, 0.9375 MHz, 20 uA on 50 uA, 128 samples | -29.9 dBc at tt, -23.8 dBc at ff_hot | `thd` |
| Sigma of the memory error, 24 mismatch draws at tt | 0.45% | `memerr` |
| Error of one NMOS cell alone, 50 uA | 3.74% at tt | `single` |
| Phase margin of the regulating loops, 25 to 75 uA, sampling and holding | at least 64.5 degrees (NMOS cell) and 72.2 degrees (PMOS cell), both at fs_cold; crossovers 133 to 209 MHz | `loop` |
| Output resistance of one cell over its real swing (own level to the other cell's), 25 to 75 uA, ss_cold and ff_hot | at least 373 MOhm (NMOS cell, ff_hot, 25 uA), 2.2 GOhm (PMOS cell) | `benches/blocks/ncell_rout.sp`, `pcell_rout.sp` |
| PMOS cell headroom, ss_cold, 75 uA: VDD minus amplifier Vsg, cascode Vsg and load Vdsat | 0.39 V (0.80 + 1.34 + 0.44 V of 2.97 V) | `benches/blocks/pcell_rout.sp` |
| NMOS cell window, ss_cold, 25 uA: input level minus cascode source | 0.278 V against Vdsat + 0.1 V = 0.244 V | `benches/blocks/ncell_rout.sp` |
| 3.3 V current of the two regulating amplifiers | 20.9 uA at tt (10.6 and 10.3 uA) | `benches/blocks/pcell_rout.sp`, `ncell_rout.sp` |
| 3.3 V current at 40 MS/s, without the source and load | 265 uA at tt | `memerr` |
| Power-down current, both supplies | 2.01 uA at ff_hot | `pdown` |
| Wake-up, `pd` released to the output within 0.25% | 309 ns at tt, at most 326 ns | `wakeup` |

The loop, output-resistance, headroom and amplifier-current figures come from single-bench runs on the cut with the low-Vgs amplifiers (10 uA each, down from 40 uA), not from the whole sign-off run; `loop` reports 25, 50 and 75 uA in both states with the memory devices' currents beside each margin.

Single runs of the macro benches on the same cut (`signoff sim signoff/huitra.toml BENCH --corner C --samples 0`): `memerr` 0.052% at tt and 2.21% at sf_hot, 3.3 V current 206.7 uA at tt; `func` at tt worst 2.84%. The `func` error is now a function of the current alone: +2.81 to +2.84% for the three 25 uA samples whether they follow 50 or 75 uA, -0.27 to -0.35% from 60 to 75 uA. The first cut's run of the same deck gave -0.93 to -2.34% for those 25 uA samples, depending on the one before. The rows in the table above still come from the first cut's whole run.

The noise has not been estimated yet; it will be an estimate from `.noise`, since ngspice has no periodic noise analysis.

## Known limits of this cut

The error depends on the current (about +3% at 25 uA to -0.3% at 75 uA at half the clock rate, in `benches/blocks/dcell_func.sp`) and, in the first cut, on the previous sample (up to 1.6% at 40 MS/s, from the PMOS cell's settling after the charge shared at the start of slot 2; no longer seen in `func` at tt with the 10 uA amplifiers). The NMOS cell's output resistance at ff_hot (373 to 450 MOhm) is set by impact ionisation in its cascode, not by the loop. The sampling switches' gates rise to about 5.3 V against the substrate in the PMOS cell's boot drive at tt (`benches/blocks/dcell_mem.sp`), while no oxide sees more than the supply. `pd33` is not yet used inside `huitra_dcell`, whose memory gates float in power-down. The design review lists each of these with its state.

## Simulation cost

One run of each bench at tt on one core took: `memerr` 7.0 min, `memerr80` 11.3 min (with its first 560 ns window), `func` 8.5 min, `wakeup` 17.1 min (with its first 700 ns window and two whole macros), `thd` more than 40 min, `pdown` 1.5 min, `loop` 2.4 s and `single` 3.1 s. About 20 ms of CPU go into each of the 19,000 time points of a 720 ns `memerr` run, and half of the transistors are the sequencer's standard cells. Sign-off runs every bench at five corners and `memerr` 24 more times for mismatch: about 600 core-minutes; the whole run took 74 minutes on 8 cores against the plan's 30. The biggest shares are `thd` (five runs of 3.85 us) and the mismatch draws. What would cut it without losing coverage: a shorter bias wait in the sequencer (the bias settles within 0.1% in 62 ns at its slowest corner in `benches/blocks/bias_settle.sp`, against the 250 ns the wait allows), which shortens every window; and a load phase generator fed from the macro's own phases. A looser time-step tolerance (trtol 20 against the default 7) was tried on a variant with a 6 um PMOS memory capacitor and moved its 50 uA error from 0.060% to 0.156%, so it was not taken.
