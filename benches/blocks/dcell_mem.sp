Huitra double cell: stored and returned current into a second double cell
.option reltol=1e-4 method=gear
.include $ROOT/build/xschem/huitra_dcell.spice

Vdd vdd 0 {vdd}
* the corner's 1.2 V supply: nothing here runs from it, but a corner that
* does not set it stops the deck
Vdd12 vdd12 0 {vdd12}

* reference
Ibp vbp 0 20u
XRP vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
Ibn vdd vbn 20u
XRN vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* phases, 40 MS/s: pa in slots 3 and 1, pb in slot 2, early copies 0.5 ns ahead
Vpa  pa  0 pulse(0 {vdd} 0 100p 100p 16.07n 25n)
Vpab pab 0 pulse({vdd} 0 0 100p 100p 16.07n 25n)
Vpae pae 0 pulse(0 {vdd} 0 100p 100p 15.57n 25n)
Vpb  pb  0 pulse(0 {vdd} 16.77n 100p 100p 7.53n 25n)
Vpbb pbb 0 pulse({vdd} 0 16.77n 100p 100p 7.53n 25n)
Vpbe pbe 0 pulse(0 {vdd} 16.77n 100p 100p 7.03n 25n)
Vpd pd33 0 0

* input: 50 uA for three periods, then full-scale steps
Iin 0 src pwl(0 50u 75n 50u 75.2n 25u 100n 25u 100.2n 75u 125n 75u 125.2n 25u 150n 25u 150.2n 75u 175n 75u 175.2n 50u)
Rsrc src 0 1meg
Csrc src 0 200f
Vmi src in 0

xd1 in out pa pab pae pb pbb pbe pd33 vbp vbn vdd 0 huitra_dcell
Vmo out in2 0
xd2 in2 out2 pa pab pae pb pbb pbe pd33 vbp vbn vdd 0 huitra_dcell
Vout2 out2 0 1.1

.control
* one thread a run (ngspice with OpenMP takes two unless told)
set num_threads=1
set noaskquit
save i(vmi) i(vmo) i(vdd) v(in) v(out) v(xd1.nio) v(xd1.pio) v(xd1.nsg) v(xd1.psg) v(xd1.ncg) v(xd1.nxs) v(xd1.pcg) v(xd1.pxs) v(xd1.ngate) v(xd1.pgate) @n.xd1.xn.xmem.xm1.nsg13_hv_nmos[ids] @n.xd1.xp.xmem.xm1.nsg13_hv_pmos[ids]
tran 10p 225n
let fails = 0
let k = 0
let worst = 0
* sample of period k taken as pae falls, returned in slot 1 of period k+1
while k < 8
  let t1 = k*25n + 15.6n
  let t2 = t1 + 25n
  meas tran iin find i(vmi) at=$&t1
  meas tran iout find i(vmo) at=$&t2
  let err = 100*(iout - iin)/iin
  let iinu = iin*1e6
  echo "period $&k: in $&iinu uA, error_pct = $&err"
  if k >= 1
    if abs(err) > worst
      let worst = abs(err)
    end
  end
  let k = k + 1
end
echo "worst_error_pct = $&worst"

* each cell alone, period 2 (50 uA): held current after its switch opens against before
let idn = abs(@n.xd1.xn.xmem.xm1.nsg13_hv_nmos[ids])
let idp = abs(@n.xd1.xp.xmem.xm1.nsg13_hv_pmos[ids])
let nb = -1
let na = -1
let pb = -1
let pa = -1
meas tran nb find idn at=65.6n
meas tran na avg idn from=70n to=74n
meas tran pb find idp at=73.55n
meas tran pa avg idp from=76n to=90n
if nb < 0 | na < 0 | pb < 0 | pa < 0
  echo "Error: cell currents not measured"
end
let ftn = 100*(na - nb)/nb
let ftp = 100*(pa - pb)/pb
echo "feedthrough_ncell_pct = $&ftn"
echo "feedthrough_pcell_pct = $&ftp"
meas tran idd avg i(vdd) from=100n to=200n
let idd_ua = -idd*1e6
echo "idd33_ua = $&idd_ua"
.endc
.end
