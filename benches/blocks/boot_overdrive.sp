Huitra sampling switches: least overdrive under the bootstrapped drive
.option reltol=1e-4 method=gear
* KLU and a 10 TOhm shunt on every node, as in the macro fixture: the
* operating point of two running double cells fails without them at tt
.option klu rshunt=1e13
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

* phases
Vpa  pa  0 pulse(0 {vdd} 0 100p 100p 16.07n 25n)
Vpab pab 0 pulse({vdd} 0 0 100p 100p 16.07n 25n)
Vpae pae 0 pulse(0 {vdd} 0 100p 100p 15.57n 25n)
Vpb  pb  0 pulse(0 {vdd} 16.77n 100p 100p 7.53n 25n)
Vpbb pbb 0 pulse({vdd} 0 16.77n 100p 100p 7.53n 25n)
Vpbe pbe 0 pulse(0 {vdd} 16.77n 100p 100p 7.03n 25n)
Vpd pd33 0 0

* 25 uA for four periods, then 75 uA
Iin 0 src pwl(0 25u 100n 25u 100.2n 75u)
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
save v(xd1.nsg) v(xd1.nio) v(xd1.psg) v(xd1.pio) @n.xd1.xn.xmem.xms.nsg13_hv_nmos[vth] @n.xd1.xp.xmem.xms.nsg13_hv_nmos[vth]
tran 10p 200n
let vovn = v(xd1.nsg) - v(xd1.nio) - @n.xd1.xn.xmem.xms.nsg13_hv_nmos[vth]
let vovp = v(xd1.psg) - v(xd1.pio) - @n.xd1.xp.xmem.xms.nsg13_hv_nmos[vth]
let fails = 0
* windows: 1 ns after the switch closes until just before its early phase falls
foreach level 25 75
  let least_n = 99
  let least_p = 99
  if $level = 25
    let k = 2
  else
    let k = 6
  end
  let kend = k + 2
  while k < kend
    let t1 = k*25n + 1.1n
    let t2 = k*25n + 15.6n
    let t3 = k*25n + 17.9n
    let t4 = k*25n + 23.8n
    let on = -99
    let op = -99
    meas tran on min vovn from=$&t1 to=$&t2
    meas tran op min vovp from=$&t3 to=$&t4
    if on < -90 | op < -90
      echo "Error: overdrive not measured in period $&k"
      let fails = fails + 1
    end
    if on < least_n
      let least_n = on
    end
    if op < least_p
      let least_p = op
    end
    let k = k + 1
  end
  echo "vov_nswitch_{$level}u_v = $&least_n"
  echo "vov_pswitch_{$level}u_v = $&least_p"
end
.endc
.end
