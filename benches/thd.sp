* Huitra thd: 0.9375 MHz, 20 uA on 50 uA at 40 MS/s, 128 delivered samples
* ready rises at 269 ns; the 132nd sample after it (4 of warm-up, 128 in the
* record) is delivered at 3561 ns, and the run ends 19 ns later (tt, 05a3c72
* with this window). Against 8 samples of warm-up and a run 100 ns longer, thd
* at tt moved from -60.220 to -60.191 dBc (signoff sim, 05a3c72).
.param tclk=8.3333n trelease=12.5n tenter=1 tleave=2 iref=20u
.include fixture.spice
iin 0 src sin(50u 20u 0.9375meg)
.option reltol=1e-4 method=gear
.control
* one thread a run (ngspice with OpenMP takes two unless told)
set num_threads=1
save vimeas#branch vomeas#branch xdut.pae lpae ready
tran 0.1n 3.58u
set wr_singlescale
set wr_vecnames
wrdata thd.txt vimeas#branch vomeas#branch v(xdut.pae) v(lpae) v(ready)
* CPU time (analysis time) and time points of the run, for the cost table
rusage time tranpoints
.endc
.end
