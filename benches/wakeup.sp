* Huitra wakeup: pd released at a known edge; a macro and a second macro's
* sequencer on clocks 100 ps apart
.param tclk=8.3333n trelease=12.5n tenter=1 tleave=2 iref=20u iin=50u
.include fixture.spice
iin 0 src dc {iin}

* second macro's sequencer: clock 100 ps later, same pd, own supplies. The
* second macro serves only the row wakeup_same_edge, which reads its slot 3
* (the ring's start); that comes from its sequencer alone, as nothing in the
* macro's analog part feeds the sequencer back, so the rest of the macro
* (188 MOS devices and a diode load) is left out. In the macro s3 drives the
* phase generator's slot 3 shifter, so the same shifter loads it here and
* the flop's delay, which the skew compares, is the macro's.
vclk2 clk2raw 0 pulse(0 {vdd12} {tclk/4+100p} 100p 100p {tclk/2-100p} {tclk})
xclkbuf2 clk2 clk2raw bench12 0 sg13g2_buf_1
vdd33b vdd33b 0 {vdd}
vdd12b vdd12b 0 {vdd12}
xseq2 clk2 pd bias_en2 s1_2 s2_2 s3_2 ready2 vdd12b 0 huitra_seq
xls3_2 s3_2 h3_2 h3b_2 vdd12b vdd33b 0 huitra_ls

.option reltol=1e-4 method=gear
.control
* one thread a run (ngspice with OpenMP takes two unless told)
set num_threads=1
save vimeas#branch vomeas#branch xdut.pae lpae ready pd in xdut.s3 s3_2
tran 0.1n 550n
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt vimeas#branch vomeas#branch v(xdut.pae) v(lpae) v(ready) v(pd) v(in) v(xdut.s3) v(s3_2)
* CPU time (analysis time) and time points of the run, for the cost table
rusage time tranpoints
.endc
.end
