Huitra PMOS cell: output resistance, headroom and sampling window
* R_out is taken over the swing the cell really sees (R3): it samples at its
* own diode level and delivers into the next cell's input, the NMOS cell's
* diode level at the same current. A sampling copy of each cell gives the two
* levels and the held gate voltage; the held copy is then set to each level.
* Headroom (V3) from the sampling copy: the amplifier's Vsg, the cascode's Vsg
* with its body effect and the load's Vdsat must leave at least 0.1 V of the
* supply; the cascode must stay saturated while sampling (its Vsd over Vdsat).
.option reltol=1e-4 method=gear
.include $ROOT/build/xschem/huitra_pcell.spice
.include $ROOT/build/xschem/huitra_ncell.spice
.include $ROOT/build/xschem/huitra_bias.spice

Vdd vdd 0 {vdd}
* the corner's 1.2 V supply: nothing here runs from it, but a corner that
* does not set it stops the deck
Vdd12 vdd12 0 {vdd12}
Iref vdd iref 20u
xb iref 0 vdd vbp vbn vdd 0 huitra_bias

* sampling copies: switch gate at io + vdd, the boot drive's level
Is ios 0 dc 25u
Vss sgs ios dc {vdd}
xs ios sgs 0 gs xss cgs vbn vdd 0 huitra_pcell
In 0 ion dc 25u
Vsn sgn ion dc {vdd}
xn ion sgn 0 gn xsn cgn vbp vdd 0 huitra_ncell

* held copy: switch gate at 0 V, gate held through 1 GOhm, io from Vh
Vh ioh 0 dc 1.5
Vsh sgh 0 dc 0
Vg g 0 dc 2.0
Rg g gh 1G
xh ioh sgh vdd gh xsh cgh vbn vdd 0 huitra_pcell

.control
* one thread a run (ngspice with OpenMP takes two unless told)
set num_threads=1
set noaskquit
set fails = 0
op
let v = v(vdd)
set supply = "$&v"
foreach cur 25 50 75
  let iset = $cur*1e-6
  alter is dc = iset
  alter in dc = iset
  op
  let vown = v(ios)
  let vnext = v(ion)
  let vg = v(gs)
  set vown = "$&vown"
  set vnext = "$&vnext"
  alter vg dc = $&vg
  * headroom and the cascode's saturation while sampling
  let vsga = @n.xs.xamp.xma.nsg13_hv_pmos[vgs]
  let vsg2 = @n.xs.xmem.xm2.nsg13_hv_pmos[vgs]
  let vdsl = @n.xs.xamp.xml.nsg13_hv_nmos[vdss]
  let spare = $supply - vsga - vsg2 - vdsl
  let m2 = @n.xs.xmem.xm2.nsg13_hv_pmos[vds] - @n.xs.xmem.xm2.nsg13_hv_pmos[vdss]
  let m1 = @n.xs.xmem.xm1.nsg13_hv_pmos[vds] - @n.xs.xmem.xm1.nsg13_hv_pmos[vdss]
  echo "vsg_amp_pcell_{$cur}u_v = $&vsga"
  echo "vsg_casc_pcell_{$cur}u_v = $&vsg2"
  echo "vdsat_load_pcell_{$cur}u_v = $&vdsl"
  echo "headroom_pcell_{$cur}u_v = $&spare"
  echo "casc_sat_margin_pcell_{$cur}u_v = $&m2"
  echo "mem_sat_margin_pcell_{$cur}u_v = $&m1"
  let iamp = @n.xs.xamp.xml.nsg13_hv_nmos[ids]*1e6
  echo "i_amp_pcell_{$cur}u_ua = $&iamp"
  echo "level_pcell_{$cur}u_v = $vown"
  echo "level_ncell_{$cur}u_v = $vnext"
  if spare < 0.1
    echo "Error: PMOS cell headroom $&spare V at $cur uA, below 0.1 V"
    set fails = "$fails + 1"
  end
  if m2 < 0
    echo "Error: PMOS cascode below Vdsat while sampling $cur uA"
    set fails = "$fails + 1"
  end
  * held at its own level, then at the next cell's input level
  alter vh dc = $vown
  op
  let i1 = abs(i(vh))
  set i1 = "$&i1"
  alter vh dc = $vnext
  op
  let i2 = abs(i(vh))
  let iu = $i1*1e6
  let rout = abs($vown - $vnext)/abs(i2 - $i1)/1e6
  echo "i_pcell_{$cur}u_ua = $&iu"
  echo "rout_pcell_{$cur}u_mohm = $&rout"
  if abs(iu - $cur) > 0.02*$cur
    echo "Error: held PMOS cell carries $&iu uA, set $cur uA"
    set fails = "$fails + 1"
  end
  if rout < 250
    echo "Error: R_out of the PMOS cell at $cur uA below 250 MOhm"
    set fails = "$fails + 1"
  end
end
let nf = $fails
if nf > 0
  echo "Error: $&nf checks failed"
end
.endc
.end
