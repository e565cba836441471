* pdn_leakage: static current of huitra_pdn, huitra_bias and huitra_phases in power-down
.include $ROOT/build/xschem/huitra_pdn.spice
.include $ROOT/build/xschem/huitra_bias.spice
.include $ROOT/build/xschem/huitra_phases.spice
.option reltol=1e-4 method=gear

* each block on its own supply source
vddp vddp 0 {vdd}
vddb vddb 0 {vdd}
vddh vddh 0 {vdd}
v12p v12p 0 {vdd12}
v12h v12h 0 {vdd12}
vref vref 0 {vdd}

* power-down: bias_en and every slot low, iref still driven
ven ren 0 0
rsen ren bias_en 500
vslot rs 0 0
rs1 rs s1 500
rs2 rs s2 500
rs3 rs s3 500
iref vref iref dc 20u

xpdn bias_en pd33 pd33b v12p vddp 0 huitra_pdn
xbias iref pd33 pd33b vbp vbn vddb 0 huitra_bias
xph s2 s3 pd33 pa pab pae pb pbb pbe v12h vddh 0 huitra_phases

* loads
xlp vbn vbp vddb vddb sg13_hv_pmos w=4u l=2u ng=1 m=1
xln vbp vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xca pa 0 cap_cmim w=4.5u l=4.5u m=1
xcab pab 0 cap_cmim w=4.5u l=4.5u m=1
xcb pb 0 cap_cmim w=4.5u l=4.5u m=1
xcbb pbb 0 cap_cmim w=4.5u l=4.5u m=1
xcae pae 0 cap_cmim w=3.65u l=3.65u m=1
xcbe pbe 0 cap_cmim w=3.65u l=3.65u m=1

.save pd33 pd33b vbp vbn pa pab pae pb pbb pbe iref i(vddp) i(vddb) i(vddh) i(v12p) i(v12h)
.tran 1n 300n

.control
* one thread a run (ngspice with OpenMP takes two unless told)
set num_threads=1
run
meas tran ipdn33 avg i(vddp) from=200n to=300n
meas tran ipdn12 avg i(v12p) from=200n to=300n
meas tran ibias33 avg i(vddb) from=200n to=300n
meas tran iph33 avg i(vddh) from=200n to=300n
meas tran iph12 avg i(v12h) from=200n to=300n
meas tran v_pd33 avg v(pd33) from=200n to=300n
meas tran v_pd33b avg v(pd33b) from=200n to=300n
meas tran v_vbp avg v(vbp) from=200n to=300n
meas tran v_vbn avg v(vbn) from=200n to=300n
meas tran v_pa avg v(pa) from=200n to=300n
meas tran v_pab avg v(pab) from=200n to=300n
meas tran v_pae avg v(pae) from=200n to=300n
meas tran v_pb avg v(pb) from=200n to=300n
meas tran v_pbb avg v(pbb) from=200n to=300n
meas tran v_pbe avg v(pbe) from=200n to=300n
meas tran v_iref avg v(iref) from=200n to=300n
let leak_pdn = -(ipdn33 + ipdn12)
let leak_bias = -ibias33
let leak_phases = -(iph33 + iph12)
let leak33 = -(ipdn33 + ibias33 + iph33)
let leak12 = -(ipdn12 + iph12)
print leak_pdn leak_bias leak_phases leak33 leak12
.endc
.end
