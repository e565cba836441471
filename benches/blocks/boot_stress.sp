Huitra double cell: voltage stress on the boot drives, the sampling switches and their dummies
* The stress rule (V24): no device sees more than VDD from gate to source, gate
* to drain or drain to source; a gate may rise above VDD against its body only
* while a channel exists under it; junctions and wells stay within the kit's
* rating. The double cell runs with ideal phases as in boot_overdrive, 25 uA
* for six periods, then 50 uA and 75 uA for three each (300 ns), and every
* MOS device of both boot drives and of both cells' switches and dummies is
* watched at every time point from the end of the third period (75 ns) on.
* The first three periods are left out: the boot drives' references vr and
* vl start from the operating point, which the clocked cell never has, and
* settle to their clocked levels over them (most at ss_cold), and the
* excursions at the edges follow vr and vl.
*
* Figures, each the largest over the devices and over 75 to 300 ns, with the
* device, its terminals and the instant (gs, gd, ds and gb_nochannel also in
* the windows of each level: 75-150, 150-225 and 225-300 ns):
*   stress_gs_worst_v            |Vg - Vs|
*   stress_gd_worst_v            |Vg - Vd|
*   stress_ds_worst_v            |Vd - Vs|
*   stress_gb_worst_v            |Vg - Vb|, channel or not (for reference)
*   stress_gb_nochannel_worst_v  |Vg - Vb| at the instants when no channel
*       exists: NMOS Vg - min(Vs, Vd) <= Vth, PMOS max(Vs, Vd) - Vg <= |Vth|,
*       with Vth the device's own threshold from its model at that instant
*       (PSP's operating-point vth, at the instant's body and drain bias),
*       read as boot_overdrive reads the switches' threshold. Where the
*       channel appears or vanishes between two time points, the gate-body
*       voltage at the channel's edge counts too (NMOS min(Vs, Vd) + Vth - Vb,
*       PMOS Vb - max(Vs, Vd) + |Vth|), so that a fast gate edge crossing the
*       band between VDD and the channel's edge is not missed between points
*   stress_junction_worst_v      reverse bias of a drain or source junction
*       against the body (NMOS max(Vs, Vd) - Vb, PMOS Vb - min(Vs, Vd)), and
*       of a PMOS device's n-well against the substrate (Vb - vss)
*   stress_junction_forward_worst_v  forward bias of a drain or source
*       junction (NMOS Vb - min(Vs, Vd), PMOS max(Vs, Vd) - Vb), for reference
*   stress_margin_v              VDD (the supply node) less the worst of gs,
*       gd and ds
*   stress_violations            the number of devices over the rule
* A device is over the rule when gs, gd, ds or gb_nochannel exceeds VDD (by
* more than 1 uV, below the solver's accuracy), or a junction or well exceeds
* 5.3 V in reverse: the kit rates no junction voltage, and the process
* specification gives drain breakdown of at least 5.3 V for both thick-oxide
* devices with gate and body on the source (BVDSSNHV045, BVDSSPHV04) and 12 V
* for the source and drain junctions (BVNPWhv, BVPNWhv); the lower is held.
* Each excess is printed as a line "over the rule: ...". A threshold read
* below 0.2 V (a forward-biased body lowers it) is printed as a note; one
* above 2 V is an error.
*
* Devices and terminals (d g s b) in the cell's nets. xd1 is the cell under
* test (its vss is the node vss), xd2 its load, as in boot_overdrive.
* xd1.xbn = huitra_boot(ph=pae vr=vr vc=vl vl=vss sg=nsg sd=nsd)
* xd1.xbp = huitra_boot(ph=pbe vr=vr vc=vss vl=vl sg=psg sd=psd)
* (nets of xd1 are xd1.NAME, inner nets of a boot xd1.xbn.NAME)
*   device          type  d           g           s           b
*   xbn.xmi1        p     xbn.phb     pae         vdd         vdd
*   xbn.xmi2        n     xbn.phb     pae         vss         vss
*   xbn.xmdl1       p     xbn.sdb     xbn.phb     vdd         vdd
*   xbn.xmdl2       n     xbn.sdb     xbn.phb     vss         vss
*   xbn.xmdl3       p     nsd         xbn.sdb     vdd         vdd
*   xbn.xmdl4       n     nsd         xbn.sdb     vss (vl)    vss
*   xbn.xmb2        n     vr          pae         xbn.bot     vss
*   xbn.xmt1        p     xbn.top     nsg         vdd         xbn.top
*   xbn.xmb1        n     xbn.bot     xbn.phb     vl (vc)     vss
*   xbn.xmg3        n     xbn.gx      pae         xbn.bot     vss
*   xbn.xmg1        p     xbn.gx      nsg         xbn.top     xbn.top
*   xbn.xmt2        p     nsg         xbn.gx      xbn.top     xbn.top
*   xbn.xmd1        n     nsg         vdd         xbn.mid     vss
*   xbn.xmd2        n     xbn.mid     xbn.phb     vss (vl)    vss
*   xbp.xmi1        p     xbp.phb     pbe         vdd         vdd
*   xbp.xmi2        n     xbp.phb     pbe         vss         vss
*   xbp.xmdl1       p     xbp.sdb     xbp.phb     vdd         vdd
*   xbp.xmdl2       n     xbp.sdb     xbp.phb     vss         vss
*   xbp.xmdl3       p     psd         xbp.sdb     vdd         vdd
*   xbp.xmdl4       n     psd         xbp.sdb     vl          vss
*   xbp.xmb2        n     vr          pbe         xbp.bot     vss
*   xbp.xmt1        p     xbp.top     psg         vdd         xbp.top
*   xbp.xmb1        n     xbp.bot     xbp.phb     vss (vc)    vss
*   xbp.xmg3        n     xbp.gx      pbe         xbp.bot     vss
*   xbp.xmg1        p     xbp.gx      psg         xbp.top     xbp.top
*   xbp.xmt2        p     psg         xbp.gx      xbp.top     xbp.top
*   xbp.xmd1        n     psg         vdd         xbp.mid     vss
*   xbp.xmd2        n     xbp.mid     xbp.phb     vl          vss
*   xn.xmem.xms     n     nio         nsg         ngate       vss
*   xn.xmem.xmdm    n     ngate       nsd         ngate       vss
*   xp.xmem.xms     n     pgate       psg         pio         vss
*   xp.xmem.xmdm    n     pgate       psd         pgate       vss
* The same table, in simulator node names, drives the measurement below.
.option reltol=1e-4 method=gear
* KLU and a 10 TOhm shunt on every node, as in boot_overdrive and the macro
* fixture: the operating point of two running double cells fails without them
.option klu rshunt=1e13
.include $ROOT/build/xschem/huitra_dcell.spice

Vdd vdd 0 {vdd}
* the corner's 1.2 V supply: no part of the double cell runs from it
Vdd12 vdd12 0 {vdd12}
* ground of the cell under test, named so that its terminals can be read
Vss vss 0 0

* reference
Ibp vbp 0 20u
XRP vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
Ibn vdd vbn 20u
XRN vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* phases, as in boot_overdrive
Vpa  pa  0 pulse(0 {vdd} 0 100p 100p 16.07n 25n)
Vpab pab 0 pulse({vdd} 0 0 100p 100p 16.07n 25n)
Vpae pae 0 pulse(0 {vdd} 0 100p 100p 15.57n 25n)
Vpb  pb  0 pulse(0 {vdd} 16.77n 100p 100p 7.53n 25n)
Vpbb pbb 0 pulse({vdd} 0 16.77n 100p 100p 7.53n 25n)
Vpbe pbe 0 pulse(0 {vdd} 16.77n 100p 100p 7.03n 25n)
Vpd pd33 0 0

* 25 uA for six periods, 50 uA for three, 75 uA for three
Iin 0 src pwl(0 25u 150n 25u 150.2n 50u 225n 50u 225.2n 75u)
Rsrc src 0 1meg
Csrc src 0 200f
Vmi src in 0

xd1 in out pa pab pae pb pbb pbe pd33 vbp vbn vdd vss huitra_dcell
Vmo out in2 0
xd2 in2 out2 pa pab pae pb pbb pbe pd33 vbp vbn vdd 0 huitra_dcell
Vout2 out2 0 1.1

.control
set noaskquit
set num_threads=1
* name (in xd1), type, d, g, s, b: the table above in node names
set t = ( xbn.xmi1 p xd1.xbn.phb pae vdd vdd )
set t = ( $t xbn.xmi2 n xd1.xbn.phb pae vss vss )
set t = ( $t xbn.xmdl1 p xd1.xbn.sdb xd1.xbn.phb vdd vdd )
set t = ( $t xbn.xmdl2 n xd1.xbn.sdb xd1.xbn.phb vss vss )
set t = ( $t xbn.xmdl3 p xd1.nsd xd1.xbn.sdb vdd vdd )
set t = ( $t xbn.xmdl4 n xd1.nsd xd1.xbn.sdb vss vss )
set t = ( $t xbn.xmb2 n xd1.vr pae xd1.xbn.bot vss )
set t = ( $t xbn.xmt1 p xd1.xbn.top xd1.nsg vdd xd1.xbn.top )
set t = ( $t xbn.xmb1 n xd1.xbn.bot xd1.xbn.phb xd1.vl vss )
set t = ( $t xbn.xmg3 n xd1.xbn.gx pae xd1.xbn.bot vss )
set t = ( $t xbn.xmg1 p xd1.xbn.gx xd1.nsg xd1.xbn.top xd1.xbn.top )
set t = ( $t xbn.xmt2 p xd1.nsg xd1.xbn.gx xd1.xbn.top xd1.xbn.top )
set t = ( $t xbn.xmd1 n xd1.nsg vdd xd1.xbn.mid vss )
set t = ( $t xbn.xmd2 n xd1.xbn.mid xd1.xbn.phb vss vss )
set t = ( $t xbp.xmi1 p xd1.xbp.phb pbe vdd vdd )
set t = ( $t xbp.xmi2 n xd1.xbp.phb pbe vss vss )
set t = ( $t xbp.xmdl1 p xd1.xbp.sdb xd1.xbp.phb vdd vdd )
set t = ( $t xbp.xmdl2 n xd1.xbp.sdb xd1.xbp.phb vss vss )
set t = ( $t xbp.xmdl3 p xd1.psd xd1.xbp.sdb vdd vdd )
set t = ( $t xbp.xmdl4 n xd1.psd xd1.xbp.sdb xd1.vl vss )
set t = ( $t xbp.xmb2 n xd1.vr pbe xd1.xbp.bot vss )
set t = ( $t xbp.xmt1 p xd1.xbp.top xd1.psg vdd xd1.xbp.top )
set t = ( $t xbp.xmb1 n xd1.xbp.bot xd1.xbp.phb vss vss )
set t = ( $t xbp.xmg3 n xd1.xbp.gx pbe xd1.xbp.bot vss )
set t = ( $t xbp.xmg1 p xd1.xbp.gx xd1.psg xd1.xbp.top xd1.xbp.top )
set t = ( $t xbp.xmt2 p xd1.psg xd1.xbp.gx xd1.xbp.top xd1.xbp.top )
set t = ( $t xbp.xmd1 n xd1.psg vdd xd1.xbp.mid vss )
set t = ( $t xbp.xmd2 n xd1.xbp.mid xd1.xbp.phb xd1.vl vss )
set t = ( $t xn.xmem.xms n xd1.nio xd1.nsg xd1.ngate vss )
set t = ( $t xn.xmem.xmdm n xd1.ngate xd1.nsd xd1.ngate vss )
set t = ( $t xp.xmem.xms n xd1.pgate xd1.psg xd1.pio vss )
set t = ( $t xp.xmem.xmdm n xd1.pgate xd1.psd xd1.pgate vss )
let ndev = $#t / 6
let fails = 0
if ndev ne 32
  echo "Error: device table holds $&ndev devices, not 32"
  let fails = fails + 1
end

* save each terminal and each device's threshold, nothing else
let i = 0
while i < ndev
  let k = 6*i + 1
  set nm = $t[$&k]
  let k = k + 1
  set ty = $t[$&k]
  let k = k + 1
  set nd = $t[$&k]
  let k = k + 1
  set ng = $t[$&k]
  let k = k + 1
  set ns = $t[$&k]
  let k = k + 1
  set nb = $t[$&k]
  save v($nd) v($ng) v($ns) v($nb) @n.xd1.{$nm}.nsg13_hv_{$ty}mos[vth]
  let i = i + 1
end
tran 10p 300n

let tend = vecmax(time)
if tend < 299.9n
  echo "Error: transient ended at $&tend s, before 300 ns"
  let fails = fails + 1
end
let vsup = vecmax(v(vdd))
let jlim = 5.3
* over VDD means by more than 1 uV: a gate on vdd over a body on vss reads
* VDD give or take the solver's rounding
let vlim = vsup + 1u
* every figure is read on points 1 to n-1, so that each point has the one
* before it (the channel's edge below); the windows leave out point 0 anyway
let np1 = length(time) - 1
let np2 = np1 - 1
let ts = time[1,$&np1]
let w_all = ts ge 75n
let w_25 = (ts ge 75n) * (ts lt 150n)
let w_50 = (ts ge 150n) * (ts lt 225n)
let w_75 = ts ge 225n
* the cell must be clocked: both switch gates rise past VDD/2 and fall below it
let sgf = v(xd1.nsg)
let sg = sgf[1,$&np1]
let sgn_hi = vecmax(sg * w_all)
let sgn_lo = vecmin(sg + (1 - w_all) * 10)
let sgf = v(xd1.psg)
let sg = sgf[1,$&np1]
let sgp_hi = vecmax(sg * w_all)
let sgp_lo = vecmin(sg + (1 - w_all) * 10)
if sgn_hi < vsup/2 | sgn_lo > vsup/2 | sgp_hi < vsup/2 | sgp_lo > vsup/2
  echo "Error: switch gates not clocked (nsg $&sgn_lo to $&sgn_hi V, psg $&sgp_lo to $&sgp_hi V)"
  let fails = fails + 1
end

foreach q gs gd ds gb gbnc jn fw
  foreach lv all 25 50 75
    let m_{$q}_{$lv} = -9
    set d_{$q}_{$lv} = none
  end
end
let nover = 0
let i = 0
while i < ndev
  let k = 6*i + 1
  set nm = $t[$&k]
  let k = k + 1
  set ty = $t[$&k]
  let k = k + 1
  set nd = $t[$&k]
  let k = k + 1
  set ng = $t[$&k]
  let k = k + 1
  set ns = $t[$&k]
  let k = k + 1
  set nb = $t[$&k]
  let vd = v($nd)
  let vg = v($ng)
  let vs = v($ns)
  let vb = v($nb)
  let vt = abs(@n.xd1.{$nm}.nsg13_hv_{$ty}mos[vth])
  let lo = (vs + vd - abs(vs - vd)) / 2
  let hi = (vs + vd + abs(vs - vd)) / 2
  let xf_gs = abs(vg - vs)
  let xf_gd = abs(vg - vd)
  let xf_ds = abs(vd - vs)
  let xf_gb = abs(vg - vb)
  strcmp isp $ty p
  if $isp ne 0
    let ch = (vg - lo) gt vt
    let e = lo + vt - vb
    let xf_jn = hi - vb
    let xf_fw = vb - lo
  else
    let ch = (hi - vg) gt vt
    let e = vb - hi + vt
    let xf_jn = vb - lo
    let wl = vb - v(vss)
    let xf_jn = (xf_jn + wl + abs(xf_jn - wl)) / 2
    let xf_fw = hi - vb
  end
  foreach q gs gd ds gb jn fw
    let x_{$q} = xf_{$q}[1,$&np1]
  end
* gate-body without a channel: at the points without one, |Vg - Vb|; where
* the channel appears or vanishes between two points, the gate-body voltage
* at the channel's edge (e, at the mean of the two points), but no more
* than the larger |Vg - Vb| of the two
  let c1 = ch[1,$&np1]
  let c0 = ch[0,$&np2]
  let tr = abs(c1 - c0)
  let g1 = xf_gb[1,$&np1]
  let g0 = xf_gb[0,$&np2]
  let gmx = (g0 + g1 + abs(g0 - g1)) / 2
  let e1 = e[1,$&np1]
  let e0 = e[0,$&np2]
  let ea = (e0 + e1) / 2
  let edge = tr * (ea + gmx - abs(ea - gmx)) / 2
  let nc = g1 * (1 - c1)
  let x_gbnc = (nc + edge + abs(nc - edge)) / 2
  let vtf = vt
  let vt = vtf[1,$&np1]
  let vtlo = vecmin(vt + (1 - w_all) * 10)
  let vthi = vecmax(vt * w_all)
  if vthi > 2
    echo "Error: threshold of $nm read $&vtlo to $&vthi V"
    let fails = fails + 1
  end
  if vtlo < 0.2
    let m = vecmax(x_fw * w_all - 9 * (1 - w_all))
    echo "note: threshold of $nm down to $&vtlo V, its junctions forward-biased by up to $&m V"
  end
  foreach q gs gd ds gb gbnc jn fw
    foreach lv all 25 50 75
      let m = vecmax(x_{$q} * w_{$lv} - 9 * (1 - w_{$lv}))
      let mp = m_{$q}_{$lv}
      if m > mp
        let m_{$q}_{$lv} = m
        set d_{$q}_{$lv} = $nm
      end
    end
    let m = vecmax(x_{$q} * w_all - 9 * (1 - w_all))
    let mp = m_{$q}_all
    if m >= mp
      let t_{$q} = 1e9 * vecmax(ts * ((x_{$q} * w_all - 9 * (1 - w_all)) ge m))
      set d_{$q}_all = "$nm (d $nd, g $ng, s $ns, b $nb)"
    end
  end
  let m1 = vecmax(x_gs * w_all)
  let m2 = vecmax(x_gd * w_all)
  let m3 = vecmax(x_ds * w_all)
  let m4 = vecmax(x_gbnc * w_all)
  let m5 = vecmax(x_jn * w_all)
  let over = 0
  if m1 > vlim
    echo "over the rule: $nm, gate-source $&m1 V (g $ng, s $ns)"
    let over = 1
  end
  if m2 > vlim
    echo "over the rule: $nm, gate-drain $&m2 V (g $ng, d $nd)"
    let over = 1
  end
  if m3 > vlim
    echo "over the rule: $nm, drain-source $&m3 V (d $nd, s $ns)"
    let over = 1
  end
  if m4 > vlim
    echo "over the rule: $nm, gate-body without a channel $&m4 V (g $ng, b $nb)"
    let over = 1
  end
  if m5 > jlim
    echo "over the rule: $nm, junction or well $&m5 V (b $nb)"
    let over = 1
  end
  let nover = nover + over
  let i = i + 1
end

foreach lv 25 50 75
  foreach q gs gd ds gb gbnc jn fw
    let mp = m_{$q}_{$lv}
    if mp < -8
      echo "Error: $q not measured at $lv uA"
      let fails = fails + 1
    end
  end
  let mp = m_gs_{$lv}
  echo "stress_gs_{$lv}u_v = $&mp"
  let mp = m_gd_{$lv}
  echo "stress_gd_{$lv}u_v = $&mp"
  let mp = m_ds_{$lv}
  echo "stress_ds_{$lv}u_v = $&mp"
  let mp = m_gbnc_{$lv}
  echo "stress_gb_nochannel_{$lv}u_v = $&mp"
end
* the devices of the figures above (ngspice reads no variable whose name is
* built from another's value)
echo "stress_25u_devices: gs $d_gs_25, gd $d_gd_25, ds $d_ds_25, gb without channel $d_gbnc_25"
echo "stress_50u_devices: gs $d_gs_50, gd $d_gd_50, ds $d_ds_50, gb without channel $d_gbnc_50"
echo "stress_75u_devices: gs $d_gs_75, gd $d_gd_75, ds $d_ds_75, gb without channel $d_gbnc_75"
foreach q gs gd ds gb gbnc jn fw
  let mp = m_{$q}_all
  if mp < -8
    echo "Error: $q not measured"
    let fails = fails + 1
  end
end
let worst3 = m_gs_all
if m_gd_all > worst3
  let worst3 = m_gd_all
end
if m_ds_all > worst3
  let worst3 = m_ds_all
end
let margin = vsup - worst3
echo "stress_vdd_v = $&vsup"
echo "stress_gs_worst_v = $&m_gs_all"
echo "stress_gs_worst_device: $d_gs_all, at $&t_gs ns"
echo "stress_gd_worst_v = $&m_gd_all"
echo "stress_gd_worst_device: $d_gd_all, at $&t_gd ns"
echo "stress_ds_worst_v = $&m_ds_all"
echo "stress_ds_worst_device: $d_ds_all, at $&t_ds ns"
echo "stress_gb_worst_v = $&m_gb_all"
echo "stress_gb_worst_device: $d_gb_all, at $&t_gb ns"
echo "stress_gb_nochannel_worst_v = $&m_gbnc_all"
echo "stress_gb_nochannel_worst_device: $d_gbnc_all, at $&t_gbnc ns"
echo "stress_junction_worst_v = $&m_jn_all"
echo "stress_junction_worst_device: $d_jn_all, at $&t_jn ns"
echo "stress_junction_forward_worst_v = $&m_fw_all"
echo "stress_junction_forward_worst_device: $d_fw_all, at $&t_fw ns"
echo "stress_margin_v = $&margin"
echo "stress_violations = $&nover"
if fails > 0
  echo "Error: $&fails checks could not run"
end
.endc
.end
