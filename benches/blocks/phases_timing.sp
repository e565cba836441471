* phases_timing: non-overlap gaps, early falls and edges of huitra_phases at the loaded gates
.include $ROOT/build/xschem/huitra_phases.spice
.option reltol=1e-4 method=gear

vdd vdd 0 {vdd}
vdd12 vdd12 0 {vdd12}

* power-down until 5 ns, then one-hot slots s3, s1, s2 at 120 MHz after 10 ns
* idle (s1 is not an input: the request for pa is held from s3 to s2)
vpd rpd 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rpd rpd pd33 500
vs3 r3 0 pulse(0 {vdd12} 10n 100p 100p 8.233n 25n)
vs1 r1 0 pulse(0 {vdd12} 18.333n 100p 100p 8.233n 25n)
vs2 r2 0 pulse(0 {vdd12} 26.667n 100p 100p 8.233n 25n)
rs3 r3 s3 500
rs1 r1 s1 500
rs2 r2 s2 500

xdut s2 s3 pd33 pa pab pae pb pbb pbe vdd12 vdd 0 huitra_phases

* switch gate loads
xca pa 0 cap_cmim w=4.5u l=4.5u m=1
xcab pab 0 cap_cmim w=4.5u l=4.5u m=1
xcb pb 0 cap_cmim w=4.5u l=4.5u m=1
xcbb pbb 0 cap_cmim w=4.5u l=4.5u m=1
xcae pae 0 cap_cmim w=3.65u l=3.65u m=1
xcbe pbe 0 cap_cmim w=3.65u l=3.65u m=1

.save s1 s2 s3 pa pab pae pb pbb pbe v(vdd) i(vdd) i(vdd12)
.tran 5p 85n

.control
* one thread a run (ngspice with OpenMP takes two unless told)
set num_threads=1
run
let h = 0.5*v(vdd)[0]
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
* second period: s3 rises at 35 ns, s1 at 43.3 ns, s2 at 51.7 ns, s3 again at 60 ns
meas tran pa_fall when v(pa)=$&h fall=1 td=45n
meas tran pab_rise when v(pab)=$&h rise=1 td=45n
meas tran pae_fall when v(pae)=$&h fall=1 td=45n
meas tran pb_rise when v(pb)=$&h rise=1 td=45n
meas tran pbb_fall when v(pbb)=$&h fall=1 td=45n
meas tran pb_fall when v(pb)=$&h fall=1 td=55n
meas tran pbb_rise when v(pbb)=$&h rise=1 td=55n
meas tran pbe_fall when v(pbe)=$&h fall=1 td=55n
meas tran pa_rise when v(pa)=$&h rise=1 td=55n
meas tran pab_fall when v(pab)=$&h fall=1 td=55n
meas tran pae_rise when v(pae)=$&h rise=1 td=55n
meas tran pae_fall3 when v(pae)=$&h fall=1 td=70n
meas tran pbe_rise when v(pbe)=$&h rise=1 td=45n
meas tran pa_tf trig v(pa) val=$&hi fall=1 td=45n targ v(pa) val=$&lo fall=1 td=45n
meas tran pa_tr trig v(pa) val=$&lo rise=1 td=55n targ v(pa) val=$&hi rise=1 td=55n
meas tran pb_tf trig v(pb) val=$&hi fall=1 td=55n targ v(pb) val=$&lo fall=1 td=55n
meas tran pb_tr trig v(pb) val=$&lo rise=1 td=45n targ v(pb) val=$&hi rise=1 td=45n
meas tran pab_tr trig v(pab) val=$&lo rise=1 td=45n targ v(pab) val=$&hi rise=1 td=45n
meas tran pbb_tf trig v(pbb) val=$&hi fall=1 td=45n targ v(pbb) val=$&lo fall=1 td=45n
meas tran pae_tf trig v(pae) val=$&hi fall=1 td=45n targ v(pae) val=$&lo fall=1 td=45n
meas tran pbe_tf trig v(pbe) val=$&hi fall=1 td=55n targ v(pbe) val=$&lo fall=1 td=55n
meas tran idd avg i(vdd) from=35n to=60n
meas tran idd12 avg i(vdd12) from=35n to=60n
meas tran idd_idle avg i(vdd) from=5n to=9n

* lowest level of pa and pae across each hand-over from slot 3 to slot 1
* (s1 rises at 18.33, 43.33 and 68.33 ns), from 3 ns before to 5 ns after it
meas tran pa_min1 min v(pa) from=15.33n to=23.33n
meas tran pa_min2 min v(pa) from=40.33n to=48.33n
meas tran pa_min3 min v(pa) from=65.33n to=73.33n
meas tran pae_min1 min v(pae) from=15.33n to=23.33n
meas tran pae_min2 min v(pae) from=40.33n to=48.33n
meas tran pae_min3 min v(pae) from=65.33n to=73.33n
let pa_low = min(min(pa_min1, pa_min2), pa_min3) / v(vdd)[0]
let pae_low = min(min(pae_min1, pae_min2), pae_min3) / v(vdd)[0]

* a switch conducts while pa is high or pab is low
let a_off = max(pa_fall, pab_rise)
let b_on = min(pb_rise, pbb_fall)
let b_off = max(pb_fall, pbb_rise)
let a_on = min(pa_rise, pab_fall)
let gap_ab = b_on - a_off
let gap_ba = a_on - b_off
let early_a = pa_fall - pae_fall
let early_b = pb_fall - pbe_fall
let lag_ae = pae_rise - pa_rise
let lag_be = pbe_rise - pb_rise
let b_window = pbe_fall - b_on
let a_window = pae_fall3 - a_on
let i33 = -idd
let i33_idle = -idd_idle
print pa_low pae_low gap_ab gap_ba early_a early_b lag_ae lag_be a_window b_window i33 i33_idle
.endc
.end
