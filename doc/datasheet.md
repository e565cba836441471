# Huitra datasheet

Huitra is a switched-current sample memory for IHP SG13G2. It takes a current of 25 to 75 uA into `in`, stores it at the end of each sample period and pushes it out of `out`, into the next stage's `in`, through the next period. At 40 MS/s that is a delay of exactly one period (25 ns), which makes the macro the unit delay of a switched-current FIR filter. The memory is a double cell: an NMOS regulated-cascode cell samples the input and hands it to a PMOS regulated-cascode cell, which drives the output. Both cells sample through the same kind of bootstrapped NMOS switch, so the clock feedthrough of the first lowers the stored current and that of the second raises it, and the two errors cancel (A High-Performance SI Memory Cell, Sections II and III). A sequencer of kit standard cells wakes the macro from power-down and raises `ready` a fixed 30 `clk` edges after the release of `pd`.

Every figure below says where it comes from: the schematic (simulated as transistors with the kit's models, the sequencer as kit cells, 15 estimated wire loads in the double cell), the extracted layout of the double cell, or the real-number model. The macro's sign-off (signoff/huitra.toml) still simulates the schematic, because the extracted double cell misses its own memory error by far (signoff/pending, dcell_layout); with that cell in the macro, which the specification judges, the memory error, the function rows and the model's agreement are missed.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| `in` | input | 3.3 V | current into the macro, 25 to 75 uA; the node sits near 1.1 to 1.3 V |
| `out` | output | 3.3 V | stored current, pushed into the next stage's `in` in slots 3 and 1 |
| `iref` | input | 3.3 V | 20 uA reference current into the macro; it keeps flowing with `pd` high (the bias block's input diode is not switched), so turn the reference off together with `pd`; the power-down current counts `vdd33` and `vdd12` alone |
| `clk` | input | 1.2 V | three times the sample rate (120 MHz for 40 MS/s) |
| `pd` | input | 1.2 V | power-down, high active, launched by a flop on the rising edge of `clk`; the sequencer's only reset, so hold it high while the supplies come up (or raise it once before the first release) |
| `ready` | output | 1.2 V | rises on the 30th `clk` edge after `pd` falls, a fixed count, and falls when `pd` rises; from that edge `out` lies within 0.25% of its final value on the schematic core, but not yet with the extracted core at sf_hot and ss_cold |
| `vdd33`, `vdd12`, `vss` | supply | | 2.97 to 3.63 V, 1.08 to 1.32 V, one ground for both |

The source that drives `in` must accept the input clamp's level in slot 2 and in power-down: the clamp, a diode-connected copy of the NMOS memory device, takes the current then, so a real source never charges its own capacitance. The benches drive `in` from a current source with 1 MOhm and 200 fF in parallel and load `out` with the input of a second double cell.

## Timing

`clk` is divided into three slots of one `clk` period each. The phase generator turns them into non-overlapping 3.3 V switch phases.

| Slot | NMOS cell | PMOS cell | `in` | `out` |
|---|---|---|---|---|
| 3 | tracks `in` | drives `out` | into the NMOS cell | into the next stage, which tracks |
| 1 | tracks, samples at the end | drives `out` | into the NMOS cell | the next stage samples at the end |
| 2 | drives the PMOS cell | samples at the end | into the input clamp | open, held by the next stage's clamp |

A sample taken at the end of slot 1 of period n comes out in slots 3 and 1 of period n+1. A chain of macros on one `clk` therefore shares one timing: each stage tracks its predecessor's output while that output is driven.

After `pd` falls, the sequencer raises `bias_en` on the first `clk` edge, waits 20 periods for the bias (which settles in 47 to 62 ns over the corners, `bias_settle` block bench), starts the slot ring with slot 3 on the 21st edge and raises `ready` on the 30th, three sample periods later. Macros on one `clk` and `pd` start their rings on the same edge. `pd` high clears every flop at once and stops the gated clock from the next edge on. On the edge that launches `pd` high the flops clock once more, so the slot due on that edge can rise for up to 0.23 ns; `out` is not valid from that edge on.

| `pd` timing | Value | Source |
|---|---|---|
| Setup to the next rising `clk` edge | at least 0.8 ns | the clock gate's largest GATE setup in the kit's slow Liberty (0.59 ns, 1.08 V, 125 C) plus the `pd` inverter, with margin |
| Hold after the launching rising edge | at least 0.3 ns | the clock gate's GATE hold (at most 0.27 ns, slow Liberty) plus margin |
| Launched by | a kit flop on the same `clk` branch | at the fast corner the flop's clock-to-Q (from 0.106 ns) and the gate's hold (up to 0.11 ns, kit Liberty) leave no room for the launching flop's clock to arrive early |

The logic bench releases and raises `pd` at launch delays of 0.3 ns and 0.1 to 0.9 of the 120 MHz period, each inside that window, and checks every output at every period against this sequence (row logic_bench). The kit cells' Verilog models have no delays, so the window is taken from the Liberty tables and the hold margin at the fast corner is not simulated.

## Electrical figures

The rows of the specification at every corner are in the README's results table. The table below gives the main figures, each with its source and run. "Whole run 2718bbd" is `.ci/run` (both sign-off configurations in full) on a clean clone of commit 2718bbd, the latest.

| Quantity | Value | Source and run |
|---|---|---|
| Memory error, 50 uA dc, 40 MS/s | 0.454% tt, 0.201% ss_cold, 0.186% ff_hot, 0.176% sf_hot, 0.789% fs_cold (limit 0.25%, missed at tt and fs_cold) | schematic, `memerr`, whole run 2718bbd |
| Memory error at 80 MS/s (stretch) | 7.1 to 16.7% | schematic, `memerr80`, whole run 2718bbd |
| THD, 0.9375 MHz, 20 uA on 50 uA, 128 samples | -58.9 dBc tt, -61.9 ss_cold, -46.5 ff_hot, -47.8 sf_hot, -55.0 fs_cold (limit -50 dBc, missed at ff_hot and sf_hot) | schematic, `thd`, whole run 2718bbd |
| 16-sample pattern from 25 to 75 uA, worst sample | 0.60 to 0.89% over the corners (limit 1%) | schematic, `func`, whole run 2718bbd |
| Sigma of the 50 uA error, 24 fixed-seed mismatch draws | 0.115% (limit 0.2%) | schematic, `memerr`, whole run 2718bbd |
| Phase margin of the regulating loops, 25 to 75 uA | at least 61.2 deg (NMOS cell), 73.1 deg (PMOS cell) | schematic, `loop`, whole run 2718bbd |
| 3.3 V supply current at 40 MS/s | 296 uA at tt | schematic, `memerr`, whole run 2718bbd |
| Double cell alone, 50 uA | 0.595% tt, 0.244% ss_cold, 0.259% ff_hot, -0.055% sf_hot, 1.024% fs_cold, read once settled | schematic less its 15 wire-load estimates (the netlist that LVS compares), `dcell --schematic` with the deck of 39fac86 at each corner; with the estimates the model bench's fresh run reads 0.454% at tt (whole run 2718bbd) |
| Double cell alone, extracted, 50 uA | -8.80% tt to -21.63% ss_cold | extracted layout, `dcell`, whole run 2718bbd |
| Model against transistors, 50 uA error | see "Model" below | model and schematic, `model` |
| One cell alone, 50 uA | NMOS cell -4.74%, PMOS cell +4.76% at tt; -4.18 to -5.78% and +4.01 to +5.52% over the corners | schematic, `single`, whole run 2718bbd |

## Power-down and wake-up

With `pd` high the sequencer's clock is gated off, the level shifter of `huitra_pdn` drives `pd33`, and everything is off except the bias block's input diode, which still sinks the `iref` current: the bias mirrors, the references and both cells are off, with the memory gates, boot capacitors and io nodes parked near a rail. `in` is then held by the input clamp, so a source upstream may keep driving its current.

| Quantity | Value | Source and run |
|---|---|---|
| Power-down current, `vdd33` and `vdd12`, ff_hot (3.63 V, 1.32 V, 85 C) | 1.97 uA (limit 10 uA) | schematic, `pdown`, whole run 2718bbd |
| `in` below `vdd33` in power-down, 50 uA driven in | at least 1.70 V to spare | schematic, `pdown`, whole run 2718bbd |
| Wake-up, `pd` falling to the output within 0.25% of its final value, schematic core | 250 to 268 ns over the corners (limit 500 ns); with the extracted core the output settles later, after `ready`, at sf_hot and ss_cold (no bench of the project runs the macro with the extracted core yet, so no figure is given) | schematic, `wakeup`, whole run 2718bbd |
| Every sample after `ready` within 0.25% of the final value, schematic core | at most 0.200% (sf_hot) | schematic, `wakeup`, whole run 2718bbd |
| Ring start of two macros on clocks 100 ps apart | same edge, 0.077 to 0.092 ns apart | schematic, `wakeup`, whole run 2718bbd |
| `ready` falling after `pd` rises while running | within 0.31 to 0.64 ns | schematic, `pdcycle`, whole run 2718bbd |
| Both supplies from 100 to 200 ns after `pd` rises while running | 2.21 to 2.97 uA over the corners (limit 10 uA, row pdcycle_entry_current) | schematic, `pdcycle`, whole run 2718bbd |
| Wake-up after a power-down entered while running | 250 to 268 ns | schematic, `pdcycle`, whole run 2718bbd |

![Wake-up at tt](wakeup.png)

The plot shows the `wakeup` bench at tt (`signoff sim signoff/huitra.toml wakeup --corner tt` on commit 418f529, drawn by `doc/plots/wakeup.gp`): the output is zero through the bias wait, carries the core's start-up current through the first two sample periods of the ring (up to about 120 uA against 50 uA in, read off the plot), and `ready` rises on the 30th edge, with the third sample.

## Model

`rtl/huitra_model.sv` is a real-number SystemVerilog model with the macro's pins (currents in amperes). It runs the sequencer's own RTL, takes the input at the end of each slot 1 and returns, through slots 3 and 1 of the next period,

    out = x + e0 + g (x - 50 uA) + f (x - 50 uA)^2

and zero in slot 2, in power-down and before `ready`. The macro's own `out` is not zero before `ready`: from the start of the ring it carries the core's start-up current (the wake-up plot above), which the model leaves out. The `model` bench (`benches/model.tcl`, run by the sign-off at every corner) simulates the double cell with its own phases and bias on the schematic, holds 25, 37.5, 62.5 and 75 uA for three periods each after eight settling periods, fits e0, g and f by least squares, plays the model itself in Icarus at the input of a fresh 50 uA transistor run, and prints the two errors and their difference.

| At tt (model bench, whole run 2718bbd; the same to three digits with `make model-params` on 563b244) | Value |
|---|---|
| e0 | 0.222 uA |
| g | 0.975% |
| f | -21.8 /A (-2.18e-5 per uA) |
| Largest residual of the fit | 0.039% of the input |
| Model against the fresh transistor run, 50 uA (row model_agreement, limit 0.05%) | 0.023% (model 0.431%, transistors 0.454%, both at 48.82 uA); schematic core; missed against the extracted core, which alone errs by -8.80% at tt (`dcell`, whole run 2718bbd) |
| The model's 50 uA error (row model_error, limit 0.25%) | 0.431% (missed) |

The quadratic is a fair description of the schematic at tt and ss_cold; at the other corners the error bends with the current more than a parabola can follow: the model's difference from the fresh transistor run is 0.023% at tt, 0.004% at ss_cold, 0.061% at ff_hot, 0.041% at sf_hot and 0.016% at fs_cold (model bench, whole run 2718bbd; the specification compares model and transistors at tt only, where model_agreement holds it to 0.05%). The README gives the figures of every corner from the sign-off run.

Records too long for the transistors run on the model, as make targets outside CI (results in doc/model_records.md):

- `make linearity`: the model over 25 to 75 uA in 0.5 uA steps, with the transistor points of the same fit (doc/model_linearity.png).
- `make fft`: a 4,096-sample record of the THD tone, THD and SFDR (doc/thd_spectrum.png beside the transistors' 128 samples).

![Memory error against input](model_linearity.png)

![THD spectrum](thd_spectrum.png)

## Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise is an estimate from `.noise` in fixed states (doc/noise.md, `noise` block bench at every corner, d959274). One delivered sample carries about 139 nA rms at 50 uA and tt (95 nA at 25 uA, 170 nA at 75 uA): each cell's sampled noise and its driving noise as the next cell freezes it. That is 40.2 dB below the THD tone (14.14 uA rms) and 39.9 to 40.7 dB over the corners. The noise frozen on each memory gate is about 1.75 times kT/C of the gate's capacitance, mostly from the cascode, whose noise the regulation no longer suppresses above the amplifier's crossover.

## Building a FIR

Macros are chained `out` to `in` on one `clk`, one `pd` and one `iref` each (a mirror copy per macro, turned off with `pd`). Each stage's `out` drives only the next stage's `in`: the input clamp of the next stage holds `out` in slot 2, and no other load may take current from it. All stages start their rings and raise `ready` on the same edge, and each hands its predecessor's output on one period later, so the last of N stages carries the first stage's start-up current for N-1 sample periods after its `ready`: take the chain's output no earlier than that (3(N-1) `clk` periods after `ready`). The macro has one output, so a tap weight needs a scaled copy of that stage's current: a weighted mirror between two stages must present the clamp's level (1.1 to 1.3 V) to the stage before it, and the sum of the taps is taken by joining the weighted currents at one node. Each stage adds its own memory error and noise to the sample that passes through it, so the last tap carries the sum of every stage before it.

## Logic

The sequencer (`rtl/huitra_seq.sv`, ten flops and the kit's latch-based clock gate) is signed off as logic by three command benches of the sign-off, each run once.

| Row | Figure | Run |
|---|---|---|
| logic_bench: self-checking Icarus bench of the sequencer and the model, RTL and gate netlist | 0 failures of 13,680 checks | `tclsh rtl/logic.tcl`, 2cccf77 |
| logic_reset: gate netlist from unknown state, outputs after reset | 0 unknowns of 4,560 checks | `tclsh rtl/logic.tcl`, 2cccf77 |
| flow_violations: routed by the kit's stock OpenROAD flow at 4.17 ns, 5% derate | 0 | `tclsh flow/flow.tcl`, d959274 |
| flow_slack_slow / flow_slack_fast: worst setup or hold slack | 0.321 ns / 0.101 ns (hold at both) | `tclsh flow/flow.tcl`, d959274 |

The routed sequencer is 98 um square, most of it kept free for the stock power grid's straps.

## Layout

The double cell is drawn by `layout/huitra_dcell.tcl` in Magic: 158 x 107 um, 107 transistors (25 of them dummies) and 12 MIM capacitors, kit DRC clean and LVS matched (whole run 2718bbd). Substrate ties lie within 5.75 um of every N+ area. Its extraction misses the memory error by far (-8.80% tt to -21.63% ss_cold, whole run 2718bbd), because each cell alone errs by 4 to 6% and the drawn wiring shifts the balance of the two; each cell's own error has to come down before a drawing can meet 0.25% (signoff/pending).

![Layout of the double cell](huitra_dcell_layout.png)

## Simulation cost

Each bench prints its analysis CPU time and its time points at the end of its log. At tt in the whole run 2718bbd: `thd` 2,115 s, `wakeup` 527 s, `pdcycle` 410 s, `func` 349 s, `memerr` 347 s, `memerr80` 166 s, `single` 48 s, `pdown` 39 s and `loop` 1 s of CPU, one thread a run, on a machine running eight simulations at once; `dcell` on the extraction 291 s. The whole CI run took 58 minutes on 8 cores. The model bench costs two double-cell runs a corner, the logic bench under a second and the flow about a minute.
