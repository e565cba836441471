Huitra single NMOS cell: memory error of one cell alone
.option reltol=1e-4 method=gear
.include $ROOT/build/xschem/huitra_ncell.spice
.include $ROOT/build/xschem/huitra_boot.spice
.include $ROOT/build/xschem/huitra_bias.spice

Vdd vdd 0 {vdd}

* bias from the real mirror tree
Iref vdd iref 20u
xbias iref 0 vdd vbp vbn vdd 0 huitra_bias

* timing at 40 MS/s: charge the boot cap, track from 2 ns, sample as ph falls,
* open the input 0.5 ns later, then read into a fixed voltage
Vph ph 0 pulse(0 {vdd} 2n 100p 100p 15.57n 100n)
Vpa pa 0 pulse(0 {vdd} 2n 100p 100p 16.07n 100n)
Vpab pab 0 pulse({vdd} 0 2n 100p 100p 16.07n 100n)
Vpr pr 0 pulse(0 {vdd} 18.77n 100p 100p 100n 200n)
Vprb prb 0 pulse({vdd} 0 18.77n 100p 100p 100n 200n)

* source: 50 uA through 1 MOhm || 200 fF
Iin 0 src 50u
Rsrc src 0 1meg
Csrc src 0 200f
Vmi src sw 0
XMIN sw pa io 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMIP io pab sw vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1

xcell io sg gate xs cg vbp vdd 0 huitra_ncell
xboot ph io sg vdd 0 huitra_boot
Cio io 0 5f
Csg sg 0 3f

* readout at the level the cell had while tracking
XMRN io pr rd 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMRP rd prb io vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
Vrd rd 0 1.0

.control
set noaskquit
save i(vmi) i(vrd) v(io)
tran 10p 17.6n
let lvl = -1
meas tran lvl find v(io) at=17.5n
if lvl < 0
  echo "Error: no input level"
end
set level = "$&lvl"
alter vrd dc = $level
tran 10p 30n
let iin = -1
let ihold = 1
meas tran iin find i(vmi) at=17.5n
meas tran ihold avg i(vrd) from=24n to=27n
* the cell sinks the held current out of the readout source
let ihold = -ihold
if iin < 10u | ihold < 10u
  echo "Error: input or held current not measured"
end
let err = 100*(ihold - iin)/50u
let error_pct = abs(err)
let iin_ua = iin*1e6
let ihold_ua = ihold*1e6
echo "input_level_v = $level"
echo "iin_ua = $&iin_ua"
echo "ihold_ua = $&ihold_ua"
echo "error_signed_pct = $&err"
echo "error_pct = $&error_pct"
.endc
.end
