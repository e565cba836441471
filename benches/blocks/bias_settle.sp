* bias_settle: huitra_bias released from power-down through huitra_pdn, with the cells' gate loads
.include $ROOT/build/xschem/huitra_bias.spice
.include $ROOT/build/xschem/huitra_pdn.spice
.option reltol=1e-4 method=gear

vdd vdd 0 {vdd}
vdd12 vdd12 0 {vdd12}
vddp vddp 0 {vdd}
vddl vddl 0 {vdd}
vref vref 0 {vdd}

* reference: 20 uA into iref, pin capacitance
iref vref iref dc 20u
xciref iref 0 cap_cmim w=10u l=10u m=1

* bias_en rises at 200 ns
ven ren 0 pulse(0 {vdd12} 200n 100p 100p 2u 4u)
rsen ren bias_en 500

xpdn bias_en pd33 pd33b vdd12 vddp 0 huitra_pdn
xdut iref pd33 pd33b vbp vbn vdd 0 huitra_bias

* regulating amplifier loads on vbp, W=4u L=2u each
xlp1 0 vbp vddl vddl sg13_hv_pmos w=4u l=2u ng=1 m=1
xlp2 0 vbp vddl vddl sg13_hv_pmos w=4u l=2u ng=1 m=1
xlp3 0 vbp vddl vddl sg13_hv_pmos w=4u l=2u ng=1 m=1
xlp4 0 vbp vddl vddl sg13_hv_pmos w=4u l=2u ng=1 m=1
xlp5 0 vbp vddl vddl sg13_hv_pmos w=4u l=2u ng=1 m=1
xlp6 0 vbp vddl vddl sg13_hv_pmos w=4u l=2u ng=1 m=1
xlp7 0 vbp vddl vddl sg13_hv_pmos w=4u l=2u ng=1 m=1
xlp8 0 vbp vddl vddl sg13_hv_pmos w=4u l=2u ng=1 m=1
* NMOS gate loads on vbn, W=2u L=2u each
xln1 vddl vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xln2 vddl vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xln3 vddl vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xln4 vddl vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xln5 vddl vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xln6 vddl vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xln7 vddl vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xln8 vddl vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
* wire load
xwp vbp 0 cparasitic C=20f
xwn vbn 0 cparasitic C=20f

* reference devices: unit PMOS and NMOS at the bias voltages
xrp rp vbp vddl vddl sg13_hv_pmos w=4u l=2u ng=1 m=1
vrp rp 0 1.5
xrn rn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
vrn vdd_rn rn 0
vsrn vdd_rn 0 1.5

.save vbp vbn pd33 pd33b bias_en v(vdd) v(vdd12) i(vdd) i(vrp) i(vrn) i(vddl) i(vddp)
.tran 0.1n 1.2u

.control
* one thread a run (ngspice with OpenMP takes two unless told)
set num_threads=1
run
meas tran vbp_pd avg v(vbp) from=150n to=190n
meas tran vbn_pd avg v(vbn) from=150n to=190n
meas tran idd_pd avg i(vdd) from=150n to=190n
meas tran vbp_fin avg v(vbp) from=1.1u to=1.2u
meas tran vbn_fin avg v(vbn) from=1.1u to=1.2u
meas tran idd_on avg i(vdd) from=1.1u to=1.2u
meas tran ipdn_on avg i(vddp) from=1.1u to=1.2u
meas tran iunit_p avg i(vrp) from=1.1u to=1.2u
meas tran iunit_n avg i(vrn) from=1.1u to=1.2u
let h = 0.5*v(vdd)[0]
meas tran t_pd when v(pd33)=$&h fall=1
meas tran t_pdb when v(pd33b)=$&h rise=1
let h12 = 0.5*v(vdd12)[0]
meas tran t_en when v(bias_en)=$&h12 rise=1
let ebp = abs(v(vbp)/vbp_fin - 1)
let ebn = abs(v(vbn)/vbn_fin - 1)
meas tran t_bp when ebp=1e-3 cross=LAST
meas tran t_bn when ebn=1e-3 cross=LAST
let pdn_delay = t_pd - t_en
let pdnb_delay = t_pdb - t_en
let settle_vbp = t_bp - t_pd
let settle_vbn = t_bn - t_pd
let i33_on = -idd_on
let i33_pd = -idd_pd
let pdn_static_on = -ipdn_on
let vbp_pd_from_vdd = v(vdd)[0] - vbp_pd
print pdn_delay pdnb_delay vbp_pd_from_vdd vbn_pd i33_pd vbp_fin vbn_fin i33_on pdn_static_on iunit_p iunit_n settle_vbp settle_vbn
.endc
.end
