* Huitra func: 16 samples over 25 to 75 uA with full-scale steps both ways
* The ring starts on the 33rd clk edge, so ready rises on the 39th; each
* value is set in the middle of slot 2 from the 41st edge on (347.9 ns),
* and the sample is taken at the end of the next slot 1.
.param tclk=8.3333n trelease=12.5n iref=20u
.include fixture.spice
iin 0 src pwl(0 50u 347.915n 50u 348.015n 50u 372.915n 50u 373.015n 25u 397.915n 25u 
+ 398.015n 75u 422.915n 75u 423.015n 25u 447.915n 25u 448.015n 75u 472.915n 75u 
+ 473.015n 37.5u 497.915n 37.5u 498.015n 62.5u 522.915n 62.5u 523.015n 30u 547.914n 30u 
+ 548.014n 70u 572.914n 70u 573.014n 50u 597.914n 50u 598.014n 75u 622.914n 75u 
+ 623.014n 25u 647.914n 25u 648.014n 60u 672.914n 60u 673.014n 40u 697.914n 40u 
+ 698.014n 65u 722.914n 65u 723.014n 35u)
.option reltol=1e-4 method=gear
.control
save vimeas#branch vomeas#branch xdut.pae lpae ready
tran 0.1n 790n uic
set wr_singlescale
set wr_vecnames
wrdata func.txt vimeas#branch vomeas#branch v(xdut.pae) v(lpae) v(ready)
.endc
.end
