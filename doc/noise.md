# Noise of the double cell (estimate from .noise)

ngspice has no periodic noise analysis and its devices make no noise in a transient, so this figure is an estimate from `.noise` in fixed states, not a simulation of the clocked macro. `benches/blocks/noise.sp` builds both cells from their halves (`huitra_nmem` with `huitra_namp`, `huitra_pmem` with `huitra_pamp`, each with its own `huitra_bias`) and sets each state as `benches/loop.sp` does. In the sampling state (switch gate at io + vdd, current forced into io by an ideal source) it integrates the noise on each memory gate, which the opening switch freezes, and converts it to current with the memory device's gm at that operating point. In two transfer states one cell holds (gate kept at its sampled level through a noiseless 1 GOhm) and drives the other, which samples: the NMOS cell into the PMOS cell, and the PMOS cell into an NMOS cell of the same design, as the next macro's input cell in a chain (R2). The driving cell's devices' share of the sampling gate's noise is the driving noise that the sample keeps. One delivered sample carries four independent terms: the NMOS cell's sampled noise, its driving noise as the PMOS cell freezes it in slot 2, the PMOS cell's sampled noise, and its driving noise as the next cell freezes it at the end of slot 1. The run below is `signoff sim benches/blocks/blocks.toml noise --corner tt` (and the four other corners) on commit d959274 of /work/main, with the bench and its `[[bench]]` entry added; figures come from the schematic with the estimated wire loads. At tt the run took 6.5 s of user and 0.7 s of system CPU time (6.8 s wall, one ngspice thread, `/usr/bin/time` around the command); each corner took 7.2 to 11.1 s of CPU on a shared machine.

| At 50 uA (tone rows: averaged over the tone) | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| NMOS memory gate: noise / kT/C, uV | 356 / 203 | 320 / 183 | 397 / 225 | 386 / 222 | 331 / 185 |
| PMOS memory gate: noise / kT/C, uV | 413 / 239 | 373 / 218 | 459 / 263 | 445 / 260 | 385 / 221 |
| Ratio to kT/C, NMOS / PMOS | 1.76 / 1.73 | 1.75 / 1.71 | 1.77 / 1.74 | 1.74 / 1.71 | 1.79 / 1.75 |
| NMOS cell sampled / driving (as the PMOS cell samples it), nA rms | 72.5 / 64.7 | 69.7 / 62.2 | 72.6 / 65.6 | 67.9 / 61.6 | 75.4 / 66.5 |
| PMOS cell sampled / driving (as the next cell samples it), nA rms | 81.5 / 56.7 | 78.6 / 54.8 | 82.3 / 56.8 | 79.0 / 53.2 | 82.4 / 58.9 |
| Double cell, both sampled terms only, nA rms | 109 | 105 | 110 | 104 | 112 |
| Double cell, all four terms, nA rms | 139 | 134 | 140 | 132 | 143 |
| SNR, 20 uA tone (14.14 uA rms), all four terms, dB | 40.2 | 40.5 | 40.2 | 40.7 | 39.9 |
| SNR, 25 uA full scale (17.68 uA rms), all four terms, dB | 42.1 | 42.4 | 42.1 | 42.7 | 41.9 |
| SNR, tone / full scale, sampled terms only, dB | 42.3 / 44.2 | 42.6 / 44.5 | 42.3 / 44.2 | 42.7 / 44.7 | 42.1 / 44.0 |

The noise of one delivered sample is 95, 139 and 170 nA rms at 25, 50 and 75 uA at tt, and the tone rows average its power over the sine through a parabola in those three points. The SNR is over the whole Nyquist band: the states are 25 ns apart, far longer than any time constant, so successive samples' noise is uncorrelated and white. Without the NMOS cell's driving term (the three terms of a cell that samples, holds and is sampled once) the total at 50 uA, tt is sqrt(109.06^2 + 56.67^2) = 122.9 nA, 41.2 dB for the tone at 50 uA. The architecture's plan expected about 60 nA rms from kT/C of both memory capacitances; the estimate is 1.8 times that for the sampled terms alone and 2.2 times with the driving terms.

**Hand check at tt, 50 uA.** T = 300.15 K, kT = 1.380649e-23 x 300.15 = 4.144e-21 J. NMOS gate: C = 48.23 fF (memory device's Cgg from the operating point) + 49.65 fF (MIM 5.7 x 5.7 um: 32.49 um2 at 1.5 fF/um2 plus 22.8 um of edge at 0.04 fF/um) + 3.0 fF wire = 100.87 fF; kT/C = 4.108e-8 V2, 202.7 uV. PMOS gate: 44.85 + 24.64 (4 x 4 um) + 3.0 = 72.49 fF; kT/C = 5.717e-8 V2, 239.1 uV. Switch and dummy terminals on the gate are not in C. Times gm (203.3 and 197.1 uS): 41.2 and 47.1 nA, 62.6 nA together, which is the plan's figure. The simulated gate noise is 1.76 and 1.73 times kT/C because a regulated-cascode cell in its sampling state is more than a resistor on a capacitor. In power, relative to kT/C (NMOS / PMOS): the memory device's channel noise, 0.90 / 1.09, is gamma kT/C of a diode-connected device (noise current 4kT gamma gm over its noise bandwidth gm/4C) with gamma near one; the model's induced-gate and gate-resistance sources of the memory device add 0.41 / 0.47; the cascode adds 1.55 / 1.16, because the regulation suppresses its channel noise only where the amplifier has gain (below 100 MHz it gives 18 / 8 uV), while the memory loop's band reaches gm/2piC = 321 / 433 MHz, past the amplifier's crossover (130 to 210 MHz, `loop`); the sampling switch adds 0.17 / 0.13, its own kT/C seen through the divider of the io and gate capacitances; the amplifier adds 0.05 / 0.13 and the bias under 0.01. The sums, 3.09 and 2.99, are the squared ratios. The kT/C check of the bench, a kit poly resistor (`rppd`) on a kit MIM of the NMOS cell's size, gives 287.6 uV against 288.9 uV (0.996; 0.995 to 0.996 at every corner): the kit's resistor makes its thermal noise in `.noise`, the MIM's core makes none, and the integration is right.

**Band, and what is counted.** The noise on a gate is frozen as charge. v(gate) converges only near 1 THz (410 and 516 uV at tt), because the series resistances inside the held node (the memory device's gate resistance, the MIM's 55 mOhm, the switch's and dummy's gate, well and junction resistances) move v(gate) through capacitances at tens to hundreds of GHz, which puts no charge on the node. The estimate counts v(gate) up to 10 GHz, well past the memory loop's band and past the corner of the switch's own noise on the gate (a few GHz), and channel noise up to 1 THz, where the bench checks that the last decade adds under 1% of the estimate. Cutting at 3.2 or 32 GHz instead moves it by -3.6 and +3.5% (NMOS) and -4.6 and +5.7% (PMOS); the model's induced gate noise is quasi-static and used above the memory device's f_T, so the estimate leans high. Below 1 MHz, mostly flicker noise, is 17 uV on either gate, 0.2% of the power, counted although a cell that samples and delivers 25 ns later cancels most of its own. Every noise density of every device in every run (5088 a corner) was read: none is negative or nan, so the fully-on sampling switches (3.3 V of gate drive) give positive thermal noise with this kit. ngspice's per-device totals in the noise2 plot are mislabelled for the kit's OSDI devices, so the bench integrates the noise1 spectra itself and checks that they sum to ngspice's total. Not counted: the input source, the input, isolation and output switches and the input clamp with their capacitances, the boot drives (the switch gates are ideal sources here), the switch's turn-off, and the next macro's own sampled noise. Each cell has its own bias tree on this bench, where the macro shares one; its share is the remainder in the hand check, under 1% of the power.
