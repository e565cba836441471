Huitra dcell: the double cell alone, 50 uA error and memory gate dips at 25, 50 and 75 uA
* and the errors after a full-scale step each way (25 uA after 75 uA is func's worst case)
.option reltol=1e-4 method=gear
.param tslot=8.3333n tstart=2n
.include dcell_fixture.spice

* 50 uA for periods 0 to 11, 25 uA for 12 to 14, 75 uA for 15 to 17, 25 uA
* for 18 (a full-scale step down, func's worst case; period 15 is the step up).
* The core settles from power-down over about eight periods (at 50 uA and tt
* 0.161% as sample 3, 0.455% from sample 8 on), so nothing is read before
* sample 10.
iin 0 src pwl(0 50u 302n 50u 302.2n 25u 377n 25u 377.2n 75u 452n 75u 452.2n 25u)

.control
set noaskquit
set num_threads=1
save i(vmi) i(vmo) i(vdd) v(vdd) v(pae) v(pb) v(pa) v(xd.ngate) v(xd.pgate)
tran 20p 498n
let vh = 0.5*v(vdd)[0]
let fails = 0

* sample k is read 1 ns before pae falls in period k, and comes back
* 1 ns before pae falls one period later
let tfall = vector(20)
let k = 0
while k < 20
  let tf = -1
  let kk = k + 1
  meas tran tf when v(pae)=vh fall=$&kk
  if tf < 0
    echo "Error: pae fall $&kk not found"
    let fails = fails + 1
  end
  let tfall[k] = tf
  let k = k + 1
end

* error of the sample taken in period k and delivered in period k+1
* (10: 50 uA, 13: 25 uA after 25, 16: 75 uA after 75, 15: 75 uA after 25,
* 18: 25 uA after 75)
let errs = vector(5)
let which = vector(5)
let which[0] = 10
let which[1] = 13
let which[2] = 16
let which[3] = 15
let which[4] = 18
let n = 0
while n < 5
  let k = which[n]
  let t1 = tfall[k] - 1n
  let t2 = tfall[k+1] - 1n
  let iin = 0
  let iout = 0
  meas tran iin find i(vmi) at=$&t1
  meas tran iout find i(vmo) at=$&t2
  if abs(iin) < 1n | abs(iout) < 1n
    echo "Error: currents of sample $&k not found"
    let fails = fails + 1
  end
  let errs[n] = 100*(iout - iin)/iin
  let n = n + 1
end

* memory gate dips: the NMOS gate as slot 3 starts (pa rises), the PMOS gate
* as slot 2 starts (pb rises), against the level 0.2 ns before
let dipn = vector(3)
let dipp = vector(3)
let which[0] = 14
let which[1] = 11
let which[2] = 17
let n = 0
while n < 3
  let k = which[n]
  let kk = k + 1
  let tpa = -1
  let tpb = -1
  meas tran tpa when v(pa)=vh rise=$&kk
  meas tran tpb when v(pb)=vh rise=$&kk
  if tpa < 0 | tpb < 0
    echo "Error: hand-over $&k not found"
    let fails = fails + 1
  end
  let ta = tpa - 0.2n
  let tb = tpa + 5n
  * a failed meas keeps the value it had, so each starts from -99 and is checked
  let g0 = -99
  let glo = -99
  let ghi = -99
  meas tran g0 find v(xd.ngate) at=$&ta
  meas tran glo min v(xd.ngate) from=$&ta to=$&tb
  meas tran ghi max v(xd.ngate) from=$&ta to=$&tb
  if g0 < -90 | glo < -90 | ghi < -90
    echo "Error: NMOS gate levels at hand-over $&k not found"
    let fails = fails + 1
  end
  let dipn[n] = 1000*max(g0 - glo, ghi - g0)
  let ta = tpb - 0.2n
  let tb = tpb + 5n
  let g0 = -99
  let glo = -99
  let ghi = -99
  meas tran g0 find v(xd.pgate) at=$&ta
  meas tran glo min v(xd.pgate) from=$&ta to=$&tb
  meas tran ghi max v(xd.pgate) from=$&ta to=$&tb
  if g0 < -90 | glo < -90 | ghi < -90
    echo "Error: PMOS gate levels at hand-over $&k not found"
    let fails = fails + 1
  end
  let dipp[n] = 1000*max(g0 - glo, ghi - g0)
  let n = n + 1
end

let a = errs[0]
let error_pct = abs(a)
let b = errs[1]
let c = errs[2]
echo "error_signed_pct = $&a"
echo "error_pct = $&error_pct"
echo "error_25ua_pct = $&b"
echo "error_75ua_pct = $&c"
let d = errs[3]
let e = errs[4]
echo "error_75ua_after_25ua_pct = $&d"
echo "error_25ua_after_75ua_pct = $&e"
let d25 = dipn[0]
let d50 = dipn[1]
let d75 = dipn[2]
echo "dip_ncell_25ua_mv = $&d25"
echo "dip_ncell_50ua_mv = $&d50"
echo "dip_ncell_75ua_mv = $&d75"
let d25 = dipp[0]
let d50 = dipp[1]
let d75 = dipp[2]
echo "dip_pcell_25ua_mv = $&d25"
echo "dip_pcell_50ua_mv = $&d50"
echo "dip_pcell_75ua_mv = $&d75"
let t1 = tfall[11]
let t2 = tfall[10]
meas tran idd avg i(vdd) from=$&t2 to=$&t1
let idd_ua = -idd*1e6
echo "idd_cell_bias_ua = $&idd_ua"
if fails > 0
  echo "Error: $&fails measures failed"
  quit 1
end
* CPU time (analysis time) and time points of the run, for the cost table
rusage time tranpoints
.endc
.end
