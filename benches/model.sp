Huitra model: the double cell's error at held input levels, for the real-number model
* Run by benches/model.tcl, which puts the corner's header, the cells and a
* .param line with i0 to i3 (the levels), tstop and nsamples above this deck.
* After eight periods at 50 uA from the parked state, each level is held for
* three periods and its last sample is read: samples 10, 13, 16 and 19
* (periods 8 to 10 at i0, 11 to 13 at i1, 14 to 16 at i2, 17 to 19 at i3).
* The core settles from power-down over about eight periods: at 50 uA and tt
* the error reads 0.161% as sample 3, 0.400% as sample 5 and 0.455% from
* sample 8 on. After a level step it settles within a period or two.
.option reltol=1e-4 method=gear
.param tslot=8.3333n tstart=2n
.include $ROOT/benches/dcell_fixture.spice

* levels change as slot 3 starts, while the NMOS cell begins to track
iin 0 src pwl(0 50u 202n 50u 202.2n {i0} 277n {i0} 277.2n {i1} 352n {i1} 352.2n {i2}
+ 427n {i2} 427.2n {i3})

.csparam tstop={tstop}
.csparam nsamples={nsamples}

.control
set noaskquit
set num_threads=1
save i(vmi) i(vmo) v(vdd) v(pae)
tran 20p $&tstop
let vh = 0.5*v(vdd)[0]
let fails = 0

* sample k is read 1 ns before pae falls in period k, and comes back
* 1 ns before pae falls one period later
let n = 0
while n < nsamples
  let k = 10 + 3*n
  let kin = k + 1
  let kout = k + 2
  let tin = -1
  let tout = -1
  meas tran tin when v(pae)=vh fall=$&kin
  meas tran tout when v(pae)=vh fall=$&kout
  if tin < 0 | tout < 0
    echo "Error: pae falls of sample $&k not found"
    let fails = fails + 1
  end
  let t1 = tin - 1n
  let t2 = tout - 1n
  let x = 0
  let y = 0
  meas tran x find i(vmi) at=$&t1
  meas tran y find i(vmo) at=$&t2
  if abs(x) < 1n | abs(y) < 1n
    echo "Error: currents of sample $&k not found"
    let fails = fails + 1
  end
  echo "x_$&n = $&x"
  echo "y_$&n = $&y"
  let n = n + 1
end

if fails > 0
  echo "Error: $&fails measures failed"
  quit 1
end
rusage time tranpoints
quit 0
.endc
.end
