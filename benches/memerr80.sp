* Huitra memerr80: 50 uA dc at 80 MS/s, error of the sixth delivered sample after ready
* ready rises at 139 ns and the sixth sample is delivered at 210 ns (tt, 05a3c72);
* the supply current is averaged over the four periods before it (160 to 210 ns),
* and the run ends 7 ns after it, past the load's pae edge that delivers it.
.param tclk=4.16667n trelease=12.5n tenter=1 tleave=2 iref=20u iin=50u
.include fixture.spice
iin 0 src dc {iin}
.option reltol=1e-4 method=gear
.control
* one thread a run (ngspice with OpenMP takes two unless told)
set num_threads=1
save vimeas#branch vomeas#branch vdd33#branch xdut.pae lpae ready
tran 0.05n 217n
set wr_singlescale
set wr_vecnames
wrdata memerr80.txt vimeas#branch vomeas#branch vdd33#branch v(xdut.pae) v(lpae) v(ready)
* CPU time (analysis time) and time points of the run, for the cost table
rusage time tranpoints
.endc
.end
