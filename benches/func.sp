* Huitra func: 16 samples over 25 to 75 uA with full-scale steps both ways
* The ring starts on the 23rd clk edge, so ready rises on the 32nd; each
* value is set in the middle of slot 2 from the 34th edge on (289.6 ns),
* and the sample is taken at the end of the next slot 1. The last of the 16 is
* taken at 686 ns and delivered at 711 ns (tt, 08065c2); the run ends 7 ns
* after it, past the load's pae edge that delivers it.
.param tclk=8.3333n trelease=12.5n tenter=1 tleave=2 iref=20u
.include fixture.spice
iin 0 src pwl(0 50u 289.582n 50u 289.682n 50u 314.582n 50u 314.682n 25u 339.582n 25u
+ 339.682n 75u 364.582n 75u 364.682n 25u 389.582n 25u 389.682n 75u 414.582n 75u
+ 414.682n 37.5u 439.582n 37.5u 439.682n 62.5u 464.582n 62.5u 464.682n 30u 489.581n 30u
+ 489.681n 70u 514.581n 70u 514.681n 50u 539.581n 50u 539.681n 75u 564.581n 75u
+ 564.681n 25u 589.581n 25u 589.681n 60u 614.581n 60u 614.681n 40u 639.581n 40u
+ 639.681n 65u 664.581n 65u 664.681n 35u)
.option reltol=1e-4 method=gear
.control
* one thread a run (ngspice with OpenMP takes two unless told)
set num_threads=1
save vimeas#branch vomeas#branch xdut.pae lpae ready
tran 0.1n 718n
set wr_singlescale
set wr_vecnames
wrdata func.txt vimeas#branch vomeas#branch v(xdut.pae) v(lpae) v(ready)
* CPU time (analysis time) and time points of the run, for the cost table
rusage time tranpoints
.endc
.end
