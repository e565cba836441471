* Huitra func: 16 samples over 25 to 75 uA with full-scale steps both ways
* The ring starts on the 33rd clk edge, so ready rises on the 39th; each
* value is set in the middle of slot 2 from the 41st edge on, and the
* sample is taken at the end of the next slot 1.
.param tclk=8.3333n trelease=12.5n iref=20u
.include fixture.spice
iin 0 src pwl(0 50u 0.1n 50u 25n 50u 25.1n 25u 50n 25u 50.1n 75u 75n 75u 75.1n 25u
+ 100n 25u 100.1n 75u 125n 75u 125.1n 37.5u 150n 37.5u 150.1n 62.5u 175n 62.5u 175.1n 30u
+ 200n 30u 200.1n 70u 225n 70u 225.1n 50u 250n 50u 250.1n 75u 275n 75u 275.1n 25u
+ 300n 25u 300.1n 60u 325n 60u 325.1n 40u 350n 40u 350.1n 65u 375n 65u 375.1n 35u)
+ td={tclk/4+41.5*tclk}
.option reltol=1e-4 method=gear
.control
save vimeas#branch vomeas#branch xdut.pae lpae ready
tran 0.1n 790n uic
set wr_singlescale
set wr_vecnames
wrdata func.txt vimeas#branch vomeas#branch v(xdut.pae) v(lpae) v(ready)
.endc
.end
