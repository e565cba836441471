* Huitra wakeup: pd released at a known edge; two macros on clocks 100 ps apart
.param tclk=8.3333n trelease=12.5n tenter=1 tleave=2 iref=20u iin=50u
.include fixture.spice
iin 0 src dc {iin}

* second macro: clock 100 ps later, same pd, own source and a diode load
vclk2 clk2raw 0 pulse(0 {vdd12} {tclk/4+100p} 100p 100p {tclk/2-100p} {tclk})
xclkbuf2 clk2 clk2raw bench12 0 sg13g2_buf_1
iin2 0 src2 dc {iin}
rsrc2 src2 0 1meg
csrc2 src2 0 200f
irefsrc2 0 iref2 {iref}
rirefsrc2 iref2 0 10meg
vdd33b vdd33b 0 {vdd}
vdd12b vdd12b 0 {vdd12}
xdut2 src2 out2 iref2 clk2 pd ready2 vdd33b vdd12b 0 huitra
xsink2 out2 out2 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1

.option reltol=1e-4 method=gear
.control
save vimeas#branch vomeas#branch xdut.pae lpae ready pd in xdut.s3 xdut2.s3
tran 0.1n 550n
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt vimeas#branch vomeas#branch v(xdut.pae) v(lpae) v(ready) v(pd) v(in) v(xdut.s3) v(xdut2.s3)
* CPU time (analysis time) and time points of the run, for the cost table
rusage time tranpoints
.endc
.end
