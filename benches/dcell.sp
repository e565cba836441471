Huitra dcell: the double cell alone, 50 uA error and memory gate dips at 25, 50 and 75 uA
* and the errors after a full-scale step each way (25 uA after 75 uA is func's worst case),
* the error's second difference and each memory gate's step after its own sample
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
save i(vmi) i(vmo) i(vdd) v(vdd) v(pae) v(pb) v(pa) v(pbe) v(xd.ngate) v(xd.pgate)
save v(xd.nio) v(xd.pio)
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
let errs_ua = vector(5)
let iins = vector(5)
let iouts = vector(5)
let ngates = vector(5)
let pgates = vector(5)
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
  let errs_ua[n] = 1e6*(iout - iin)
  let iins[n] = iin
  let iouts[n] = iout
  * the NMOS gate while it tracks the sample, the PMOS gate while it delivers it
  let gn = -99
  let gp = -99
  meas tran gn find v(xd.ngate) at=$&t1
  meas tran gp find v(xd.pgate) at=$&t2
  if gn < -90 | gp < -90
    echo "Error: memory gate levels of sample $&k not found"
    let fails = fails + 1
  end
  let ngates[n] = gn
  let pgates[n] = gp
  let n = n + 1
end

* second difference of the error in uA over 25, 50 and 75 uA (samples 13, 10, 16)
let error_second_diff_ua = errs_ua[1] - 2*errs_ua[0] + errs_ua[2]

* gm of each cell at 50 uA: slope at the middle point of the parabola through
* its three settled (gate, current) points at 25, 50 and 75 uA.  The chord
* from 25 to 75 uA alone reads about 4% low; the parabola agrees with the kit
* device's own gm within 0.4% (@gm of each memory device in a scratch copy of
* this deck on the schematic at tt, commit f8ddaec).
let h1 = ngates[0] - ngates[1]
let h2 = ngates[2] - ngates[0]
let s1 = (iins[0] - iins[1])/h1
let s2 = (iins[2] - iins[0])/h2
let gm_ncell = (s1*h2 + s2*h1)/(h1 + h2)
let h1 = pgates[0] - pgates[1]
let h2 = pgates[2] - pgates[0]
let s1 = (iouts[0] - iouts[1])/h1
let s2 = (iouts[2] - iouts[0])/h2
let gm_pcell = -(s1*h2 + s2*h1)/(h1 + h2)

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

* memory gate step after each cell's own sample, 50 uA (sample 10).  Each
* held gate is read at two instants.  From: where its io is let go of the
* sampled level, that is where pa falls for the NMOS cell (nio leaves the
* input) and pb falls for the PMOS cell (pio leaves nio); the early phase
* (pae, pbe) has opened the switch before that.  To: 1 ns before the held
* current is used, where pbe falls (the PMOS cell takes it) and where pae
* falls next (the output is read).  In between, io drifts in the non-overlap
* gap, moves by the level gap at the hand-over and settles, and the held cell
* does not switch, so the step is what io leaves on its gate.  The dip of the
* cell that samples at that hand-over is on the other gate, and the held cell
* tracks again only after the second instant.
* A switch gate or dummy drive still moving at the first instant adds its
* kick.  On the extraction at tt (scratch copy of this deck, commit f8ddaec)
* nsg is still at 2.1 V and psg at 3.5 V there and both dummies switch about
* 1 ns later, which is most of the step.  On the schematic psg still settles
* by -0.12 V in the PMOS cell's window, about -0.5 mV of its -0.61 mV at tt
* through the switch's 0.35 fF from gate to memory gate.
let tpaf = -1
let tpbe = -1
let tpbf = -1
let t0 = tfall[10]
meas tran tpaf when v(pa)=vh fall=1 from=$&t0
meas tran tpbe when v(pbe)=vh fall=1 from=$&tpaf
meas tran tpbf when v(pb)=vh fall=1 from=$&tpbe
if tpaf < 0 | tpbe < 0 | tpbf < 0
  echo "Error: hand-over after sample 10 not found"
  let fails = fails + 1
end
let ta = tpaf
let tb = tpbe - 1n
let hold0 = -99
let hold1 = -99
let level0 = -99
let level1 = -99
meas tran hold0 find v(xd.ngate) at=$&ta
meas tran hold1 find v(xd.ngate) at=$&tb
meas tran level0 find v(xd.nio) at=$&ta
meas tran level1 find v(xd.nio) at=$&tb
if hold0 < -90 | hold1 < -90 | level0 < -90 | level1 < -90
  echo "Error: NMOS gate step after sample 10 not found"
  let fails = fails + 1
end
let gate_step_ncell_mv = 1000*(hold1 - hold0)
let io_step_ncell_v = level1 - level0
let ta = tpbf
let tb = tfall[11] - 1n
let hold0 = -99
let hold1 = -99
let level0 = -99
let level1 = -99
meas tran hold0 find v(xd.pgate) at=$&ta
meas tran hold1 find v(xd.pgate) at=$&tb
meas tran level0 find v(xd.pio) at=$&ta
meas tran level1 find v(xd.pio) at=$&tb
if hold0 < -90 | hold1 < -90 | level0 < -90 | level1 < -90
  echo "Error: PMOS gate step after sample 10 not found"
  let fails = fails + 1
end
let gate_step_pcell_mv = 1000*(hold1 - hold0)
let io_step_pcell_v = level1 - level0

* as a change of the cell's current in % of 50 uA, positive where it raises
* the delivered current (a PMOS gate that falls)
let gate_step_ncell_pct = 100*gm_ncell*gate_step_ncell_mv*1e-3/50u
let gate_step_pcell_pct = -100*gm_pcell*gate_step_pcell_mv*1e-3/50u
let gm_ncell_us = 1e6*gm_ncell
let gm_pcell_us = 1e6*gm_pcell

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
echo "error_second_diff_ua = $&error_second_diff_ua"
echo "gm_ncell_us = $&gm_ncell_us"
echo "gm_pcell_us = $&gm_pcell_us"
echo "io_step_ncell_v = $&io_step_ncell_v"
echo "io_step_pcell_v = $&io_step_pcell_v"
echo "gate_step_ncell_mv = $&gate_step_ncell_mv"
echo "gate_step_ncell_pct = $&gate_step_ncell_pct"
echo "gate_step_pcell_mv = $&gate_step_pcell_mv"
echo "gate_step_pcell_pct = $&gate_step_pcell_pct"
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
