Huitra single cells: memory error of the NMOS cell alone and of the PMOS cell alone
* Each cell has its own sampling switch, its own huitra_boot, the macro's
* source (1 MOhm || 200 fF) and the macro's timing at 40 MS/s (25 ns period):
* the NMOS cell tracks for 15.5 ns (slots 3 and 1), the PMOS cell for 7 ns
* (slot 2). The early phase falls, the series switch opens 0.5 ns later, and
* the held current is read into a level equal to the tracked io level. Three
* periods are run and the third sample is measured, so each switch closes onto
* a gate that holds a sample of the same current, as in the macro.
*
* Sign convention: each cell's error is the fractional change of the current
* it carries, (I_held - I_tracked) / I_tracked. With NMOS switches the NMOS
* cell reads negative and the PMOS cell positive. In the double cell the PMOS
* cell takes the NMOS cell's held current, so the macro's residual is
* (1 + e_n)(1 + e_p) - 1, about e_n + e_p. error_diff_pct = e_p - (-e_n) is
* the PMOS cell's feedthrough less the NMOS cell's, each counted in its own
* direction (the figure the budget of the double cell bounds).
* 1e15 Ohm from every node to ground (2 fA at 2 V, 0.03 aC in a period) lets the
* operating point converge at every corner and supply
.option reltol=1e-4 method=gear rshunt=1e15
.include $ROOT/build/xschem/huitra_ncell.spice
.include $ROOT/build/xschem/huitra_pcell.spice
.include $ROOT/build/xschem/huitra_boot.spice
.include $ROOT/build/xschem/huitra_bref.spice
.include $ROOT/build/xschem/huitra_bias.spice

Vdd vdd 0 {vdd}

* bias from the real mirror tree, and the boot references fed by it
Iref vdd iref 20u
xbias iref 0 vdd vbp vbn vdd 0 huitra_bias
xref 0 vbp vbn vr vl vdd 0 vp vn huitra_bref

* NMOS cell timing: boot phase (early), series switch, readout
Vphn phn 0 pulse(0 {vdd} 2n 100p 100p 15.47n 25n)
Vpan pan 0 pulse(0 {vdd} 2n 100p 100p 15.97n 25n)
Vpanb panb 0 pulse({vdd} 0 2n 100p 100p 15.97n 25n)
Vprn prn 0 pulse(0 {vdd} 18.57n 100p 100p 7.73n 25n)
Vprnb prnb 0 pulse({vdd} 0 18.57n 100p 100p 7.73n 25n)
* PMOS cell timing
Vphp php 0 pulse(0 {vdd} 2n 100p 100p 6.93n 25n)
Vpap pap 0 pulse(0 {vdd} 2n 100p 100p 7.43n 25n)
Vpapb papb 0 pulse({vdd} 0 2n 100p 100p 7.43n 25n)
Vprp prp 0 pulse(0 {vdd} 10.03n 100p 100p 16.27n 25n)
Vprpb prpb 0 pulse({vdd} 0 10.03n 100p 100p 16.27n 25n)

* NMOS cell: the source pushes 50 uA through 1 MOhm || 200 fF to vss
Iinn 0 srcn 50u
Rsrcn srcn 0 1meg
Csrcn srcn 0 200f
Vmin srcn swn 0
* the macro's input clamp holds the source near the cell's level while the
* series switch is open (a replica diode of the memory device)
XMCSN srcn panb clampn 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMCRN clampn clampn 0 0 sg13_hv_nmos w=8u l=2u ng=1 m=1
XMINN swn pan ion 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMINP ion panb swn vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
xn ion sgn sdn gaten xsn cgn vbp vdd 0 huitra_ncell
xbn phn vr vl 0 sgn sdn vdd 0 huitra_boot
Cion ion 0 5f
XMRNN ion prn rdn 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMRNP rdn prnb ion vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
Vrdn rdn 0 1.0

* PMOS cell: the mirror image, 50 uA pulled out, 1 MOhm || 200 fF to vdd
Iinp srcp 0 50u
Rsrcp srcp vdd 1meg
Csrcp srcp vdd 200f
Vmip swp srcp 0
XMCSP clampp pap srcp vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMCRP clampp clampp vdd vdd sg13_hv_pmos w=14u l=1u ng=1 m=1
XMINPN swp pap iop 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMINPP iop papb swp vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
xp iop sgp sdp gatep xsp cgp vbn vdd 0 huitra_pcell
xbp php vr 0 vl sgp sdp vdd 0 huitra_boot
Ciop iop 0 5f
XMRPN iop prp rdp 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XMRPP rdp prpb iop vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
Vrdp rdp 0 2.0

.control
set noaskquit
save i(vmin) i(vrdn) i(vmip) i(vrdp) v(ion) v(iop) v(sgn) v(sgp) v(vr) v(vl)
+ v(gaten) v(gatep)
+ @n.xn.xmem.xms.nsg13_hv_nmos[vth] @n.xp.xmem.xms.nsg13_hv_nmos[vth]
let fails = 0
foreach cur 50 25 75
  let ival = $cur * 1e-6
  alter iinn dc = $&ival
  alter iinp dc = $&ival
  * tracked io levels for the readout: the NMOS cell's at the end of its
  * first track, the PMOS cell's at the end of its second (its first track
  * starts from the operating point and may not settle)
  tran 10p 34.1n
  let lvn = -1
  let lvp = -1
  meas tran lvn find v(ion) at=17.5n
  meas tran lvp find v(iop) at=33.95n
  if lvn < 0 | lvp < 0
    echo "Error: tracked level not measured at $cur uA"
    let fails = fails + 1
  end
  set lvn_s = "$&lvn"
  set lvp_s = "$&lvp"
  alter vrdn dc = $lvn_s
  alter vrdp dc = $lvp_s
  * three periods; the third sample is measured
  tran 10p 76n
  let gn = v(gaten)
  let gp = v(gatep)
  let ovn = v(sgn) - gn - @n.xn.xmem.xms.nsg13_hv_nmos[vth]
  let ovp = v(sgp) - gp - @n.xp.xmem.xms.nsg13_hv_nmos[vth]
  let itn = -1
  let itp = -1
  let ihn = 1
  let ihp = -1
  meas tran itn find i(vmin) at=67.5n
  meas tran itp find i(vmip) at=58.95n
  meas tran ihn avg i(vrdn) from=71.5n to=75.5n
  meas tran ihp avg i(vrdp) from=65n to=75.5n
  * the NMOS cell sinks its held current out of the readout source
  let ihn = -ihn
  if itn < 5u | itp < 5u | ihn < 5u | ihp < 5u
    echo "Error: tracked or held current not measured at $cur uA"
    let fails = fails + 1
  end
  let en = 100*(ihn - itn)/itn
  let ep = 100*(ihp - itp)/itp
  let ediff = ep + en
  let eres = 100*((1 + en/100)*(1 + ep/100) - 1)
  * the switch opens where its overdrive to the memory gate crosses zero
  let ton = -1
  let top = -1
  meas tran ton when ovn=0 fall=1 from=67.4n to=69n
  meas tran top when ovp=0 fall=1 from=58.8n to=60.5n
  if ton < 0 | top < 0
    echo "Error: switch opening not found at $cur uA"
    let fails = fails + 1
  end
  let gn0 = 0
  let gp0 = 0
  let gn1 = 0
  let gp1 = 0
  let gn2 = 0
  let gp2 = 0
  meas tran gn0 find v(gaten) at=67.5n
  meas tran gp0 find v(gatep) at=58.95n
  meas tran gn1 find v(gaten) at=$&ton
  meas tran gp1 find v(gatep) at=$&top
  meas tran gn2 avg v(gaten) from=71.5n to=75.5n
  meas tran gp2 avg v(gatep) from=65n to=75.5n
  let stepn_before = 1000*(gn1 - gn0)
  let stepp_before = 1000*(gp1 - gp0)
  let stepn_after = 1000*(gn2 - gn1)
  let stepp_after = 1000*(gp2 - gp1)
  * dip of each memory gate as its switch closes onto io at its own level:
  * the largest excursion from the held level either way, in mV
  let bn = 0
  let bp = 0
  let mn = 9
  let mp = 9
  let xn = -9
  let xp = -9
  meas tran bn find v(gaten) at=51.95n
  meas tran bp find v(gatep) at=51.95n
  meas tran mn min v(gaten) from=52n to=57n
  meas tran mp min v(gatep) from=52n to=56n
  meas tran xn max v(gaten) from=52n to=57n
  meas tran xp max v(gatep) from=52n to=56n
  let dipn = 1000*max(bn - mn, xn - bn)
  let dipp = 1000*max(bp - mp, xp - bp)
  * least switch overdrive while tracking, 1 ns after the switch closes
  let vovn = 9
  let vovp = 9
  meas tran vovn min ovn from=53n to=67.5n
  meas tran vovp min ovp from=53n to=58.9n
  if vovn > 8 | vovp > 8 | mn > 8 | mp > 8 | xn < -8 | xp < -8
    echo "Error: dip or overdrive not measured at $cur uA"
    let fails = fails + 1
  end
  if $cur = 50
    let error_pct = abs(en)
    let iin_ua = itn*1e6
    let ihold_ua = ihn*1e6
    echo "input_level_v = $lvn_s"
    echo "pcell_level_v = $lvp_s"
    echo "iin_ua = $&iin_ua"
    echo "ihold_ua = $&ihold_ua"
    echo "error_signed_pct = $&en"
    echo "error_pct = $&error_pct"
    echo "error_ncell_pct = $&en"
    echo "error_pcell_pct = $&ep"
    echo "error_diff_pct = $&ediff"
    echo "error_residual_pct = $&eres"
    echo "gate_step_before_ncell_mv = $&stepn_before"
    echo "gate_step_after_ncell_mv = $&stepn_after"
    echo "gate_step_before_pcell_mv = $&stepp_before"
    echo "gate_step_after_pcell_mv = $&stepp_after"
  else
    echo "error_ncell_{$cur}u_pct = $&en"
    echo "error_pcell_{$cur}u_pct = $&ep"
  end
  echo "dip_ncell_{$cur}u_mv = $&dipn"
  echo "dip_pcell_{$cur}u_mv = $&dipp"
  echo "vov_nswitch_{$cur}u_v = $&vovn"
  echo "vov_pswitch_{$cur}u_v = $&vovp"
end
if fails > 0
  echo "Error: $&fails measures failed"
end
* CPU time (analysis time) and time points of the run, for the cost table
rusage time tranpoints
.endc
.end
