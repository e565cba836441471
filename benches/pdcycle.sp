* Huitra pdcycle: power-down entered while running and left again. pd falls
* after 12.5 ns, rises again after 320 ns (after ready, while running) and falls
* after 370 ns; the post script takes ready's fall, the parked core and the
* time from the second release to a settled output.
.param tclk=8.3333n trelease=12.5n tenter=320n tleave=370n iref=20u iin=50u
.include fixture.spice
iin 0 src dc {iin}
.option reltol=1e-4 method=gear
.control
save vimeas#branch vomeas#branch xdut.pae lpae ready pd in xdut.xcore.ngate xdut.xcore.pgate xdut.xcore.nio xdut.xcore.pio
tran 0.1n 810n
set wr_singlescale
set wr_vecnames
wrdata pdcycle.txt vimeas#branch vomeas#branch v(xdut.pae) v(lpae) v(ready) v(pd) v(in) v(xdut.xcore.ngate) v(xdut.xcore.pgate) v(xdut.xcore.nio) v(xdut.xcore.pio)
* CPU time (analysis time) and time points of the run, for the cost table
rusage time tranpoints
.endc
.end
