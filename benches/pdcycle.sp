* Huitra pdcycle: power-down entered while running and left again. pd falls
* after 12.5 ns, rises again after 320 ns (after ready, while running) and falls
* after 530 ns; the post script takes ready's fall, the parked core and the
* time from the second release to a settled output. The deck prints both
* supplies averaged from 100 to 200 ns after pd rises: a node whose parked
* level depends on the state that power-down was entered from draws current
* there, which pdown, starting from the parked operating point, cannot see.
.param tclk=8.3333n trelease=12.5n tenter=320n tleave=530n iref=20u iin=50u
.include fixture.spice
iin 0 src dc {iin}
.option reltol=1e-4 method=gear
.control
* one thread a run (ngspice with OpenMP takes two unless told)
set num_threads=1
save vdd33#branch vdd12#branch vimeas#branch vomeas#branch xdut.pae lpae ready pd in xdut.xcore.ngate xdut.xcore.pgate xdut.xcore.nio xdut.xcore.pio
tran 0.1n 970n
* pd starts to rise at 327.34 ns (the first clk edge after tenter plus 0.26 ns,
* fixture.spice); the window runs from 100 to 200 ns after that
* preset far outside any supply current, so that a measure that finds
* nothing stops the figure instead of leaving an old value
let i33e = 1
let i12e = 1
meas tran i33e avg vdd33#branch from=427.34n to=527.34n
meas tran i12e avg vdd12#branch from=427.34n to=527.34n
if abs(i33e) > 0.5 | abs(i12e) > 0.5
  echo "Error: supply currents after the power-down entry not measured"
  quit 1
end
let ient = (abs(i33e) + abs(i12e)) * 1e6
let i33eu = abs(i33e) * 1e6
let i12eu = abs(i12e) * 1e6
echo "idd33_entry_ua = $&i33eu"
echo "idd12_entry_ua = $&i12eu"
echo "ipd_entry_ua = $&ient"
set wr_singlescale
set wr_vecnames
wrdata pdcycle.txt vimeas#branch vomeas#branch v(xdut.pae) v(lpae) v(ready) v(pd) v(in) v(xdut.xcore.ngate) v(xdut.xcore.pgate) v(xdut.xcore.nio) v(xdut.xcore.pio)
* CPU time (analysis time) and time points of the run, for the cost table
rusage time tranpoints
.endc
.end
