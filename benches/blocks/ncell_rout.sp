Huitra NMOS cell: output resistance and sampling window
* R_out is taken over the swing the cell really sees (R3): it samples at its
* own input level and delivers into the PMOS cell's diode level at the same
* current. A sampling copy of each cell gives the two levels and the held gate
* voltage; the held copy is then set to each level.
* Window (V1): the input level minus the cascode source must be at least the
* cascode's Vdsat + 0.1 V while sampling, so that the cascode stays saturated
* at the lowest level the gate can take.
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
In 0 ion dc 25u
Vsn sgn ion dc {vdd}
xn ion sgn 0 gn xsn cgn vbp vdd 0 huitra_ncell
Is ios 0 dc 25u
Vss sgs ios dc {vdd}
xs ios sgs 0 gs xss cgs vbn vdd 0 huitra_pcell

* held copy: switch gate at 0 V, gate held through 1 GOhm, io from Vh
Vh ioh 0 dc 1.5
Vsh sgh 0 dc 0
Vg g 0 dc 1.0
Rg g gh 1G
xh ioh sgh vdd gh xsh cgh vbp vdd 0 huitra_ncell

.control
* one thread a run (ngspice with OpenMP takes two unless told)
set num_threads=1
set noaskquit
set fails = 0
foreach cur 25 50 75
  let iset = $cur*1e-6
  alter is dc = iset
  alter in dc = iset
  op
  let vown = v(ion)
  let vnext = v(ios)
  let vg = v(gn)
  set vown = "$&vown"
  set vnext = "$&vnext"
  alter vg dc = $&vg
  * window: input level minus cascode source, against the cascode's Vdsat + 0.1 V
  let win = v(ion) - v(xsn)
  let vds2 = @n.xn.xmem.xm2.nsg13_hv_nmos[vdss]
  let wmarg = win - vds2 - 0.1
  let vgsa = @n.xn.xamp.xma.nsg13_hv_nmos[vgs]
  let m1 = @n.xn.xmem.xm1.nsg13_hv_nmos[vds] - @n.xn.xmem.xm1.nsg13_hv_nmos[vdss]
  let ml = @n.xn.xamp.xml.nsg13_hv_pmos[vds] - @n.xn.xamp.xml.nsg13_hv_pmos[vdss]
  echo "window_ncell_{$cur}u_v = $&win"
  echo "vdsat_casc_ncell_{$cur}u_v = $&vds2"
  echo "window_margin_ncell_{$cur}u_v = $&wmarg"
  echo "vgs_amp_ncell_{$cur}u_v = $&vgsa"
  echo "mem_sat_margin_ncell_{$cur}u_v = $&m1"
  echo "load_sat_margin_ncell_{$cur}u_v = $&ml"
  let iamp = @n.xn.xamp.xml.nsg13_hv_pmos[ids]*1e6
  echo "i_amp_ncell_{$cur}u_ua = $&iamp"
  echo "level_ncell_{$cur}u_v = $vown"
  echo "level_pcell_{$cur}u_v = $vnext"
  if wmarg < 0
    echo "Error: NMOS cascode window below Vdsat + 0.1 V while sampling $cur uA"
    set fails = "$fails + 1"
  end
  if ml < 0
    echo "Error: NMOS cell amplifier load below Vdsat at $cur uA"
    set fails = "$fails + 1"
  end
  * held at its own level, then at the PMOS cell's level
  alter vh dc = $vown
  op
  let i1 = abs(i(vh))
  set i1 = "$&i1"
  alter vh dc = $vnext
  op
  let i2 = abs(i(vh))
  let iu = $i1*1e6
  let rout = abs($vown - $vnext)/abs(i2 - $i1)/1e6
  echo "i_ncell_{$cur}u_ua = $&iu"
  echo "rout_ncell_{$cur}u_mohm = $&rout"
  if abs(iu - $cur) > 0.02*$cur
    echo "Error: held NMOS cell carries $&iu uA, set $cur uA"
    set fails = "$fails + 1"
  end
  if rout < 250
    echo "Error: R_out of the NMOS cell at $cur uA below 250 MOhm"
    set fails = "$fails + 1"
  end
end
let nf = $fails
if nf > 0
  echo "Error: $&nf checks failed"
end
.endc
.end
