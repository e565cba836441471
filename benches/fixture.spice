* Huitra bench fixture: source, macro, load, clock and power-down
* Each deck sets tclk, trelease, tenter, tleave and iref, and drives node src itself.
* Every deck starts from the operating point with pd high (no uic).
.include ../spice/huitra.spice

* KLU: with Sparse 1.3 the operating point of the whole macro fails in gmin
* and source stepping (each part alone converges); with KLU it converges.
* rshunt: at ss_cold and fs_cold (-20 C) the parked macro's leakages are too
* small for the solver, and gmin stepping, source stepping and the transient
* operating point all fail (singular matrix); 10 TOhm from every node to ground
* lets it converge at both corners, while 1,000 TOhm does not. It draws at
* most 0.36 pA from a 3.63 V node.
.option klu rshunt=1e13

* supplies
vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}
vbench bench12 0 {vdd12}
vload vddl 0 {vdd}

* clock, 100 ps edges through a kit buffer
vclk clkraw 0 pulse(0 {vdd12} {tclk/4} 100p 100p {tclk/2-100p} {tclk})
xclkbuf clk clkraw bench12 0 sg13g2_buf_1

* pd from a source, timed as the kit flop on clk that it stands for (34 MOS
* devices fewer in every deck): high at the start, where the operating point
* is taken; it falls on the first clk edge after trelease, rises again on the
* first after tenter and falls on the first after tleave (decks that keep it
* low set both past the end of the run). Each edge starts 0.26 ns after the
* raw clock's edge starts and lasts 80 ps, so pd crosses half the supply
* 0.30 ns after it, as the flop's output did at tt (0.29 to 0.31 ns in pdcycle
* and wakeup, whose pd fell in 63 to 75 ps from 90 to 10%; 05a3c72).
.param tpdrel={tclk/4+ceil((trelease-tclk/4)/tclk)*tclk+0.26n}
.param tpdent={tclk/4+ceil((tenter-tclk/4)/tclk)*tclk+0.26n}
.param tpdlea={tclk/4+ceil((tleave-tclk/4)/tclk)*tclk+0.26n}
vpd pd 0 pwl(0 {vdd12} {tpdrel} {vdd12} {tpdrel+80p} 0 {tpdent} 0 {tpdent+80p} {vdd12}
+ {tpdlea} {vdd12} {tpdlea+80p} 0)
* The flop that launches pd loads clk with its clock pin (sg13g2_dfrbp_1 CLK
* 2.8 to 3.0 fF, typical Liberty). Without it the first macro's clock ran
* ahead: the wakeup ring skew read 0.102 in place of 0.085 ns and the
* power-down current 1.473 in place of 1.459 uA (tt, a0cab1e); with it, 0.087
* ns and 1.460 uA (tt, 4273c30).
cpdclk clk 0 3f

* input source: 1 MOhm || 200 fF, current measured into in
rsrc src 0 1meg
csrc src 0 200f
vimeas src in 0

* reference current
irefsrc 0 irefn {iref}
rirefsrc irefn 0 10meg

xdut in out irefn clk pd ready vdd33 vdd12 0 huitra

* load: the input of a second double cell. It is not under test, so its
* phases, power-down and bias are bench-side copies of the macro's own nets
* (against its own phase generator and bias tree: memerr at tt 0.007% apart,
* 410 against 433 CPU-seconds).
vomeas out inl 0
elpa lpa 0 xdut.pa 0 1
elpab lpab 0 xdut.pab 0 1
elpae lpae 0 xdut.pae 0 1
elpb lpb 0 xdut.pb 0 1
elpbb lpbb 0 xdut.pbb 0 1
elpbe lpbe 0 xdut.pbe 0 1
elpd lpd33 0 xdut.pd33 0 1
elvbp lvbp 0 xdut.vbp 0 1
elvbn lvbn 0 xdut.vbn 0 1
xload inl outl lpa lpab lpae lpb lpbb lpbe lpd33 lvbp lvbn vddl 0 huitra_dcell
* the load's own output goes into a diode at the next input level
xloadsink outl outl 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
