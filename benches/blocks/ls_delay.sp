* ls_delay: huitra_ls delay and static current
.include $ROOT/build/xschem/huitra_ls.spice
.option reltol=1e-4 method=gear

vdd vdd 0 {vdd}
vdd12 vdd12 0 {vdd12}
vsrc src 0 pulse(0 {vdd12} 5n 100p 100p 20n 40n)
rsrc src a 200

xdut a y yb vdd12 vdd 0 huitra_ls

* next stage: one inverter gate on each output
xly1 ly y 0 0 sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
xly2 ly y vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
xlyb1 lyb yb 0 0 sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1
xlyb2 lyb yb vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
* wire load
xwy y 0 cparasitic C=5f
xwyb yb 0 cparasitic C=5f

.save a y yb i(vdd) i(vdd12)
.tran 5p 45n
.meas tran y_rise trig v(a) val='vdd12/2' rise=1 targ v(y) val='vdd/2' rise=1
.meas tran y_fall trig v(a) val='vdd12/2' fall=1 targ v(y) val='vdd/2' fall=1
.meas tran yb_fall trig v(a) val='vdd12/2' rise=1 targ v(yb) val='vdd/2' fall=1
.meas tran yb_rise trig v(a) val='vdd12/2' fall=1 targ v(yb) val='vdd/2' rise=1
.meas tran idd_high avg i(vdd) from=20n to=24n
.meas tran idd12_high avg i(vdd12) from=20n to=24n
.meas tran idd_low avg i(vdd) from=40n to=44n
.meas tran idd12_low avg i(vdd12) from=40n to=44n
.meas tran qdd integ i(vdd) from=4n to=44n
.control
* one thread a run (ngspice with OpenMP takes two unless told)
set num_threads=1
run
.endc
.end
