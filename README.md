# Huitra

Huitra is a switched-current sample-memory hard macro for IHP SG13G2. It stores an input current of 25 to 75 uA and returns it one clock period later (25 ns at 40 MS/s), as the unit delay of a switched-current FIR filter. The memory is a double cell: an NMOS regulated-cascode cell samples the input and hands the sample to a PMOS regulated-cascode cell, which drives the output. Both cells sample through identical bootstrapped NMOS switches, so the clock feedthrough of the first cell lowers the stored current and that of the second raises it, and the two errors cancel (A High-Performance SI Memory Cell, Sections II and III).

This is the second cut. Every block exists on transistors, the core is parked by `pd33` in power-down and every bench starts from the operating point, and the double cell is drawn in Magic. The memory error is still above the specification's 0.25% at every corner but one (0.07 to 0.72% at 50 uA on the schematic), because each cell alone errs by about 4.7% and the two errors do not cancel closely enough; the error of a sample also still depends on the one before it. The results table says which rows are met; signoff/pending lists every row that is not, with its reason.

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

Every figure below comes from the schematic, simulated as transistors with the kit's models, the sequencer as kit standard cells; none comes from the extracted layout or from a model yet (the layout key of `huitra_dcell` is still empty: signoff/pending, dcell_layout). All of them were made by one whole sign-off run, RESULTS_RUN, and the tables were printed from that run's report and logs by `tclsh doc/results.tcl build/signoff/huitra signoff/huitra.limits.toml signoff/huitra.toml` (generated text, not edited by hand). "pass" and "fail" are signoff's verdicts on the row at all its corners; "listed" means the row stands in signoff/pending; mismatch_sigma is taken over 24 fixed-seed draws at tt.

RESULTS_TABLE

The double cell's own configuration (`signoff run signoff/huitra_dcell.toml`, same run), whose row is judged on the extracted cell and is printed meanwhile on the schematic:

DCELL_TABLE

## Simulation cost

CPU time of each bench at tt in the same run, as ngspice reports its analysis time (each deck prints it with `rusage`); the whole run ran the benches at five corners and `memerr` 24 more times for mismatch, eight runs at a time on 8 cores:

CPU_TABLE

CPU_SUMMARY

## Getting started

The tools that the project needs are the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, xschem, Yosys, Tcl with tcllib, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending.

On a fresh machine, the main job (the macro stores and returns its 16-sample pattern at typical and prints the error of each sample):

    make func

and the tests (the measurement scripts' own tests, then the whole sign-off run):

    make test

CI runs `.ci/run`, which installs the Debian packages the build uses and then calls `make test`.

The designers' block benches run through signoff with a configuration of their own, which takes its corners from the locked limits file: `signoff sim benches/blocks/blocks.toml BENCH --corner CORNER`, and the crossings with `--at temp=-20 --at vdd=3.63 --at vdd12=1.08` on sf_hot or `--at temp=85 --at vdd=2.97 --at vdd12=1.32` on fs_cold. The double cell alone, the bench on which the core is designed: `make dcell`.

The double cell's first layout is drawn by Magic with the kit's device generators (`make gds`, build/gds/huitra_dcell.gds); `make layout-check` runs the tie-distance rule and the kit's antenna rules, then the kit's DRC and LVS through signoff on a configuration in build/layout/ that compares it with the schematic less its estimated wire loads; `make layout-png` redraws doc/huitra_dcell_layout.png. None of them is part of `make all` or `make test`.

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
