# Records of the real-number model

The records that are too long for the transistors run on the model (`rtl/huitra_model.sv`), with the parameters that the `model` bench fits to the double cell at tt. Both were made on commit 563b244 by `make linearity` and `make fft` (the second as `tclsh benches/model_records.tcl fft build/signoff/huitra.sim.model/spec/model/tt/model.params build/records`, once the first had left the fit); the fit is the schematic's, with e0 = 0.222 uA, g = 0.975% and f = -21.7 /A.

| Record | Figure | Limit | Result |
|---|---|---|---|
| Linearity: 101 inputs from 25 to 75 uA in 0.5 uA steps | largest error 0.603% of the input (at 75 uA); -0.16% at 25 uA, 0.43% at 50 uA | 0.25% | missed |
| FFT: 4,096 samples of 0.9375 MHz, 20 uA on 50 uA, 40 MS/s (96 cycles) | THD -73.4 dBc, SFDR 73.4 dB | THD at most -50 dBc | met |

![Memory error against input, model and transistors](model_linearity.png)

The linearity record misses for the same reason as the macro's memory error: the double cell's error at tt rises from -0.16% at 25 uA to 0.59% at 75 uA (the five transistor points on the plot), and the model follows them within 0.04% of the input. The model's THD is 14 dB better than the transistors' at tt (-58.9 dBc, `thd`, whole run ddbbc54), because the model holds only the static error of each level: its parabola gives a second harmonic alone, while the transistors' record also carries each sample's dependence on the one before and the error's bend beyond a parabola. The model's spectrum is therefore a floor, not a prediction of the macro's THD; the plot below sets the transistors' 128-sample spectrum (`thd` at tt in the whole run on f8ddaec, -58.89 dBc, drawn by `tclsh doc/plots/thd_spectrum.tcl RUN_FOLDER 3.3 1.2 build/records/spectrum_transistors.txt` and `doc/plots/spectrum.gp`) beside the model's 4,096 (make fft on 563b244; the model's bins below -160 dBc, its arithmetic's floor, are left out).

![THD spectrum, transistors and model](thd_spectrum.png)
