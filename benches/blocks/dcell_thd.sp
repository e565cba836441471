* dcell_thd: the double cell with its real phases and bias, thd's tone
.include $ROOT/build/xschem/huitra_phases.spice
.include $ROOT/build/xschem/huitra_bias.spice
.include $ROOT/build/xschem/huitra_dcell.spice
.option reltol=1e-4 method=gear

.param tclk=8.3333n
vdd33 vdd33 0 {vdd}
vdd12 vdd12 0 {vdd12}
vload vddl 0 {vdd}

* slots: s3, s1, s2 from 2.13 ns on, one clk period each
vs3 s3 0 pulse(0 {vdd12} {tclk/4} 100p 100p {tclk-100p} {3*tclk})
vs1 s1 0 pulse(0 {vdd12} {tclk/4+tclk} 100p 100p {tclk-100p} {3*tclk})
vs2 s2 0 pulse(0 {vdd12} {tclk/4+2*tclk} 100p 100p {tclk-100p} {3*tclk})

.subckt core in out iref s1 s2 s3 vdd33 vdd12 vss
xphases s2 s3 vss pa pab pae pb pbb pbe vdd12 vdd33 vss huitra_phases
xbias iref vss vdd33 vbp vbn vdd33 vss huitra_bias
xcore in out pa pab pae pb pbb pbe vss vbp vbn vdd33 vss huitra_dcell
.ends

* source, 1 MOhm || 200 fF; the pattern steps in the middle of slot 2
rsrc src 0 1meg
csrc src 0 200f
vimeas src in 0
iin 0 src sin(50u 20u 0.9375meg)
irefsrc 0 iref 20u
xdut in out iref s1 s2 s3 vdd33 vdd12 0 core

* load
vomeas out inl 0
irefl 0 irefl 20u
xload inl outl irefl s1 s2 s3 vddl vdd12 0 core
xloadsink outl outl 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1
vready ready 0 {vdd12}

.control
* one thread a run (ngspice with OpenMP takes two unless told)
set num_threads=1
save vimeas#branch vomeas#branch xdut.pae xload.pae vdd33#branch ready
tran 0.1n 3.45u uic
set wr_singlescale
set wr_vecnames
wrdata dcell_thd.txt vimeas#branch vomeas#branch v(xdut.pae) v(xload.pae) v(ready) vdd33#branch
.endc
.end
