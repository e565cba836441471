* Huitra pdown: pd held high with the clock running and 50 uA into in; the run
* starts from the operating point in power-down, so every 200 ns window is in it
.param tclk=8.3333n trelease=1 tenter=2 tleave=3 iref=20u iin=50u
.include fixture.spice
iin 0 src dc {iin}
.option reltol=1e-4 method=gear
.control
* one thread a run (ngspice with OpenMP takes two unless told)
set num_threads=1
save vdd33#branch vdd12#branch in vdd33
tran 0.1n 220n
* preset far outside any supply current, so that a measure that finds
* nothing stops the figure instead of leaving an old value
let i33 = 1
let i12 = 1
meas tran i33 avg vdd33#branch from=20n to=220n
meas tran i12 avg vdd12#branch from=20n to=220n
if abs(i33) > 0.5 | abs(i12) > 0.5
  echo "Error: power-down supply currents not measured"
  quit 1
end
meas tran vinmax max v(in) from=0 to=220n
let ipd = (abs(i33) + abs(i12)) * 1e6
meas tran vsupply avg v(vdd33) from=0 to=220n
let headroom = vsupply - vinmax
let i33u = abs(i33) * 1e6
let i12u = abs(i12) * 1e6
echo "idd33_pd_ua = $&i33u"
echo "idd12_pd_ua = $&i12u"
echo "ipd_ua = $&ipd"
echo "in_headroom_v = $&headroom"
* CPU time (analysis time) and time points of the run, for the cost table
rusage time tranpoints
.endc
.end
