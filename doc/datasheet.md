# Huitra datasheet (second cut)

Huitra takes a current of 25 to 75 uA into `in`, stores it at the end of each sample period and delivers it from `out` through the next period, into the input of the next stage. At 40 MS/s the bench clock `clk` runs at 120 MHz, three slots a sample. Everything below is simulated on the schematic with the kit's typical or corner models. The double cell is drawn (`layout/huitra_dcell.tcl`) and its own configuration is signed on that layout (DRC and LVS clean), but no figure below comes from its extraction unless it says so: the macro's sign-off still simulates the schematic with its 15 estimated wire loads, because the extracted cell misses its memory error by far (see signoff/pending, dcell_layout).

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
| `huitra_ncell` | `io sg sd gate xs cg vbp vdd vss` | `huitra_nmem` (memory device, two-finger cascode, sampling switch, dummy switch, memory capacitor) and `huitra_namp` (common-source regulating amplifier, 10 uA) |
| `huitra_pcell` | `io sg sd gate xs cg vbn vdd vss` | `huitra_pmem` and `huitra_pamp`, the PMOS mirror image, with an NMOS sampling switch |
| `huitra_boot` | `ph vr vc vl sg sd vdd vss` | gate drive of one sampling switch: bottom plate held at the reference `vr` while on, charged from `vc` while off; the gate rests at `vl`; the dummy gate `sd` |
| `huitra_bref` | `pd33 vbp vbn vr vl vdd vss vp vn` | references of both switch drives (`vr`, `vl`) and the hand-over levels of `nio` (`vp`, a PMOS replica level, and `vn`, an NMOS replica level), each on a 25 um MIM reservoir; off in power-down |
| `huitra_dcell` | `in out pa pab pae pb pbb pbe pd33 vbp vbn vdd vss` | both cells, two `huitra_boot`, `huitra_bref`, transmission-gate input, isolation and output switches, input clamp on `pab`, the precharge of `nio` to `vp` and its return to `vn`, parking devices on `pd33` |
| `huitra_bias` | `iref pd33 pd33b vbp vbn vdd vss` | mirror tree from `iref`, off in power-down |
| `huitra_ls` | `a y yb vdd12 vdd vss` | 1.2 V to 3.3 V level shifter |
| `huitra_phases` | `s2 s3 pd33 pa pab pae pb pbb pbe vdd12 vdd vss` | two shifters, a request latch for `pa` (set by slot 3, cleared by slot 2 and `pd33`), non-overlap logic, switch drivers |
| `huitra_pdn` | `bias_en pd33 pd33b vdd12 vdd vss` | shifter and buffers for the analog power-down |
| `huitra_seq` | `clk pd bias_en s1 s2 s3 ready vdd12 vss` | kit cells from `rtl/huitra_seq.sv` |

Each regulated-cascode cell is split into its memory half and its amplifier half, because the loop bench opens the loop between the two with a Tian probe, and ngspice can only probe between instances that the deck itself places. Beside the plan's ports, each cell brings out its dummy switch's gate (`sd`), its memory gate (`gate`), its cascode source (`xs`) and cascode gate (`cg`), which `huitra_dcell` parks in power-down.

## Timing

| Slot | NMOS cell | PMOS cell | `in` | `out` |
|---|---|---|---|---|
| 3 | tracks `in` | drives `out` | into the NMOS cell | into the next cell |
| 1 | tracks, samples as `pae` falls | drives `out` | into the NMOS cell | next cell samples |
| 2 | drives the PMOS cell | samples as `pbe` falls | into the input clamp | held by the next input clamp |

A sample taken at the end of slot 1 of period n is delivered in slots 3 and 1 of period n+1. Macros on one `clk` and `pd` start their rings on the same edge. After `pd` falls, `bias_en` rises on the first gated clock edge; the sequencer waits 20 clk periods for the bias (which settles in 47 to 62 ns over the corners, `bias_settle`), the slot ring starts with slot 3 on the 21st edge and `ready` rises on the 30th, three sample periods later (`seq_wake` block bench at tt, commit 08065c2, where `ready` is set by a second compare of the LFSR's state). In the macro benches `pd` is released at 12.5 ns and `ready` rises at 269.3 ns at tt (`memerr`). On the edge that launches `pd` high, the flops clock once before `pd` clears them, so the slot due on that edge can rise for up to 0.23 ns; the outputs are not valid from that edge on.

`pd` reaches the clock gate about 0.3 ns after the `clk` edge that launched it. The kit's typical Liberty gives the gate's hold as at most 0.17 ns, so `pd` must be launched by a flop on the same `clk` with less than about 0.1 ns of skew in the late direction. This margin was not simulated.

## Electrical figures

The figures of the specification's rows, at every corner, are in the README's results table, each with the run that made it. The figures below are the blocks' own, from the block benches (`signoff sim benches/blocks/blocks.toml BENCH --corner C`) and the core bench (`signoff sim signoff/huitra_dcell.toml dcell --corner C`), on the commits named.

| Quantity | Value | Run |
|---|---|---|
| Double cell alone, schematic, 50 uA dc error | 0.162% tt, 0.052% ss_cold, 0.279% ff_hot, 0.309% sf_hot, 0.514% fs_cold | `dcell`, whole run 49988fa (README) |
| Double cell alone, schematic, 25 uA after 75 uA | -0.408% tt, -0.736% ss_cold, 0.375% ff_hot, 0.060% sf_hot, 0.046% fs_cold | `dcell`, whole run 49988fa |
| Double cell alone, extracted layout, 50 uA dc error | -8.85% tt, -21.28% ss_cold, -15.21% ff_hot, -19.20% sf_hot, -9.32% fs_cold (limit 0.25%); with the io wires now shielded from the memory gates, the cell's own error and its wire loads show (doc/failures.md, "Memory gates coupled to io in the drawn cell") | `dcell` on the extraction, whole run ddbbc54 (README) |
| Memory gate dip at the hand-over, 25/50/75 uA | NMOS at most 65 mV; PMOS at most 140 mV at tt, ff_hot and fs_cold, 153 mV at ss_cold and 181 mV at sf_hot (both 75 uA) | `dcell`, whole run 49988fa |
| One cell's own error, 50 uA | NMOS -4.74%, PMOS +4.76% at tt (difference +0.02%); NMOS up to -7.76% (ff_hot) | `single`, whole run 49988fa |
| Least overdrive of the sampling switches, 25 and 75 uA | NMOS cell 0.74 V (sf_hot); PMOS cell 0.33 V (ss_cold, 25 uA), below the 0.35 V budget | `boot_overdrive`, commit cb08d8a |
| Phase margin of the regulating loops, 25 to 75 uA, sampling and holding | see the README (pm_ncell, pm_pcell) | `loop` |
| Output resistance of one cell over its real swing, 25 to 75 uA | at least 269 MOhm (NMOS cell, ff_hot, 75 uA); at least 3.2 GOhm (PMOS cell, ss_cold) | `ncell_rout`, `pcell_rout`, commit 1e7cd56 (cells as in c5009f5) |
| PMOS cell headroom, ss_cold, 75 uA | 0.39 V to spare of 2.97 V | `pcell_rout`, commit 1e7cd56 |
| `pa` and `pae` between slots 3 and 1 | 1.00 of the supply (lowest 0.99999) at five corners and both crossings | `phases_timing`, commit d040f89 |
| Level shifter delay | at most 1.21 ns (ss_cold, falling) | `ls_delay`, commit d040f89 |
| Layout of the double cell | 158 x 107 um (16,866 um2), 106 transistors (25 of them dummies), 12 MIM capacitors; substrate ties within 5.75 um of every N+ area (`make test`, layout-rules); a grounded Metal2 stub between each sampling switch's io and memory-gate wires (0.08 and 0.10 fF left between them); drawn in doc/huitra_dcell_layout.png | `make gds`, `make layout-png`, signoff's drc and lvs in the whole run ddbbc54 |

The noise has not been estimated yet; it will be an estimate from `.noise`, since ngspice has no periodic noise analysis (signoff/pending, noise_estimate).

## Known limits of this cut

Each cell alone still errs by 4 to 8% (against the plan's 1%), and the two errors cancel only to 0.09 to 0.79% over the corners at 50 uA on the schematic, so the memory error and THD rows are missed at some corners (README, signoff/pending). The error no longer depends on the sample before (the function row is met at five corners since `pio` is held at `vp` in the gap before slot 2), but the PMOS memory gate still dips 153 to 181 mV at 75 uA at ss_cold and sf_hot, over the 150 mV budget, and the error moves by 0.51% between 2.97 and 3.63 V at tt. The first drawing of the double cell (layout commit c5fef7c, the schematic of c5009f5) erred by 3.83% at tt on its extraction: its wiring added 23 to 42 fF to the io nodes, switch gates and cascode gates, where the schematic estimated 2 to 5 fF, and the cancellation rests on balances under a femtofarad, so the core must be trimmed again on its extraction before the macro can be signed on it. The cell redrawn for the present schematic errs on its extraction by 3.83% at tt and up to 18.85% at ss_cold (whole run 386743d): its boot drives switch the extracted switch-gate and dummy-gate wiring (23 to 30 fF against 3 fF estimated) about 1 ns late, and the charge they return into `vl` lifts it from 0.94 to 1.15 V at tt; wider boot drives and a stiffer `vl` bring the extraction to 0.5 to 5.7% but move the schematic's figures off at ff_hot and sf_hot (doc/failures.md). The NMOS cell's output resistance at ff_hot is set by impact ionisation in its cascode, not by the loop. The design review (doc/design_review.rst) lists each finding with its state.

## Simulation cost

The CPU time of every bench at tt and of the whole run is in the README (Simulation cost), from the CI run named there. Each bench prints its analysis CPU time and its time points at the end of its log (`rusage`).
