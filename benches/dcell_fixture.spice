* Huitra double cell fixture: the core alone with its own phases and bias, the
* macro benches' source network and load. A deck including it sets tslot and
* tstart, and drives node src with its input current.
* KLU: Sparse 1.3 finds no operating point for the parked core with its phases
.option klu

* supplies
vdd vdd 0 {vdd}
vphase vddph 0 {vdd}
vdd12 vdd12 0 {vdd12}
vbench bench12 0 {vdd12}
vload vddl 0 {vdd}

* park the core for the operating point, release it before the first slot
vpd pd33 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

* slots s3 and s2 at 120 MHz through kit buffers (the phases need no s1)
vs3 r3 0 pulse(0 {vdd12} {tstart} 100p 100p {tslot-100p} {3*tslot})
vs2 r2 0 pulse(0 {vdd12} {tstart+2*tslot} 100p 100p {tslot-100p} {3*tslot})
xb3 s3 r3 bench12 0 sg13g2_buf_1
xb2 s2 r2 bench12 0 sg13g2_buf_1

xphases s2 s3 pd33 pa pab pae pb pbb pbe vdd12 vddph 0 huitra_phases

* bias from a 20 uA reference
iref 0 irefn 20u
rref irefn 0 10meg
xbias irefn 0 vdd vbp vbn vdd 0 huitra_bias

* source 1 MOhm || 200 fF, current measured into in
rsrc src 0 1meg
csrc src 0 200f
vmi src in 0

xd in out pa pab pae pb pbb pbe pd33 vbp vbn vdd 0 huitra_dcell

* load: the input of a second double cell on its own supply, with copies of
* the phases and bias, into a diode at the next input level
vmo out inl 0
epa lpa 0 pa 0 1
epab lpab 0 pab 0 1
epae lpae 0 pae 0 1
epb lpb 0 pb 0 1
epbb lpbb 0 pbb 0 1
epbe lpbe 0 pbe 0 1
evbp lvbp 0 vbp 0 1
evbn lvbn 0 vbn 0 1
xload inl outl lpa lpab lpae lpb lpbb lpbe pd33 lvbp lvbn vddl 0 huitra_dcell
xsink outl outl 0 0 sg13_hv_nmos w=4u l=1u ng=1 m=1

