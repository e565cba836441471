# Design failures

Each entry is a circuit, bench or measurement that did not work on the way to the first cut, with its cause and the fix.

## Double cell

**Bottom plate discharged while still on io.** In `huitra_boot` the bottom-plate discharge device and the bottom-plate-to-io switch were both on while `ph` fell. That pulled io, and the memory gate still tracking it, down by about 20 mV, an error near 10%. The discharge device is now driven by a NOR of `ph` and a delayed `ph`, so it turns on late and off at once.

**Delay inverter of the wrong polarity.** Two inverters in the boot drive gave a delayed `phb` where a delayed `ph` was needed, so the bottom plate stayed grounded and `sg` only reached about 2.8 V. One delay inverter fixed it.

**Charge pulled from io as the switch opened.** The `sg` pull-down fought the top-plate PMOS and drew charge out of io through the boot capacitor while the switch was still on. A 37.5 fF kick capacitor from `phb` to that PMOS's gate and a stronger pull-down fixed it.

**Sampling switch too resistive.** At 0.3 um wide the switch had about 20 kOhm, the memory gate lagged by 2 to 3 ns, the PMOS cell never settled in slot 2 and the error was about -30%. The switch is 1 um wide now, which costs feedthrough (3.7% for one cell alone, above its 1 to 3% budget).

**Low phase margin, then a slow loop.** Long (1 um) amplifier inputs loaded the cascode source and left 30 to 40 degrees of margin; large compensation capacitors then made the loop slow. The amplifier inputs are 0.6 um long with 96 fF of compensation.

**PMOS cascode in triode while sampling.** The PMOS amplifier's source-gate voltage (1.0 V) was about that of the memory device (1.06 V). A wider, shorter amplifier input and a lower W/L memory device restored the headroom.

**Settling error of the first cut, first recorded attempt.** `func` misses its 1% at tt (2.34%) because the error of a sample depends on the one before: at the start of slot 2 the PMOS cell's io jumps from the next cell's input level (about 1.26 V) to its own diode level (about 2.35 V), the memory gate dips by about 0.6 V and the PMOS amplifier is still recovering when `pbe` falls. At half the clock rate the dependence disappears (`benches/blocks/dcell_func.sp` with 16.7 ns slots). A sweep on that block bench at tt, worst error over its 10-sample pattern: PMOS memory capacitor 4, 5 and 6 um square gave 2.35, 3.98 and 5.05%; amplifier bias doubled to 80 uA made the 25 uA sample 12.9% (the PMOS cascode leaves saturation); no compensation capacitor gave 2.89%; a 0.7 um sampling switch gave 7.9%; a 9 to 11 um NMOS memory capacitor gave 2.2 to 3.0%. None met 1%, so the 4 um design stays, and the fix is open (smaller io capacitance, or matched io levels of the two cells).

**PMOS cascode out of headroom at ss_cold.** The first cut's PMOS cascode (16u/1u, body on vdd) needed 1.68 V of source-gate voltage at 75 uA at ss_cold, its amplifier (32u/0.6u at 40 uA) 0.92 V, so the amplifier's load fell below its saturation voltage and the cascode was in triode while sampling 25 uA (R_out 2.6 to 19 MOhm). The amplifiers now run at 10 uA in weak inversion (PMOS 24u/0.5u, Vsg 0.80 V at ss_cold) and the cascode is 32u/0.6u (1.34 V at 75 uA), which leaves 0.39 V of headroom and the cascode 0.10 V above its saturation voltage at 25 uA.

**Cascode body on its own source cost the sampling loop its margin.** With the PMOS cascode in its own n-well tied to its source, the loop margin while sampling fell to 7 to 32 degrees at ss_cold (the same sizes with the body on vdd gave 62 to 80 degrees). Once the amplifier's Vsg had come down, the body effect fitted in the headroom, so the body stays on vdd and no well capacitance lands on the cascode source.

**Wide weak-inversion amplifiers at 40 uA made the loop too fast.** 64 to 96 um wide amplifier inputs at 40 uA have about 0.7 mS of gm, and with the first cut's 96 fF the regulating loop crossed near the memory loop's own bandwidth while sampling: margins down to -27 degrees (PMOS cell) and 42 degrees (NMOS cell) at ss_cold. 10 uA per amplifier and 5 to 6 um square compensation capacitors give 64 to 82 degrees with crossovers of 130 to 210 MHz at all five corners.

**Amplifier too deep in weak inversion at ff_hot.** A 48u/0.6u NMOS amplifier input at 10 uA sat at 0.53 V at ff_hot, 0.03 V above the memory device's saturation voltage at 75 uA, and the NMOS cell's R_out fell to 249 MOhm. Weak-inversion Vgs moves more over the corners than the memory device's does, so the input was narrowed to 20 um: 0.07 V over saturation at ff_hot, and still the cascode's Vdsat + 0.13 V below the input level at ss_cold, 25 uA.

**Impact ionisation in the NMOS cascode.** At ff_hot the NMOS cascode holds about 2.2 V from drain to source while the cell delivers into the PMOS level, and about 4 nA of avalanche current leaves through the substrate, past the regulation: R_out 354 MOhm at 25 uA with a 1 um cascode, against about 6 GOhm from the conductances alone. 1.5 um gave 400 to 490 MOhm and 2 um 430 to 580 MOhm with the ideal-bias copy; the cascode is 48u/1.5u (373 to 450 MOhm at ff_hot with the bias tree).

**Level-shifting follower in the PMOS cell.** To make the PMOS cell sample at the NMOS cell's level, its switch was tied to x = io + Vsg of a PMOS follower (4u/0.5u, gate on io, own well) fed by a copy of the memory device, so io sat about 1 V below the memory gate. At tt (`dcell`, schematic runs on d040f89 with the follower) the levels met at 50 uA (1.174 against 1.177 V) and the PMOS dips fell to 179/14/84 mV, with 0.38% error, but at ss_cold the error was 16.3% and at ff_hot 14.9% (-47.8% at 25 uA). Cause: the sampled io level is vdd less the memory device's Vsg less the follower's Vsg, so three thresholds and their temperature slopes add; io fell below the NMOS cascode's window at ss_cold and 75 uA and rose into the PMOS cascode's at ff_hot and 25 uA. With a 1/5 copy (2.8u) the follower also slewed the gate up on its bias current only (-25% at 25 uA). Not adopted.

**Precharge that stayed on while the PMOS switch opened.** A PMOS pair from a replica level `vp` to nio, gated by `pa` and `pbe`, conducted from the fall of `pbe` to the fall of `pb` too, while the PMOS cell's switch was opening: 7.3% error at tt. The gate pair was then taken from `pa` and `pb` (the gap only): the PMOS dips at tt fell to 274/122/11 mV (16 um pair) but the NMOS dips rose to 225/162/112 mV, because in the gap after slot 2 the precharge held nio at `vp` where it falls by itself towards the input level. Fix: the window is opened by the fall of `pa` and closed by a node `qb` that falls with `pa` and rises just after `pbe` (from `psd`), so it is shut in the gap after slot 2. `qb` floated in power-down and the operating point failed; MQK parks it high.

**NMOS follower precharge.** An NMOS pair from vdd (gates `pab` and a dynamic `q`) lifts nio to vdd less an NMOS threshold, close to the PMOS level at tt, but that level follows the NMOS threshold rather than the PMOS one: at ff_hot the NMOS dips were 195/117/57 mV and the error 1.37% (tt 1.23%). Not adopted; the PMOS pair from the replica level `vp` is.

**Precharge pair too small.** An 8 um pair from `vp` lifted nio from 0.76 to only 1.08 V before `pb` rose (25 uA, tt), and the PMOS dip at 25 uA stayed at 227 mV. 16 um gives 130 mV at tt.

**The error does not follow the dips.** With the precharge the PMOS dips are within 150 mV at tt, ss_cold and ff_hot, but the 50 uA error went from 0.79% to 0.92% at tt and from 0.78% to 1.39% at ff_hot. Splitting the error of the 50 uA sample by the memory devices' own currents (dcell deck with both drain currents saved, 16 um precharge, NMOS dummy 0.49 um) shows where it comes from: the NMOS gate step after its switch opens gives +0.31% (tt), +1.61% (ff_hot), +1.68% (fs_cold), -0.61% (sf_hot), about -1.7% (ss_cold); the PMOS cell's settling -0.1 to -0.4%; its own step +0.86% (tt), +0.03% (ff_hot), +0.55% (fs_cold), +0.51% (sf_hot). The corner spread is the NMOS cell's feedthrough, which follows the NMOS process corner (a dummy that forms a channel), not the hand-over. The `single` bench does not show it (its NMOS cell reads -5.23% at sf_hot where the double cell's NMOS step is -0.61%), so the trims are made on `dcell`.

**NMOS dummy trimmed alone.** Narrowing the NMOS cell's dummy from 0.49 to 0.43 or 0.45 um (dcell deck, 16 um precharge) moved the NMOS step by -1.2% (tt), -1.5% (ff_hot), -1.7% (fs_cold) and -0.8% (sf_hot) per 0.06 um, and with 0.45 um the errors were 0.10% (tt), 1.05% (fs_cold), -1.07% (sf_hot), -1.17% (ss_cold): at best about 1.1% at the worst corner. Cause: the corners run at different supplies (ff_hot and fs_cold at 3.63 V, ss_cold and sf_hot at 2.97 V), and the dummy's channel charge grows as vdd less about 2.2 V, faster than the switch's, so its trim moves the 3.63 V corners about twice as far as the 2.97 V ones. Fix (next entry): a dummy small enough that its vdd slope cancels the switch's, and the PMOS cell's dummy made smaller so that its error matches.

**Both cells' own errors no longer near zero.** With the NMOS dummy at 0.26 um the NMOS cell's step is -4.40% (tt), -3.98% (ff_hot), -3.80% (sf_hot): a spread of 0.6% against 2.2% with 0.49 um. A PMOS dummy of 0.67 um left the double cell at -0.59% (tt), -1.36% (ff_hot), -1.06% (sf_hot), and 0.55 um at 0.61% (tt), 0.66% (ss_cold), -0.28% (ff_hot), 0.81% (fs_cold), -0.08% (sf_hot). 0.58 um is kept. Each cell alone now errs by about 4.7% (`single`, tt), outside the 1% budget of one cell; what is left of the double cell's spread follows the PMOS process (ff_hot -0.55%, fs_cold +0.46%) and is open.

**Discharge of io after slot 2 too wide.** With the precharge the NMOS dips at 25 uA reached 204 mV (ff_hot) and 189 mV (fs_cold): nio starts slot 3 at the PMOS level (2.85 V at ff_hot, 25 uA). A stack of three NMOS devices (gates `pbb`, `qb`, `pab`, so on only in the gap after slot 2) to a replica level `vn` brought them to 25 to 96 mV with 8 um devices, but their drains added io capacitance and the PMOS dips at 25 uA rose from 123 to 164 mV (tt) and from 137 to 216 mV (ss_cold). 4 um devices keep the NMOS dips within 61 mV with the PMOS dips at 131 to 200 mV (dcell deck, tt, ss_cold, ff_hot, fs_cold).

**Precharge level from a copy of the NMOS memory device.** To make `vp` follow the current (the PMOS dip at 25 uA is 173 mV at ss_cold and 200 mV at fs_cold, at 75 uA 180 mV at sf_hot, all from `vp` sitting at the 35 uA level), `vp` was taken from a PMOS replica diode (1.4u/1u) fed by a 1/10 copy of the NMOS memory device on its gate. At ss_cold the 75 uA dip fell to 26 mV but the 25 uA one stayed at 183 mV, the copy's gate capacitance changed the NMOS cell's own error and the 50 uA error went to 0.56% (ss_cold) and -0.95% (sf_hot), and the operating point failed at tt and fs_cold. Not adopted.

**The previous-sample dependence of the 25 uA sample.** `dcell` now also prints the error of a 75 uA sample after 25 uA and of a 25 uA sample after 75 uA (period 11 of the pattern, func's worst case). On 8b2766d (the circuit of c5009f5) the 25 uA sample after 75 uA reads -1.51% at tt against +0.17% after 25 uA; func at tt reads -1.434% and -1.431% on its two 25-after-75 samples (worst 1.434%), so the dcell figure tracks func within 0.08%. At the other corners (25 after 75 against 25 after 25): ss_cold -1.09 / -0.06%, ff_hot 2.34 / 2.34%, sf_hot 9.86 / 0.53%, fs_cold -0.46 / -0.62%. Cause, from the waveforms at tt: in the 0.4 ns between the fall of `pa` and the rise of `pb` the output switch is open and nothing takes the PMOS cell's held current, so pio (about 30 fF) runs up on it: to 2.74 V with 75 uA held, 1.53 V with 25 uA. With 75 uA the PMOS cascode is left with 30 mV from drain to source and pxs rises to 2.77 V, so slot 2 starts with the cascode out of saturation and the regulating amplifier off its level; the memory gate then swings from 2.06 to 2.42 V, rings with a period near 6 ns and is still 3.2 mV above the 25-after-25 trajectory when `pbe` falls (2.3366 against 2.3334 V, gm about 0.13 mS at 25 uA). The loop itself is not what is slow at tt: a block bench of the PMOS cell in its slot-2 state (NMOS cell holding 25 uA, switch gate held at 4.0 V, isolation switch on, a 50 uA step of the held current, so the same 272 mV gate step with no hand-over) settles to -0.8 mV at 6 ns and 0.19 mV at 6.5 ns with 12 mV of overshoot. At ff_hot it is: the same bench gives 33 mV of overshoot and -5.2 mV at 6.5 ns, because the switch sees pio at 2.76 V with its body on vss (about 0.5 V of overdrive at 4.26 V on its gate); the 2.3% error of every 25 uA sample at ff_hot is that ringing caught at `pbe` (the two 25 uA samples end alike only because both ring to the same point). On that bench a switch gate 0.4 V higher gives -0.003 mV and a 2 um switch -0.14 mV; 60 fF more on pio gives -1.2 mV; a 3 um square memory capacitor -3.3 mV; 4 um square compensation in the PMOS amplifier -3.3 mV; a 48 um cascode -8.2 mV. The attempts below were netlist edits of 8b2766d on a scratch copy (the dcell deck with the inner nodes saved); attempts 1 and 9 together are kept (last entry), the others are not.

**Precharge of pio from `vp` in the gap (attempt 1).** A second 16u/0.5u PMOS pair from `vp` to pio, gated by `pa` and `qb` like MPC1 and MPC2, so that pio is held at the PMOS replica level from the fall of `pa` until just after `pbe` rises. dcell, scratch netlist on 8b2766d (25 after 75 / 25 after 25, 50 uA error, PMOS dips 25/50/75 uA): tt -1.51/0.17 -> 0.13/0.79%, 0.215 -> -0.071%, dips 134/41/114 -> 132/53/76 mV; sf_hot 9.86/0.53 -> 1.71/0.05%, 0.320 -> -0.104%, dips 66/82/180 -> 89/58/134 mV; ff_hot 2.34/2.34 -> 4.96/3.99%, -0.644 -> -0.646%, dips 131/42/85 -> 187/88/56 mV. It removes most of the dependence where the loop is fast enough and makes ff_hot worse, where the loop rings (above) and any change of the hand-over state moves where the ringing is caught; the pio precharge also loads `vp`, which sags by up to 180 mV and is pumped by the held current (its level before the next hand-over then depends on the sample: 2.19 V after a hand-over in which the PMOS cell had held 25 uA, 2.24 V after one in which it had held 75 uA, tt). A 4u pair: tt -0.97/0.22%, ff_hot 3.32/2.73%. With the `vp` diode widened to 5.6u (the 25 uA level, so that the sagging `vp` lands near mid-range): tt -0.05/0.57%, dips 94/56/107 mV, ff_hot 4.58/3.49%. Not adopted.

**pio held at `vp` in both gaps (attempt 2).** The same pair gated by `pa` and `pb` (both gaps, released at the rise of `pb` rather than after `pbe`): tt -0.78/0.49%, 0.134%. The gap after slot 2 was not the cause, and ending the precharge before the PMOS switch closes loses most of attempt 1's gain. Not adopted.

**Longer precharge into slot 2 (attempt 3).** Attempt 1 with `qb` rising later (MQP 0.5u/1u, then 0.5u/2u), so that nio and pio are held at `vp` for longer while the PMOS switch is closed: tt 50 uA -1.36% and -2.55%, 25 after 75 -3.3% and -6.8%. The gate is pulled towards `vp` and the loop has less of the slot left to reach its level. Not adopted.

**More capacitance on io (attempt 4).** On top of attempt 1, 20 or 50 fF on pio (or 50 fF on nio) to damp the memory loop: tt 25 after 75 / 25 after 25 0.30/0.75% (20 fF), -0.20/-0.13% (50 fF, the dependence down to 0.08%), but the PMOS dip at 25 uA 167 and 243 mV (50 fF on nio: 246 mV). With the 5.6u `vp` diode and 40 fF: tt -0.06/0.09% but 50 uA -0.277% and dip 159 mV, ff_hot 0.09/-2.05%, dip 206 mV. 50 fF on pio alone, without the pio precharge: tt -0.29/0.30%, dip 338 mV. The capacitance damps the loop, but io is precharged below the 25 uA level (`vp` sags) and the extra charge-sharing deepens the dip. Not adopted.

**pio tied to nio in the gap (attempt 5).** An 8u/0.5u PMOS pair from pio to nio gated by `pa` and `qb`, so that the PMOS cell's held current helps lift nio instead of floating pio, with the 5.6u `vp` diode: tt -> 0.13/0.40%, 0.113%, dips 142/54/127 mV; ff_hot 2.79/0.15%, 0.011%, dips 156/62/106 mV; sf_hot 0.88/-1.38%, -0.056%, dips 79/106/208 mV; ss_cold -1.30/-0.00%, 0.017%, dips 154/43/165 mV. Better 50 uA errors everywhere, but the dependence is worse at ss_cold and ff_hot and the PMOS dips grow past 150 mV at ff_hot, sf_hot and ss_cold. Not adopted.

**More overdrive or a wider switch in the PMOS cell (attempt 6).** The PMOS boot's bottom plate on an ideal 1.3 V instead of `vr` (0.96 V at tt), 0.38 V more on `psg`: tt 25 after 75 / 25 after 25 3.12/3.85%, 50 uA 3.36%: the dependence falls to 0.74% but the PMOS cell's charge rises by about 3% of the sample. A 2 um switch: tt 12.55/13.28%, 50 uA 10.95%; ff_hot 9.05/10.19%. Both need the PMOS dummy trimmed again at every corner (and a stiff reference above `vr` for the boot), which was not done here.

**Faster PMOS amplifier (attempt 7).** On top of attempt 1, its compensation capacitor 4 um square instead of 6: tt -0.64/-0.07%, 0.030%; a small change, and the regulating loop's margin was not checked. Not adopted.

**Output switch held on until the isolation switch closes (attempt 8).** The output transmission gate driven by `pbb`/`pb` instead of `pa`/`pab`, so that pio always has a path (into the next cell's clamp in the gaps) and never floats: tt 25 after 75 / 25 after 25 -0.87/0.39%, 50 uA 0.148%, PMOS dips 210/105/43 mV; ff_hot 4.15/3.30%, -0.768%, dips 183/90/48 mV. pio then starts slot 2 at the output level, far below the PMOS level, and the dependence stays (1.26% at tt): the floating pio is one carrier of the previous sample, the gate and the cascode gate `pcg` (about 150 mV between the 75 and 25 uA levels, moved by a 10 uA amplifier) are the others. Not adopted.

**Shorter PMOS-cell switch (attempt 9).** The PMOS cell's switch 1u/0.45u instead of 1u/0.6u (0.75 of the on-resistance and of the channel charge; it never has the full supply across its oxide). On the slot-2 block bench at ff_hot the 25 uA step then ends at -0.12 mV (6.5 ns) with 12 mV of overshoot, against -5.2 mV and 33 mV. In the double cell alone it shifts every error by about -0.8% (tt) and leaves the dependence: tt 25 after 75 / 25 after 25 -1.97/-1.37%, ff_hot -2.50/-1.12%, because pio still floats in the gap. With attempt 1 (pio held at `vp`, 4.8u-5.6u `vp` diode) and the PMOS dummy narrowed from 0.58u to 0.48u (the dummy now has less switch charge to cancel) the errors are centred again (next entry).

**Kept: pio held in the gap, a shorter PMOS-cell switch and a stiffer `vp` (908f57d).** Attempts 1 and 9 together: MPP1 and MPP2 (16u/0.5u) hold pio at `vp` in the window of MPC1 and MPC2, the PMOS cell's switch is 1u/0.45u and its dummy 0.48u, and `vp` comes from a 4.8u/1u replica (the 29 uA level) on 35 um square (1.84 pF). The larger capacitor was needed because the sag of `vp` grows with the supply: with 0.94 pF the 25 uA PMOS dip was 179 mV at ff_hot (io reaches the switch below the 25 uA level) while the 75 uA dip was 181 mV at sf_hot; with 1.84 pF a 4u diode gave 166 mV at ff_hot and 5.6u 144 mV at 75 uA at tt, and 4.8u sits between. `dcell` (signoff, 908f57d; before, 8b2766d), 50 uA error / 25 uA after 25 / 25 after 75 / 75 after 75 / 75 after 25 (%), PMOS dips 25/50/75, NMOS dips 25/50/75 (mV):

| corner | 50 uA | 25 after 25 | 25 after 75 | 75 | 75 after 25 | PMOS dips | NMOS dips |
|---|---|---|---|---|---|---|---|
| tt | 0.162 (0.215) | -0.106 (0.166) | -0.408 (-1.508) | 0.595 (0.695) | 0.572 (0.663) | 89/63/125 (134/41/114) | 11/48/57 (11/44/53) |
| ss_cold | -0.052 (0.261) | -0.353 (-0.058) | -0.736 (-1.087) | 0.314 (0.618) | 0.318 (0.608) | 93/51/153 (174/31/127) | 11/65/53 (8/61/49) |
| ff_hot | -0.279 (-0.644) | 0.889 (2.335) | 0.375 (2.339) | 0.266 (0.273) | 0.199 (0.098) | 140/59/96 (131/42/85) | 15/35/51 (16/30/48) |
| sf_hot | -0.309 (-0.320) | -0.038 (0.533) | 0.060 (9.858) | 0.320 (0.656) | 0.347 (0.600) | 55/85/181 (66/82/180) | 8/52/41 (8/49/39) |
| fs_cold | 0.514 (0.432) | -0.063 (-0.619) | 0.046 (-0.461) | 0.790 (0.760) | 0.781 (0.753) | 124/61/85 (200/73/57) | 14/41/53 (14/36/48) |

`func` at tt: worst 0.608% (before 1.434%), its two 25-after-75 samples -0.360 and -0.368% (dcell -0.408%); the worst sample is now a 75 uA one (0.61%), and every sample of the pattern lies between -0.37 and +0.61%. What is still open: the 50 uA error is above the locked 0.25% at ff_hot, sf_hot and fs_cold (fs_cold 0.51%, 0.08% worse than before; a dummy trim moves all five corners together, and their spread of 0.82% is the corner spread of the cells' own errors, see "Both cells' own errors no longer near zero"); the PMOS dip at 75 uA is 153 mV at ss_cold and 181 mV at sf_hot, and at ff_hot the 25 uA dip rose from 131 to 140 mV; the NMOS dips rose by 3 to 5 mV. The worst dip of every corner is still no larger than before except at ff_hot (+9 mV) and sf_hot (+1 mV). Other benches at tt, on 908f57d against 8b2766d: `memerr` (nominal run, its mismatch draws not run) 0.441% against 0.510% with 265.7 against 260.3 uA from 3.3 V; `single` NMOS cell -4.74% (unchanged), PMOS cell +4.76% (+4.63%); `loop` margins within 0.2 degrees of before at all five corners (pm_ncell 61.2 to 66.3, pm_pcell 73.1 to 76.0 degrees). `func` at sf_hot: worst 0.414% against 9.877% before (its 25-after-75 samples 0.116 and 0.120% against 9.73 and 9.88%). At ff_hot: worst 0.635% against 2.561% (25-after-75 samples 0.544 and 0.525% against 2.55 and 2.56%). `thd`, `wakeup`, the crossings and `func` at ss_cold and fs_cold were not run.

## Phase generator and level shifter

**Slow shifter edge.** The first latch (PMOS 0.3u/2u against NMOS 4u) pulled up slowly, so the falling output took 2.4 ns at tt and 3.1 ns at fs with 85 C, 1.32 V and 2.97 V. Slot 2 shrank to 6.2 ns. The latch PMOS is now 0.5 um long, the pull-downs 8 um wide, and the output inverters have a low threshold, so the worst delay is 1.21 ns (ss_cold).

**pa requested on the slow edge.** `pa` was requested by NOR(y1, y3), so its end followed the shifters' slow edge and took two stages more than `pb`'s, costing about 0.6 ns of slot 2. A single AOI21 on the fast `yb` outputs, which also holds the `pb` interlock, replaced it.

**Interlock through an extra inverter.** Taking the non-overlap interlock from `pab`/`pbb` through an inverter gave gaps of 0.64 to 1.03 ns, all taken out of slot 2. The interlock now comes straight from the loaded `pa` and `pb` (gaps 0.43 to 0.72 ns).

**Request latch that ended late.** The first version of the `pa` request latch (set by slot 3, cleared by slot 2 and `pd33`) ended `sa` through the latch, two gates later than the old NOR of slots 1 and 3: `pa` and `pae` fell 0.37 ns later and `pb` rose 0.37 ns later, while `pbe` still fell on slot 2's end, so the PMOS cell's sampling window lost 0.37 ns. `memerr` at tt went from 0.91% to 1.87% (the parking devices alone move the `dcell_mem` block bench by at most 0.04%, and the load's copied phases by 0.007%). Fix: slot 2 (`h2`) also enters the `sa` gate directly, a NOR3 of `qn`, `h2` and `pb`; the edges are back within 20 ps of the first cut's at ss_cold, with `pa` and `pae` at 1.00 of the supply through the hand-over.

## Sequencer

**Ready one sample early from the parked core.** Starting from the parked state (PMOS memory gate at vdd), the first sample the core delivers is far off (241 uA for 49 uA) and the second still carries it through the PMOS cell's settling (-14%). `ready`, two sample periods after the ring starts, rose just before that second sample, so `wakeup` and `pdcycle` gave 15.8% after ready. Fix: `ready` rises three sample periods after the ring starts (a second `armed` flop); the output is valid about 267 ns after the release either way.


**First sample after ready off by 0.4% at sf_hot.** `pdcycle` at sf_hot reads 0.409% after ready (`signoff sim` pdcycle, sf_hot, 41ff390; the circuits are those of d2b500f, where `wakeup` at sf_hot read 0.467%). The worst sample is the first one delivered after `ready`; the samples after it err by -0.41, -0.17, -0.073, -0.032, -0.012% against the last, a decay of about 0.42 per period (time constant about 28 ns), while the input samples are within 0.015% of theirs. On a copy of that deck with the reference levels saved (scratch run, same commit), `vn` still climbs on its 0.94 pF at about 3.2 mV/ns (about 3 uA) long after the release and is 79, 33 and 13 mV short at the first three input samples after ready, and `vp` is kicked 130 mV above its level when the ring starts (the first samples out of the parked PMOS cell push the held current back into it) and returns 62, 28 and 12 mV later; `vr`, `vl` (within 8 mV), `vbp`, `vbn`, the memory gates and the boot capacitors' top plates had settled. Tried: a wait of 26 clk periods instead of 20 (ring and `ready` 50 ns later, `vn` 50 ns further on) gave 0.403% on `pdcycle` and 0.439% on `wakeup` at sf_hot (`signoff sim`, 41ff390 with WAIT = 26), with the same error sequence counted from the ring's start (-1.01, -0.40, -0.16, -0.064%), so the settling starts with the ring and not with the release: `vn`'s recovery is not the cause, and a longer wait before the ring does not cover it. On copies of the WAIT = 20 deck with one level held by an ideal source at its final value (scratch runs, not signoff's), `vn` held left the worst sample at 0.415%, and `vp` held brought it to 0.160% (then -0.067, -0.034%), so `vp`'s kick at the ring's start carries most of the error and something else (not yet found) the remaining 0.16%; the ideal source also takes `vp`'s ripple away and moved the settled output by 0.19%, so it is a probe and not a fix. The wait was not kept: it also moves `ready` past the fixed windows of `memerr` (its supply window would end after the run), `memerr80`, `thd` and the edge-counted pattern of `func`. Open; the next steps are a change that keeps the first samples out of parked state from kicking `vp` (the PMOS memory gate parked nearer its running level, or `vp`'s hold pair kept off until the cell holds a sample), or `ready` one sample period later with those decks moved, each shown on `pdcycle` and `wakeup` at sf_hot and tt with `memerr` and `dcell` at tt.

Fix (524d649): `vp`'s replica diode MP1 and its sink MP2 four times wider (19.2u/1u as four fingers, 4u/2u), so the same level is held at 40 uA instead of 10 uA and `vp` returns from the ring's first precharge about four times as fast. `signoff sim` on 524d649: `pdcycle` at sf_hot 0.199% after ready (was 0.409%), `wakeup` at sf_hot 0.198% (was 0.467%), both woken 268 ns after the release (293 before); `memerr` at tt 0.449% (0.442% in whole run 386743d) with 296 uA from 3.3 V (266 uA), the 30 uA that the wider sink draws. Twice the width and current gave 0.293% on `pdcycle` at sf_hot (copy of signoff's deck of the whole run 386743d with MP1 and MP2 edited, not a signoff run). With `vp` held by an ideal source the same sample read 0.160%, so most of the 0.199% left does not come from `vp`; its cause is not found.

**Too many cells.** A saturating binary counter mapped to 33 cells, with eleven copies of the pd inverter from dfflibmap. `opt` after dfflibmap and a 5-bit LFSR for the wait brought it to 19 cells.

## Benches and measurements

**Whole-macro operating point.** With the core in power-down, the memory gates, the boot capacitors and the cascode nodes float, and ngspice found no operating point for the whole macro (gmin and source stepping and the transient fallback all failed, with NaN on every node). The core alone and the macro without the core both converged. The benches now power up from zero (`uic`): the pd flop is reset for the first nanosecond, pd clears the sequencer, and every window starts at `ready` hundreds of nanoseconds later. Parking the floating nodes with `pd33` inside `huitra_dcell` was done, and the operating point still failed the same way with Sparse 1.3, although the parked core (with the real phases, shifters and bias) and the digital part each converge alone, and the whole macro with the sequencer's outputs cut off from the analog part still failed. So the failure is the solver's, not a floating node: with `.option klu` the whole macro converges in dynamic gmin stepping (so does `rshunt=1e12`, which was not taken because it adds a resistor at every node). The fixture sets KLU, and every macro deck starts from the operating point without `uic`.

**Operating point lost at the cold corners.** The first whole run with the parked core (every deck from the operating point, no `uic`) found no operating point at ss_cold and fs_cold (-20 C) in any macro deck: gmin stepping, source stepping and the transient operating point all ended on a singular matrix, reported at internal nodes of off devices in the load's reference and switches. At -20 C the leakages that define the parked nodes are too small for the solver; the macro without its load converged, and parking `out` with one more switch did not help, nor did more iterations and steps (itl1 1000, 50 gmin and source steps). A shunt of 10 TOhm from every node to ground (`rshunt=1e13` in the fixture) converges at both corners; 1,000 TOhm does not (op runs on the ss_cold and fs_cold memerr decks, commit 3f33405). The shunt draws at most 0.36 pA from a node; with ten times as much shunt (1 TOhm) `memerr` at tt moved from 0.5097 to 0.5100% and its supply current not at all (the tt deck of the whole run on 3f33405, rerun by hand with the shunt). The `boot_overdrive` block bench (two running double cells from ideal phases) lost its operating point at tt once the pio hold pair was in (merge 5016309) and found it again with KLU and the same shunt.

**Operating point of the wakeup deck at sf_hot.** With the pio hold pair in (49988fa) the whole run found no operating point for `wakeup` (two whole macros and the load) at sf_hot, although every other deck and corner converged and the same deck had converged at sf_hot on 3f33405 without the shunt. On that deck alone, made an `op` run: a 1 TOhm shunt converges, 0.1 TOhm and 10 TOhm (the fixture's) do not, nor do more iterations and gmin steps with 10 TOhm. A shunt that converges at one value and fails at the values on both sides is no fix; the four wakeup rows stay listed as not measured at sf_hot until the operating point is found by a change that can be shown on every deck and corner in one whole run.

**Phase generator's pa loop left to the sequencer in power-down.** Cause of the entry above. On the wakeup deck at sf_hot (signoff's deck on 49ca40f, `tran` replaced by `op`, `set ngdebug`) dynamic gmin stepping stalled at a diagonal gmin of 9.30 uS, far above any leakage; with 100 MOhm from every node to ground (`gshunt=1e-8`) it failed as well, and without the load the same deck converged, so the failure did not come from a floating node. Operating points at `gshunt` 12, 10, 9.5 and 9.35 uS showed what moved: `pae`, `da1`, `paed`, `ea_n` and the NMOS cell's boot `phb`, with `pa` at 2.3 to 2.5 V (its running level), `sa` at 0.9 to 1.3 V, `qn` at 0.8 to 1.3 V and `pd33` at 1.7 to 2.0 V. `pae` -> `da1` -> `paed` -> `pa_n` -> `pa` -> `ea_n` -> `pae` is six inversions, a latch, and only `sa` breaks it (`ea_n` = NAND(`sa`, `pa`)); in power-down `sa` was low only through `qn`, that is through the sequencer's reset, the slot 3 shifter and the `q` latch. Under large gmin those levels are soft, the latch stays in its running state, and as gmin falls it must snap over, which the stepping cannot follow; whether it lands depends on small things (parking `nd` in `huitra_bref` made the deck converge at 10 TOhm and fail at 0.1 TOhm, and parking `na` as well made it fail at 10 TOhm). Fix: MNSAK (0.5u/0.6u, gate `pd33`, off while running) pulls `sa` low in power-down, so `pd33` breaks the loop directly (d2b500f). Runs (op runs of signoff's decks, fixture unchanged): on 49ca40f every deck and corner converged except wakeup at sf_hot; on d2b500f all seven macro decks (memerr, memerr80, thd, pdown, wakeup, pdcycle, func) converge at all five corners in dynamic gmin stepping, and so do the first three mismatch samples of memerr at tt; wakeup with 1 TOhm and 100 TOhm shunts and with none converges at tt, ff_hot and sf_hot, and on a scratch copy of the sf_hot deck with the same device also with 0.1 TOhm, 1,000 TOhm and 10 TOhm with `gshunt=1e-8`. At ss_cold and fs_cold 1 TOhm converges and 100 TOhm and no shunt do not, so the cold corners still need the fixture's shunt ("Operating point lost at the cold corners"). Figures (signoff sim, tt, 49ca40f -> d2b500f): `memerr` 0.44092 -> 0.44232%, idd33 265.67 -> 265.71 uA; `dcell` 0.1622 -> 0.1605%. The wakeup deck at sf_hot now runs (`signoff sim` wakeup, sf_hot, d2b500f): wake-up 292.72 ns, ring skew 0.083 ns, input headroom 1.65 V, but the worst sample after ready 0.467% against 0.25%, like `pdcycle` at sf_hot (0.412%); the four wakeup rows stay on the pending list until a whole run measures them.

**Samples read on the switch edge.** The first cut read each current where `pae` crossed half the supply. The switch that is opening, and the phase generator about 0.5 ns earlier, kick `in` and `out` there, and the 50 uA memory error read 10.8% at tt. The samples are now read 1 ns before `pae` falls through half the supply, which gave 0.068% for the same run.

**Sample edge taken on a phase glitch.** For a while the samples were timed from `pae` crossing 90% of the supply. At ss_cold `pae` dips to 79% of the supply at the hand-over from slot 3 to slot 1, so every period showed two falls and the pairing of input and output samples failed. The samples are timed from half the supply again. The glitch itself is a fault of `huitra_phases` and is open (design review, B1).

**Power-up edges taken for events.** Powering up from zero makes `ready`, `pd` and `pae` cross half their supply for a moment near t = 0 at some corners. At fs_cold the post scripts took that blip for the rise of `ready` and opened every window at 0 ns. They now take the last rise of `ready` and the last fall of `pd` (each must hold to the end of the run), and estimate the sample period from the median spacing of the falls of `pae`.

**Memory gate step read while the switch still turns off.** `dcell` reads each held gate's step from where its io is let go of the sampled level (`pa` falls for the NMOS cell, `pb` for the PMOS cell) to 1 ns before the held current is used. That is the io coupling alone only if the switch gate and the dummy drive have settled by the first instant. On the extraction they have not: the switch gates lag the early phase by 0.73 and 0.85 ns (0.21 and 0.28 ns on the schematic), so the NMOS switch opens as `pa` falls, the PMOS switch about 0.3 ns after `pb` falls, and both dummies switch about 1 ns later (scratch copies of the deck at tt, commit f8ddaec, with a switch taken as off below 0.9 V and 1.05 V of gate-source voltage). The extracted steps at tt, +3.09 mV (NMOS) and -7.21 mV (PMOS), are therefore mostly the late turn-off. With the extracted io-to-gate couplings deleted (ngate to nio 83 aF, ngate to pio 2 aF, pgate to pio 100 aF) a scratch copy read +2.26 and -6.18 mV, and the 50 uA error moved from -8.80 to -9.52%. io's own part at tt is thus +0.82 mV (0.33% of 50 uA) in the NMOS cell and -1.04 mV (0.39%) in the PMOS cell, 0.72% together. On the schematic the kit model gives an off switch no io-to-gate capacitance, the NMOS step (+0.22 mV at tt) comes from the cascode source moving with nio through the memory device's gate-drain capacitance, and most of the PMOS step (-0.61 mV) is `psg` still settling by -0.12 V through the switch's 0.35 fF from gate to memory gate. The bench keeps its instants, which are the right ones once each switch has settled before io is let go. The late turn-off belongs to the drawn cell (its cause was not traced here), and until it is mended io's part is read from a scratch copy as above.

**Held gate drifted in the loop bench.** With 1 TOhm holding the memory gate, picoamperes of leakage moved the held current by 2.4% and tripped the 2% check. 1 GOhm still leaves the gate open above a few kHz.

**Deck errors met on the first runs.** The `loop` deck set its failure count in the operating-point plot and read it after `.ac`, where a new plot hides it; it now reads it from the operating-point plot by name. The `func` deck used `td=` after a current source's PWL, which this ngspice refuses; the times are now absolute. The `pdown` deck used `{vdd}` inside `.control`, where parameters are not known; it now measures the supply node.

**R_out bench swept past the cell's levels.** The first cut's R_out benches swung io from 1.0 (1.1) to 2.2 (2.3) V at every corner and current. The PMOS cell never sees 2.2 V at ss_cold (its own level is 1.66 to 1.91 V there), and the NMOS cell's input at 25 uA is below 1.1 V, so the figures mixed triode regions the cells never reach with swings they do. The benches now take both levels from sampling copies of the two cells at the same current and corner.

**Schematics drawn as wired circuits.** Rotated and flipped transistors put their pins elsewhere than assumed (in xschem, rotation 1 with flip maps a pin (x, y) to (-y, -x), rotation 3 with flip to (y, x)); a wire ending on a body pin or a net label placed on a crossing wire shorts two nets, which xschem reports only as exit code 10; nets without a label get netN names that no probe finds. Each redrawn schematic was checked by comparing its netlist, sorted, with the one before.

**Previewing a wired schematic.** The first look at the redrawn `huitra_dcell` showed the devices and no wire at all: xschem's svg export run without a display (`-x --svg`) writes the symbols and texts but leaves out every wire, and ImageMagick's own svg renderer (the only one here) draws fills but no strokes, so the symbols lost their lines too. The preview was made from xschem's svg with the wires taken from the `N` lines of the `.sch`, drawn with ImageMagick draw commands. It also showed that a `lab_pin` at rotation 1 writes its text upward and at rotation 3 downward, the reverse of what was first assumed for the switch gate labels.

**Slow transient step.** A 10 ps step cap made the sequencer's bench take 560 s; 0.1 ns gave 79 s with the same figures within 0.1 ps and 1%. The macro benches use a 0.1 ns cap.

**Step cap of 0.5 ns on the macro benches.** Raising the cap from 0.1 to 0.5 ns (`tran 0.1n 550n 0 0.5n`) cut `memerr` at tt from 14,919 to 12,552 time points, but its CPU time stayed at 273 s (272.85 against 272.91 s, d040f89), because the clock edges, not the cap, set the step on most points (80% of `func`'s steps at tt are shorter than 0.1 ns) and the fewer points did not make the run cheaper; the error moved from 0.931 to 0.706%, most of the 0.25% limit. On `thd` at tt the same cap gave -46.43 against -51.80 dBc (limit -50) for 2107 against 2233 CPU-seconds; the delivered samples moved by up to 0.11 uA, most where the input changes fastest. The cap stays at 0.1 ns: at 0.05 ns (525 ns run) `memerr` gave 0.947% against 0.931% for 288 against 274 CPU-seconds, so 0.1 ns reads the error within about 0.02 to 0.03% of its converged value.

**Scratch deck at the wrong supply.** A scratch copy of the `dcell` deck was made from the tt run's `run.sp` with only its first lines (models, temperature, `.param vdd`) swapped for another corner's. signoff writes `.param vdd` and `.param vdd12` again after `.endc`, and the later definition wins, so those runs were at the other corner's models and temperature with 3.3 V and 1.2 V (ff_hot read -0.13% at 50 uA against -0.64%). A scratch deck takes every line of its corner's `run.sp`, or has the trailing `.param` lines removed; it is checked against one signoff run at that corner before its figures are used.

**`single` read the NMOS cell's level before its loop had started.** `single` holds each cell's io at its tracked level, read in a first run, while it reads the held current. The NMOS level was read at the end of the cell's first track, which starts from the operating point, where the memory gates float behind open switches. When gmin stepping finds that operating point it leaves the NMOS gate near 0.1 V (0.07 V at sf_hot, 50 uA; 0.09 V at ff_hot, 25 uA), the regulating amplifier off and the cascode gate at vdd; 15.5 ns of track are too few for the cascode gate to come down, and io read 0.23 to 0.32 V below the cell's own level at 25 or 50 uA at every corner but tt and at tt with 2.97 V (up to 0.31 V at 75 uA). The held current was then read into that level: the NMOS cell's 50 uA error (the single_cell_error row) read -7.51% at sf_hot, -7.33% at fs_cold and -7.38% at tt with 2.97 V, its 25 uA error -16 to -19%, and its dips read up to 193 mV (45 to 53 mV at 50 uA once fixed). This is the cause of single_bench_level in signoff/pending. Fix: the NMOS level is read at the end of the cell's second track (the first run is 42.6 in place of 34.1 ns; the first hold's readout pulls io up and starts the amplifier), and the deck fails if a readout level lies more than 20 mV from the tracked io of the measured period (NMOS now within 0.12 mV at all seven runs, PMOS within 7 mV). Figures (`signoff sim` of the deck before and after this fix, at the five corners and at tt with 2.97 and 3.63 V): 50 uA NMOS error -4.20% at sf_hot, -5.11% at fs_cold, -5.07% at tt with 2.97 V; tt, ss_cold and tt with 3.63 V unchanged to the printed digit, ff_hot -4.1789 -> -4.1774% (its tracked level was right; the run's operating point moved); 25 uA NMOS errors -6.4 to -8.4%.

**`single`'s PMOS cell: a clamp out of current and a track that does not settle (open).** The bench's PMOS-side input clamp (`XMCSP` 4u/0.5u, gate on `pap`) cannot carry 75 uA at 2.97 V: at ss_cold the source node falls to -0.55 V while the series switch is open, the closing switch pulls io to 0.1 V, the memory gate dips 0.88 V (0.33 V at tt with 2.97 V) and is still rising 3.7 mV/ns at the tracked instant. Even without this the PMOS cell's 7 ns track has not settled where `single` reads it (0.5 to 2.6 mV/ns at 58.95 ns at every corner and current), so its error and net charge carry a settling part that depends on the bench's source network: with the clamp 16 um wide the dip at ss_cold and 75 uA is 213 mV and that cell's net charge -1.077 in place of -0.933 fC, but at tt and 50 uA its error moves from 4.763 to 4.642% and its net charge from -0.982 to -1.055 fC. Not changed here, since it moves the present PMOS figures at every corner; `single` prints the settling part of each net charge (qsettle_*, up to 0.13 fC, against the 0.012 fC budget of the two charges' difference).

## Sampling switches and their drive

**Reference chain on in power-down.** `huitra_bref` parks `vl` at vss with ML4, but its replica chain (ML1, ML2) stayed on from vdd, so 72 uA flowed through ML1, ML2 and ML4 in power-down: `pdown` at tt read 73.3 uA against the specification's 10 (run on the merged parked core, commit d040f89, and an operating point of `huitra_bref` alone with `pd33` high). A PMOS switch MLS (8u/0.5u, gate on `pd33`) now opens the chain: `pdown` 1.46 uA at tt and 2.03 uA at ff_hot; the drop across it while running moves `single` at tt by 0.07% (NMOS cell 0.128 to 0.054%, PMOS cell 0.297 to 0.252%).

**Boot reference too soft.** The first drive with its bottom plate on a reference (`vr`, a 2u/2u follower with 150 fF) let `vr` fall from 0.75 to 0.32 V at every turn-on and recover over about 5 ns; with a 96 fF boot capacitor and a 2 um pull-down on `sg` the capacitor also lost 0.7 V to the `sg` load. A 6u/2u follower, 0.94 pF on `vr`, a 340 fF boot capacitor and a 1 um pull-down fixed both.

**Off level kicked by the falling switch gate.** `vl` (the PMOS cell's switch-off level) took each fall of `sg` on a 10 uA sink and 150 fF: a 0.24 V kick that took 10 ns to decay, so `sg` was still moving during the hold. A 20 uA sink and 0.94 pF hold it within about 35 mV, back in 2 ns.

**PMOS switch short of overdrive at 3.63 V.** With the bottom plate on `vr` the switch's Vgs no longer follows io; at ff_hot and at tt with 3.63 V the PMOS cell's switch had 0.21 to 0.25 V of overdrive and its cell did not settle (-36% at ff_hot). A wider follower (`vr` closer to the lowest io level) and the larger boot capacitor give 0.50 V or more at every corner and current.

**Channel charge floor of a plain switch.** With nothing kicking io any more, the 1 um switch alone still left -9.7% (NMOS cell) and +10.3% (PMOS cell) at tt, and 0.5 um left 3.8 to 5.8% over the corners: the charge times the on-resistance of one switch is L^2/mu, so a switch that settles the PMOS cell in its slot cannot meet 1% by itself. Dummies on the memory gates, driven by the boot block once the switch is open, brought each cell within 1.06% at every corner with 0.5 um switches, and within 2.18% (ss_cold) with the 1 um switches kept (next entry).

**Switch too narrow for the hand-over.** The 0.5 um switches met the `single` bench (each cell within 1.06%) but `single` parks io at the cell's own level; in the double cell (`benches/blocks/dcell_mem.sp`, tt) the 1.1 V hand-over step was not recovered and the worst sample erred by 12.8% (first cut 1.49%). With 1 um switches and dummies it is 3.19%; a 2 um PMOS-cell switch gave 3.17%. The switch is 1 um again; the rest of the gap is open (the PMOS cell's switch has only 0.5 to 0.9 V of overdrive with the bottom plate on `vr`, against about 2 V in the first cut).

**Dummy gate swing follows the supply.** The NMOS cell's dummy forms a channel, so its charge grows with vdd: the NMOS cell reads -1.22% at 2.97 V and +1.15% at 3.63 V (1 um switch), which sets the residual at ss_cold, ff_hot and fs_cold. A PMOS dummy in the NMOS cell (no channel at the end of its swing, drive low at `vl`) halved the slope at tt (+0.54% at 2.97 V, +0.27% at 3.3 V) but needs one more drive port and its run at 3.63 V found no operating point; it is not adopted, and the slope is open.

**Single bench without an input clamp.** While the series switch was open the bench's source node ran to a rail (50 uA into 200 fF), so the next turn-on slewed io by volts and the dips read up to 1.3 V. The bench now has the macro's input clamp (a replica diode) on each source.

**Readout level from an unsettled first track.** The PMOS cell's first track starts from the operating point and does not settle in 7 ns at ff_hot, so the readout level and the held gate were off by 0.3 V and the dip read 0.36 V. The level now comes from the PMOS cell's second track, and the third sample is measured.

**Measures lost across runs.** The levels measured in the first transient were read after the second, where a new plot hides them, and printed empty; they are now kept in shell variables.

**Fragile operating point.** With 26 um square reference capacitors the operating point failed (gmin and source stepping, transient op) while 25 and 27 um converged; capacitors do not enter the operating point, so this is a convergence accident. 25 um is used. The `single` run at tt and 2.97 V then found no operating point at 75 uA; 1e15 Ohm from every node to ground (`rshunt`, 2 fA at 2 V) fixed it and left the tt figures unchanged to the last digit.

**Symbol pins of the wrong direction.** The reference block's symbol gave `in` and `out` pins against `iopin` ports, and xschem exited with status 10 although it wrote the netlist, so make stopped. The pins are `inout` as in the other blocks.

**The boot drives break the stress rule at every corner.** `boot_stress` (`signoff sim benches/blocks/blocks.toml boot_stress`, schematic, commit 8cece90) finds 22 devices over the rule at tt, 22 at ff_hot and 21 at ss_cold, with the worst pair 0.272 V (tt), 0.282 V (ff_hot) and 0.290 V (ss_cold) above VDD; only MB1 and MB2 of the NMOS drive, MT1, MG1, MT2, MD1, MD2 and MB2 of the PMOS drive, the NMOS cell's switch and dummy, and at ss_cold the PMOS cell's switch keep within it. Causes, from probes on copies of the bench's decks (cells of f8ddaec):
- As `ph` falls, the boot's bottom plate, top plate and `gx` drop together by about 0.4 V (tt) with the turn-off of MB2 and MG3, and CK carries the step of `gx` onto `phb`, which the 0.5 um NMOS of the `ph` inverter does not hold: `phb` reaches -0.27 V (tt), so MI1 sees 3.572 V from drain to source and MDL1 from gate to source (3.912 V at ff_hot); `sdb` and `sd` follow by 0.1 to 0.15 V.
- At ss_cold, as `pae` rises, the NMOS drive's top plate rises 0.2 to 0.3 V above vdd before MT2 joins it to `nsg`, which falls 0.07 V below vss as `gx` falls: MG1, MT1 and MT2 see 3.260 V.
- As `sdb` rises, the dummy drive's output `psd` is lifted through the gate-drain capacitance of MDL3 and MDL4 before MDL4 pulls it down, and the PMOS cell's dummy sees 3.772 V from gate to body with no channel under it (ff_hot; 3.393 V at tt).
- The PMOS cell's switch falls at each opening through the band between VDD and the edge of its channel (pio plus its threshold): 3.685 V from gate to body without a channel at ff_hot, 3.316 V at tt (V24's case).
- At ff_hot the NMOS drive's top plate sits 0.4 to 0.5 V below vdd while `pae` is high and falls 0.83 V below it as `pae` falls, so the source junction of MT1 (on vdd) is forward-biased into its well by up to 0.834 V (0.574 V at tt), and MT1 conducts about 1 uA into the top plate while the switch is closed.

The fix is open; no circuit was changed with the bench. What the causes point to: a stiffer hold on `phb` and `sdb` (a wider inverter pull-down, or CK driven apart from the gates of the delay chain), a level of the NMOS drive's top plate never below vdd, and a PMOS-cell switch gate that is within VDD of its body by the time its channel has gone.

## Layout

**Generator vias and contacts under minimum area.** The kit's MOS generator with its default source, drain and gate vias left Metal2 pads under 0.144 um2 (M2.d), and its bottom gate contact on 0.5 um PMOS gates a Metal1 pad under 0.09 um2 (M1.d). The double cell asks for no generator vias (`viasrc 0 viadrn 0 viagate 0`), one gate contact per device, and draws its own pads.

**Device centre taken from an outline that lost a contact.** With one gate contact the generator's outline is no longer symmetric about the diffusion, so the source and drain pads of the 0.26 to 0.5 um devices landed 0.07 um under the gate contact (M1.b). The centre is now taken from the side that keeps the contact (poly end 0.37 um beyond the NMOS diffusion, n-well 0.62 um beyond the PMOS one).

**N-well ties in thick oxide need 0.62 um of well.** NW.e1 wants 0.62 um of n-well around an N+ tie inside ThickGateOx, against 0.24 um for thin oxide; 0.5 um gave 48 errors. The wells now reach 0.7 um past the tie strips.

**A stale .mag and a silent Tcl error.** Magic reloaded an old `huitra_dcell.mag` whose generated subcells had no files and wrote an empty GDS ("Failure to read entire subtree"), and it exits 0 when the script stops on a Tcl error, so make kept the previous GDS. `make gds` now empties build/magic, deletes the GDS first and fails on an error line in the log; the script saves no .mag.

**Shield strip cut in two by a capacitor's drop.** Where a memory capacitor's Metal4 wire lands on the gate's Metal2 track, the grounded Metal3 strip over the gate was cut across its whole height. The memory row's substrate ties then reached the vss column only through the substrate: netgen matched the devices, but signoff's lvs refused the vss net ("reaches the rest of its net only through the well or substrate"). The strip is now 1.8 um tall with a 1 um window around the wire, whole above and below it.

**Zero-width vias where a track meets a column.** The via array size was the track's half width less the enclosure, which is zero for a 0.2 um signal track: DRC was clean and LVS found 19 nets open. Each via is at least 0.2 um now.

**Wire loads far above the schematic's estimates.** The first floorplan (memory cells, io, boot drives, reference from the bottom, every net between rows on a column at the right edge; `signoff extract` on the layout configuration at f51e5b6) extracted 76 and 80 fF of wiring on `nsg` and `psg` (estimated 3 fF, against a 340 fF boot capacitor), 72 and 65 fF on `nio` and `pio` (estimated 5 fF), and 4.4 fF from `nsd` and 2.6 fF from `nsg` onto the NMOS memory gate, from the switch and dummy gate wires running beside the gate's wires. Moving the boot row under the memory row with the switch gates leaving downwards into its channel, short local columns for `nio`, `pio` and `psd`, fingers at most 7 um tall, one gate wire per multi-finger device and quiet tracks between the cascode gates and between the io tracks gave 24 and 33 fF (`nsg`, `psg`), 39 and 36 fF (`nio`, `pio`), and under 0.2 fF from any clock onto either memory gate (same extraction at 5c92123). With the two boot drives' nets at equal heights in their channel, each amplifier's load at its own cell's end and the io devices gathered under the switches (c5fef7c): `nsg` 23.2, `psg` 24.6, `nio` 41.6, `pio` 35.5, `ncg` 31.7, `pcg` 28.4, `ngate` 10.9 and `pgate` 13.6 fF of wiring, the memory gates' largest coupling to a clock 0.12 fF (`pgate` to `psd`). The io, switch-gate and cascode-gate loads are still several times the schematic's estimates (2 to 5 fF): open until the double cell is simulated on its extracted netlist.

**A sed anchor too loose.** Adding `name` after the configuration's `include` line also hit the `include` under `[spice]`, and signoff refused the file ("unknown setting spice.name"). The pattern is anchored on `include = "signoff/`.

**The extracted double cell misses its memory error fifteenfold.** `signoff sim build/layout/huitra_dcell.toml dcell --corner tt` on the extraction of c5fef7c gives 3.83% (row: at most 0.25%; -12.8% at 25 uA, -6.7% at 75 uA); the same bench on the schematic less its wire loads (`--schematic`) gives 0.50%. The extracted netlist with all wiring capacitance removed (ngspice on signoff's own deck) gives 1.68%, and the bias current falls from 226 to 189 uA (the schematic's 191 uA): the rest of the gap comes from the models' layout switch (`pre_layout=0` drops the overlap and fringe terms that the extraction stands in for) and the split fingers. Dropping the wiring capacitance of one group at a time moves the error to 3.56% (`ncg`, `pcg`), 3.97% (`nxs`, `pxs`), 7.62% (memory gates), 10.8% (`nio`, `pio`, `in`, `out`) and 7.35% (switch gates and boot nodes): the cancellation rests on balances of a fraction of a femtofarad that the schematic set with its estimated loads. Open: the dummy switches and memory capacitors must be trimmed again on the extracted cell.

**A MIM capacitor drawn smaller than asked.** The kit's Magic generator stops `cap_cmim` at 30 um a side (its default `wmax` and `lmax`) and says so only on stderr, which `make gds` does not read: the 35 um vp reservoir came out 30 um square, its bottom-plate tab, placed for 35 um, missed the plate, and LVS found the plate open ("port vss lacks 1 cap_cmim bottom plate"). The process allows 5625 um2 a device (MIM.g); the script now passes `wmax 75 lmax 75` and stops with an error when a capacitor's outline is not the size asked.

**Boot drives too weak for their wiring, and `vl` pumped by them (the extracted double cell).** With the layout key in huitra_dcell.toml (signoff run on a clean clone of 3843842) the extracted cell errs at 50 uA by -3.83% (tt), -18.85% (ss_cold), -7.26% (ff_hot), -10.90% (sf_hot), -1.42% (fs_cold), and at 75 uA by -10.2% (tt) to -32.2% (ss_cold). The inner nodes of signoff's tt deck, saved on a copy (ngspice, commit 41ff390), against the schematic's: `psg` reaches 3.70 V while the PMOS cell samples (schematic 4.02 V) and falls about 1 ns later after `pbe`; `psd` (the PMOS cell's dummy gate) takes 2 ns to rise from 1.13 to 2.88 V (schematic 0.91 to 3.30 V within 0.5 ns); `vl` settles at 1.15 V (0.94 V), `vr` at 0.85 V (0.91 V), and the cell draws 228 uA (195 uA). Removing groups of extracted capacitors on copies of the tt deck pointed the same way: without those on the switch gates and boot nodes the 50 uA error went from -3.83 to +1.20%, without those on `nsg` alone to +1.44%, and without every wiring capacitor to +1.16%. Cause: each boot drive's clock inverter (MI1/MI2), delay chain (MDL1 to MDL4) and `sg` pull-down (MD1/MD2), 0.3 to 1 um wide, were sized against the schematic's estimate of 3 fF on `sg` and none on `sd`, and drive 23 to 25 fF (`nsg`, `psg`) and about 30 fF (`psd`) of wire; and every period the charge of `psg`, `psd` and the NMOS boot capacitor's bottom plate returns into `vl`, whose only sink is ML3 (2u/2u on `vbn`), so `vl` rises until that charge and ML3's current balance. Attempts on copies of signoff's extracted decks, both boot drives alike (50 uA; 25 and 75 uA where they tell), tt only unless stated:
1. Boot capacitors 19 um square in place of 15 (a higher `sg`): -7.97% (75 uA -17.4%). Worse: the level of `sg` is not what is short.
2. The `vl` chain (ML1, ML2, ML3, MLS) four times wider, so that `vl` keeps its level at four times the current: -3.70% (25 uA -11.0%).
3. The dummy-gate driver (MDL3, MDL4) twice as wide: -3.28%.
4. Every device of the inverter, delay chain and pull-down twice as wide: +3.90% (75 uA +2.36%); three times: +1.58% (25 uA -1.39%, 75 uA +0.45%).
5. Three times the boot drive and four times the `vl` chain, at all five corners on signoff's own corner decks (the wiring capacitance follows the corner): 2.06% tt, -0.49% ss_cold, 0.87% ff_hot, -2.76% sf_hot, 5.71% fs_cold; 25 uA -7.8% (ff_hot), 25 uA after 75 uA -18.4% (sf_hot); the PMOS dips 52 to 209 mV; 283 to 306 uA.
The same two changes on the schematic (with its wire-load estimates; signoff's corner decks, cells edited): 0.116% tt, -0.143% ss_cold, -0.575% ff_hot, -0.484% sf_hot, 0.404% fs_cold against 0.160, -0.052, -0.279, -0.309, 0.514% now, so they are not taken into the schematic. A first round of these runs at the skewed corners was void: the copied tt deck ends with `.param vdd=3.3`, which overrode the corner's supply, and the tt wiring capacitance was used at every corner; only their tt figures are quoted above. What stays open: the boot drives and `vl` must be sized for the drawn wiring, and the dummies re-trimmed on the extraction at every corner; the row dcell_memory_error stays on the pending list with its figures.

**Memory gates coupled to io in the drawn cell.** The extraction of the drawn cell (05a3c72) holds 0.64 fF from `ngate` to `nio` and 0.80 fF from `pgate` to `pio`, besides 0.79 fF from `ngate` to `nxs` and 1.33 fF from `pgate` to `pxs`. Each io node swings about 1.1 V between the level at which its cell samples and the level at which it delivers, and none of this coupling is in the schematic. Probes on copies of signoff's `dcell` corner decks (ngspice):
- The two io couplings added to the schematic as capacitors moved the error at 50 uA from 0.160% to 6.07% at tt.
- The two `xs` couplings alone moved it to 0.126%, since `xs` is held by the amplifier.
- All four together gave 5.97% tt, 7.81% ff_hot and 9.47% fs_cold.
- Removing the four from the extraction with attempt 5's boot drives and `vl` chain (previous note) moved it from 2.06 to -3.40% at tt, from 0.87 to -6.75% at ff_hot and from 5.71 to -2.88% at fs_cold.

About 4 points of error per femtofarad, so the extracted figures of the previous note were partly this coupling offsetting the slow boot drives. Cause: each sampling switch's io wire rose on Metal2 beside its memory-gate wire, 1 um apart, from the device up to the channel. Fix: a grounded Metal2 stub between the two wires, from the switch up to the grounded strip over the gates. The extraction then holds 0.083 fF (`ngate`, `nio`) and 0.100 fF (`pgate`, `pio`), DRC and LVS stay clean and the planted layout fault is still caught (signoff run of huitra_dcell.toml on this change).

With the coupling gone, the extracted cell's own error shows: -8.89% tt, -21.13% ss_cold, -14.10% ff_hot, -13.36% sf_hot, -9.00% fs_cold (same run). Three more attempts on copies of signoff's decks of that extraction:
6. Attempt 5's boot drives (three times) and `vl` chain (four times): -2.70% tt, -2.67% ss_cold, -6.28% ff_hot, -5.20% sf_hot, -1.79% fs_cold; at 25 uA -5.4 to -17.5%.
7. From there the two dummy switches, each 0.1 um wider. The NMOS dummy moves the error by +1.53 (tt), +1.14 (ss_cold), +2.16 (ff_hot), +1.06 (sf_hot) and +2.20 points (fs_cold); the PMOS dummy by -0.46 to -0.67 points at every corner. The two hot corners lie 2.5 to 4.5 points below the others. On these lines the best pair (NMOS dummy 0.09 um wider, PMOS dummy 0.36 um narrower, extrapolated and not run) still leaves the corners 5.2 points apart, from -2.58 to +2.58%, against a limit of 0.25%.
8. The schematic with the extracted wire loads in place of its estimates, with its own boot drives: -2.55% tt, -2.59% ss_cold, -4.41% ff_hot, -4.19% sf_hot, -1.69% fs_cold. The loads were in, 12 fF; nio, 44; pio, 43; nsg, 23; psg, 25; nsd, 15; psd, 34; qb, 40; boot top 20, bottom 16 and gx 17; ngate, 12; pgate, 15; nxs, 24; pxs, 32; ncg, 32; pcg, 28; and the two remaining io couplings. With only nio and pio back at their 5 fF estimates: -2.20, -2.83, -2.29, -1.92 and -1.13%.

So each cell's own error moves by points with tens of femtofarads of wire that any drawing of this cell carries. It does not cancel between the two cells to a quarter of a percent at five corners, and the dummy switches cannot trim it there. What is open: the cell's own error has to come down to the plan's budget (signoff/pending, single_cell_budget), so that wire loads of this size move the double cell's error by hundredths of a point, and not by points. dcell_memory_error stays on the pending list with the figures of this extraction.

**The memory error moves with the simulator's charge tolerance.** `memerr` at tt (copies of signoff's deck on 49ca40f, full window) reads 0.432%, 0.441% and 0.503% with `chgtol` 1e-15, 1e-14 (ngspice's default, used in every run) and 1e-13: the time step, and so the figure, is set by the charge tolerance on the devices' small charges, and a change of 0.06 points for a tenfold looser tolerance is far larger than the 0.005 points within which a cost lever must leave the figure. The figures in this project are at the default; the default's own error is not known, so the memory error at 0.25% is resolved to a few hundredths of a point at best. Open.

**pd source without the launching flop's clock load.** Replacing the bench's kit flop on `pd` by a source timed as it (a0cab1e) also took the flop's clock pin off `clk`, so the first macro's clock ran ahead of before: at tt the `wakeup` ring skew read 0.102 in place of 0.085 ns, its worst sample after ready 0.124 in place of 0.131%, and the power-down current 1.473 in place of 1.459 uA (`signoff sim`, a0cab1e against 8cc6e13 and 05a3c72). Fix: 3 fF on `clk` (the flop's clock pin, 2.8 to 3.0 fF in the kit's typical Liberty) in the fixture; with it the skew reads 0.0866 ns, the worst sample 0.130% and the current 1.460 uA (`signoff sim`, tt, 4273c30).

## Model, logic and flow

**Reference follower left on after a power-down entered while running.** `huitra_bref`'s follower MR4 (vdd to `vr`) had its gate `nd` unparked: with `pd33` high, `nd` discharged only through the replica diodes MR2 and MR3 in weak inversion, and MR4 kept pushing current into `vr`, which MR6 holds at vss (50 uA 40 ns after the entry and 18 uA after 1.1 us at tt; design-review.md V26). `pdown` starts from the parked operating point, where `nd` rests low, so it never saw this. Fix: MR7 (1u/0.6u, as MR6) parks `nd` at vss with `pd33`, drawn in the layout too; `pdcycle` now holds power-down for 200 ns and its row pdcycle_entry_current reads both supplies from 100 to 200 ns after `pd` rises: 2.21 to 2.97 uA over the corners (whole run 2718bbd).

**Decks on two threads.** Only `dcell`, `model` and the noise bench set `num_threads`; ngspice built with OpenMP takes two threads when it is unset, so the other decks each ran two threads and a whole run put up to 16 on 8 cores. Fix: every deck sets one (d3b4216); the 50 uA error at tt read 0.454% both ways (whole runs f8ddaec and 2718bbd).

**Decks without the corner's 1.2 V supply.** `loop`, `single` and five block decks (noise, pcell_rout, ncell_rout, dcell_mem, boot_overdrive) hold no 1.2 V circuit and never read `{vdd12}`, so a corner that lost that supply would still have run them. Fix: each holds the corner's 1.2 V source, unconnected; figures unchanged (loop, single, pdown and pdcycle at tt, signoff sim).

**Supply measures that could keep an old value.** `pdown` and `pdcycle` read their supply currents with `meas avg` and did not check that the measure ran. Fix: both preset the values far outside any current and stop the deck if a measure leaves them there.

**Core samples read before it had settled.** The first model bench read each level's third sample after the start and its fresh 50 uA run the third sample too, as `dcell` does. At tt the fit's 25 uA level read -0.53% as sample 3 against -0.23% once settled, and a 50 uA run read 0.161% as sample 3, 0.400% as sample 5 and 0.455% from sample 8 on (scratch copies of the model deck at tt, d959274). The core settles from power-down over about eight periods, by about half each period; a 167 ns bias wait before the first slot, as the sequencer gives, moves that by only two periods. The 0.455% it settles to is the macro's own 50 uA figure (`memerr`, 0.454% at tt in the whole run ddbbc54, which reads the ninth sample after the ring starts), so the `dcell` figures quoted until now (0.162% at tt on the schematic) were not settled. Fix: the model deck runs eight periods at 50 uA before its levels and reads samples 10, 13, 16 and 19, its fresh run reads sample 10, and `dcell` reads nothing before sample 10.

**Model bench's runs in parallel.** Tcl's `open "|ngspice ... >& log" r` refuses a pipeline whose output is redirected. The bench opens each run for writing instead, and `close` waits for it and reports its exit status.

**Planted capacitor fault that cannot be caught yet.** The PMOS memory capacitor drawn at the NMOS cell's size moves the model's 50 uA error past 0.25% at ss_cold, ff_hot and sf_hot, but model_error already fails without it at tt and fs_cold, and signoff's fault check only counts a row that passes without the fault (a run of the model bench, its row and the fault alone, d959274). The fault stays, listed as open, until the core meets the row.

**Icarus 12 leaves every flop unknown.** With Debian's Icarus 12 (/usr/bin) ahead of Icarus 13 on the path, the kit cells' timing-check signals are left undriven, so every flop and the clock gate stay X (reset_unknowns read 4,560 of 4,560) and the logic bench does not compile. `rtl/logic.tcl` now checks for version 13 or later.

**Reset bench syntax.** Icarus 13 accepts no unpacked-array localparam, and `release` is a SystemVerilog keyword. A function gives the launch delays, and the variable has another name.

**Stock power grid too wide for the sequencer.** At 30% utilisation the core was 44 um wide, too narrow for the grid's TopMetal1 straps (PDN-0185). A utilisation of 15% gives a 63 um core in a 98 um square die.

**No slack at one corner from the flow's metrics.** This OpenROAD has no `report_worst_slack -corner`, and the flow's final metrics give only the worst of both corners (STA-0562). `flow/final.tcl` writes the worst setup and hold path ends of each corner itself.

**pd's launching flop counted without its clock-to-Q.** With pd's driving cell set to the kit flop, OpenSTA added only the load's share of its delay (14 ps). The flop's clock-to-Q is now part of pd's input delay.

**.noise without an AC source.** The noise analysis aborts unless its input source has an AC value; the current sources carry `ac 1`.

**ngspice's per-device noise totals.** In the noise2 plot the totals of the kit's OSDI devices are mislabelled (a resistor read 9.48 mV where its own sources sum to 288 uV). The noise bench integrates the noise1 spectra itself and checks their sum against ngspice's total.

**Gate noise counted into the THz.** v(gate) converges only near 1 THz (410 against 356 uV at tt), because series resistances inside the held node move it through small capacitances without putting charge on it. The estimate counts v(gate) to 10 GHz and channel noise to 1 THz.

**Control-language traps in the noise bench.** A string comparison in `if` is silently false, `$&v[i]` prints nothing, and a vector name ending in `_1overf` is cut short. The bench uses numeric flags, copies to a scalar before printing, and reads resistor thermal noise only.
