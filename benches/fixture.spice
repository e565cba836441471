* Huitra bench fixture: source, macro, load, clock and power-down
* Each deck sets tclk, trelease and iref, and drives node src itself.
.include ../spice/huitra.spice

* supplies
vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}
vbench bench12 0 {vdd12}
vload vddl 0 {vdd}
vloadlogic vdd12l 0 {vdd12}

* clock, 100 ps edges through a kit buffer
vclk clkraw 0 pulse(0 {vdd12} {tclk/4} 100p 100p {tclk/2-100p} {tclk})
xclkbuf clk clkraw bench12 0 sg13g2_buf_1

* pd from a kit flop on clk; reset makes Q_N, and so pd, high at the start
vrst rstb 0 pwl(0 0 1n 0 1.1n {vdd12})
vrelease release 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd12})
xpdflop pdq pd clk release rstb bench12 0 sg13g2_dfrbp_1

* input source: 1 MOhm || 200 fF, current measured into in
rsrc src 0 1meg
csrc src 0 200f
vimeas src in 0

* reference current
irefsrc 0 irefn {iref}
rirefsrc irefn 0 10meg

xdut in out irefn clk pd ready vdd33 vdd12 0 huitra

* load: the input of a second double cell with its own phases and bias,
* driven from the macro's slots
vomeas out inl 0
eslot1 ls1 0 xdut.s1 0 1
eslot2 ls2 0 xdut.s2 0 1
eslot3 ls3 0 xdut.s3 0 1
xloadphases ls1 ls2 ls3 lpa lpab lpae lpb lpbb lpbe vdd12l vddl 0 huitra_phases
irefload 0 irefl {iref}
xloadbias irefl 0 vddl lvbp lvbn vddl 0 huitra_bias
xload inl outl lpa lpab lpae lpb lpbb lpbe 0 lvbp lvbn vddl 0 huitra_dcell
* the load's own output goes into a diode at the next input level
xloadsink outl outl 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
