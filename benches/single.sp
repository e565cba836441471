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
*
* Figures of the matched-by-construction budgets (architecture.md, "Error
* budget of the double cell"), for both cells, from the same runs:
* - gm_ncell_us, gm_pcell_us: gm of each memory device (M1) at its tracked
*   50 uA, the kit PSP model's own small-signal gm (its OSDI operating-point
*   output @n.xn.xmem.xm1.nsg13_hv_nmos[gm], @n.xp.xmem.xm1.nsg13_hv_pmos[gm])
*   at the tracked instant (67.5 ns NMOS, 58.95 ns PMOS, where itn and itp
*   are read). Checked by hand at tt, 50 uA: an .ac run of a copy of the
*   memory half with every port held at the tracked levels gave the same gm
*   within 0.001% (200.616 and 193.851 uS, against 200.616 and 193.850).
* - cgate_ncell_ff, cgate_pcell_ff (and _25ua_ff, _75ua_ff): all the
*   capacitance on each memory gate at its held level (switch open, dummy at
*   its held drive): MIM, the gate wire estimate, M1's gate, the switch's and
*   the dummy's terminals, each as the kit models give it at that bias. It is
*   read from a live copy of each memory half (xrn, xrp: the cell's own
*   huitra_nmem and huitra_pmem) whose ports copy the cell's nodes through
*   ideal sources and so do not load them; from 72 to 74 ns, in the held
*   window, the copy's gate alone is raised 1 mV above the cell's (a
*   raised cosine, no breakpoint), and the charge that this takes, the
*   integral of the current of Brngate or Brpgate, over 1 mV is the gate's
*   capacitance with every other terminal held: the small-signal value at the
*   held level. Checked by hand at tt, 50 uA: an .ac run of the copy at the
*   held levels of 75.5 ns gave 109.332 and 79.396 fF against 109.335 and
*   79.387 fF here. It does not count the Miller part of M1's gate-drain
*   capacitance through the regulated drain: in the cell the drain moves by
*   about -0.3 (NMOS) and -0.37 (PMOS) times the gate step, which makes the
*   gate look about 1 fF larger in both cells (110.34 and 80.42 fF from a
*   1 fC injection into the held gates, tt, 50 uA).
* - gmc_ncell_per_ns, gmc_pcell_per_ns: gm/C of each cell in 1/ns (gm at the
*   tracked 50 uA over the gate capacitance at the held 50 uA level);
*   gmc_diff_pct = 100 (gmc_p / gmc_n - 1), the PMOS cell's against the NMOS
*   cell's.
* - ovd_nswitch_25ua_v ... ovd_pswitch_75ua_v: each sampling switch's
*   overdrive at the tracked instant, just before its early phase falls:
*   switch gate less the higher of its io and memory-gate terminals less its
*   threshold, the PSP model's own threshold output [vth] of that switch at
*   that instant (at its own source-body voltage, with its body on vss, and
*   its drain bias of a fraction of a millivolt). vov_*switch_* below are
*   the least of the same overdrive over the track, taken against the memory
*   gate alone.
* - qnet_ncell_25ua_fc ... qnet_diff_75ua_fc: each cell's net gate charge
*   after its dummy, cgate at that current times the held gate level less the
*   tracked one (gn2 - gn0, the sum of gate_step_before and gate_step_after).
*   Sign: the charge added to the memory gate, in both cells alike, so that
*   the NMOS switch's electrons read negative in both and the two compare
*   directly; in the double cell they cancel when the two are equal (with
*   equal gm/C). qnet_diff = qnet_pcell - qnet_ncell (budget: within 0.012 fC).
*   The tracked level is read where the error's tracked current is; the
*   PMOS cell's 7 ns track has not settled there (its gate still moves by
*   about 0.5 to 2.6 mV/ns, 3.7 at ss_cold and 75 uA), so part of its qnet is
*   settling: qsettle_ncell_25ua_fc ... qsettle_pcell_75ua_fc is that part,
*   estimated as cgate times the gate's slope over the 0.5 ns before the
*   tracked instant times the time from there to the opening (ton, top).
*   The settling slows as it goes and as the switch's resistance rises over
*   its last 0.3 ns, so this bounds its size from above. qnet less qsettle
*   estimates the charge of the switch and its dummy alone.
*   The held level is read with io at the readout level, which sits below
*   (NMOS) or above (PMOS) the tracked io by the readout switch's drop; the
*   kit models give no io-to-gate capacitance across the open switch (an .ac
*   run of the copy: below 1e-25 F), so io reaches the gate only through
*   M1's drain, which the regulated cascode holds.
.option reltol=1e-4 method=gear rshunt=1e15
.include $ROOT/build/xschem/huitra_ncell.spice
.include $ROOT/build/xschem/huitra_pcell.spice
.include $ROOT/build/xschem/huitra_boot.spice
.include $ROOT/build/xschem/huitra_bref.spice
.include $ROOT/build/xschem/huitra_bias.spice

Vdd vdd 0 {vdd}
* the corner's 1.2 V supply: nothing here runs from it, but a corner that
* does not set it stops the deck
Vdd12 vdd12 0 {vdd12}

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

* live copies of the two memory halves for the gate capacitance: every port
* copies the cell's own node (no load on it); the copy's gate rises 1 mV
* above the cell's gate from 72 to 74 ns, in both cells' held windows
Ernio rnio 0 ion 0 1
Ernsg rnsg 0 sgn 0 1
Ernsd rnsd 0 sdn 0 1
Ernxs rnxs 0 xsn 0 1
Erncg rncg 0 cgn 0 1
Brngate rngate 0 v = v(gaten) + 1m*((time < 72n) ? 0 : ((time > 74n) ? 1 : (1 - cos(pi*(time - 72n)/2n))/2))
xrn rnio rnsg rnsd rngate rnxs rncg 0 huitra_nmem
Erpio rpio 0 iop 0 1
Erpsg rpsg 0 sgp 0 1
Erpsd rpsd 0 sdp 0 1
Erpxs rpxs 0 xsp 0 1
Erpcg rpcg 0 cgp 0 1
Erpvdd rpvdd 0 vdd 0 1
Brpgate rpgate 0 v = v(gatep) + 1m*((time < 72n) ? 0 : ((time > 74n) ? 1 : (1 - cos(pi*(time - 72n)/2n))/2))
xrp rpio rpsg rpsd rpgate rpxs rpcg rpvdd 0 huitra_pmem

.control
* one thread a run (ngspice with OpenMP takes two unless told)
set num_threads=1
set noaskquit
save i(vmin) i(vrdn) i(vmip) i(vrdp) v(ion) v(iop) v(sgn) v(sgp) v(vr) v(vl)
+ v(gaten) v(gatep)
+ @n.xn.xmem.xms.nsg13_hv_nmos[vth] @n.xp.xmem.xms.nsg13_hv_nmos[vth]
+ @n.xn.xmem.xm1.nsg13_hv_nmos[gm] @n.xp.xmem.xm1.nsg13_hv_pmos[gm]
+ i(brngate) i(brpgate)
let fails = 0
foreach cur 50 25 75
  let ival = $cur * 1e-6
  alter iinn dc = $&ival
  alter iinp dc = $&ival
  * tracked io levels for the readout: each cell's at the end of its second
  * track. The first starts from the operating point, where the gates float
  * behind open switches: at some corners and currents it leaves the NMOS
  * cell's gate near 0.1 V, its amplifier off and its cascode gate at vdd,
  * and that cell is still leaving this state at the end of its first track
  * (io up to 0.32 V low at every corner but tt, and at tt with 2.97 V;
  * doc/failures.md)
  tran 10p 42.6n
  let lvn = -1
  let lvp = -1
  meas tran lvn find v(ion) at=42.5n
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
  * the readout level must be the tracked io of the measured period (the
  * PMOS cell's differs by up to 7 mV, its track being short)
  let tion = -1
  let tiop = -1
  meas tran tion find v(ion) at=67.5n
  meas tran tiop find v(iop) at=58.95n
  if abs(tion - $lvn_s) > 20m | abs(tiop - $lvp_s) > 20m
    echo "Error: readout level not the tracked io level at $cur uA"
    let fails = fails + 1
  end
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
  * switch overdrive at the tracked instant: gate less the higher of io and
  * the memory gate, less the switch's own threshold
  let ovdnw = v(sgn) - (v(ion) + gn + abs(v(ion) - gn))/2 - @n.xn.xmem.xms.nsg13_hv_nmos[vth]
  let ovdpw = v(sgp) - (v(iop) + gp + abs(v(iop) - gp))/2 - @n.xp.xmem.xms.nsg13_hv_nmos[vth]
  let ovdn = -9
  let ovdp = -9
  meas tran ovdn find ovdnw at=67.5n
  meas tran ovdp find ovdpw at=58.95n
  * gate capacitance at the held level: charge into the copy's gate over its
  * 1 mV rise (ngspice counts a source's current from its + node through the
  * source, so the charge it gives the gate integrates negative)
  let qcn = 1
  let qcp = 1
  meas tran qcn integ i(brngate) from=71.9n to=74.1n
  meas tran qcp integ i(brpgate) from=71.9n to=74.1n
  if ovdn < -8 | ovdp < -8 | qcn >= 0 | qcp >= 0
    echo "Error: switch overdrive or gate capacitance not measured at $cur uA"
    let fails = fails + 1
  end
  let cgn_ff = -1e15*qcn/1m
  let cgp_ff = -1e15*qcp/1m
  * net gate charge, the charge added to the memory gate, in fC
  let qnetn = cgn_ff*(gn2 - gn0)
  let qnetp = cgp_ff*(gp2 - gp0)
  let qnetd = qnetp - qnetn
  * the part of it that is the track still settling: the gate's slope over
  * the last 0.5 ns before the tracked instant, carried on to the opening
  let gna = 9
  let gpa = 9
  meas tran gna find v(gaten) at=67n
  meas tran gpa find v(gatep) at=58.45n
  if gna > 8 | gpa > 8
    echo "Error: track slope not measured at $cur uA"
    let fails = fails + 1
  end
  let qsetn = cgn_ff*(gn0 - gna)*(ton - 67.5n)/0.5n
  let qsetp = cgp_ff*(gp0 - gpa)*(top - 58.95n)/0.5n
  if $cur = 50
    * gm of each memory device at the tracked instant
    let gmnw = @n.xn.xmem.xm1.nsg13_hv_nmos[gm]
    let gmpw = @n.xp.xmem.xm1.nsg13_hv_pmos[gm]
    let gmn = -1
    let gmp = -1
    meas tran gmn find gmnw at=67.5n
    meas tran gmp find gmpw at=58.95n
    if gmn <= 0 | gmp <= 0
      echo "Error: memory device gm not measured at $cur uA"
      let fails = fails + 1
    end
    let gmn_us = 1e6*gmn
    let gmp_us = 1e6*gmp
    * gm/C in 1/ns: uS over fF is 1e9 per second
    let gmcn = gmn_us/cgn_ff
    let gmcp = gmp_us/cgp_ff
    let gmcd = 100*(gmcp/gmcn - 1)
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
    echo "gm_ncell_us = $&gmn_us"
    echo "gm_pcell_us = $&gmp_us"
    echo "cgate_ncell_ff = $&cgn_ff"
    echo "cgate_pcell_ff = $&cgp_ff"
    echo "gmc_ncell_per_ns = $&gmcn"
    echo "gmc_pcell_per_ns = $&gmcp"
    echo "gmc_diff_pct = $&gmcd"
  else
    echo "error_ncell_{$cur}u_pct = $&en"
    echo "error_pcell_{$cur}u_pct = $&ep"
    echo "cgate_ncell_{$cur}ua_ff = $&cgn_ff"
    echo "cgate_pcell_{$cur}ua_ff = $&cgp_ff"
  end
  echo "dip_ncell_{$cur}u_mv = $&dipn"
  echo "dip_pcell_{$cur}u_mv = $&dipp"
  echo "vov_nswitch_{$cur}u_v = $&vovn"
  echo "vov_pswitch_{$cur}u_v = $&vovp"
  echo "ovd_nswitch_{$cur}ua_v = $&ovdn"
  echo "ovd_pswitch_{$cur}ua_v = $&ovdp"
  echo "qnet_ncell_{$cur}ua_fc = $&qnetn"
  echo "qnet_pcell_{$cur}ua_fc = $&qnetp"
  echo "qnet_diff_{$cur}ua_fc = $&qnetd"
  echo "qsettle_ncell_{$cur}ua_fc = $&qsetn"
  echo "qsettle_pcell_{$cur}ua_fc = $&qsetp"
end
if fails > 0
  echo "Error: $&fails measures failed"
end
* CPU time (analysis time) and time points of the run, for the cost table
rusage time tranpoints
.endc
.end
