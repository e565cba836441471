Huitra double cell: sampled noise, an estimate from .noise
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the noise of one delivered sample is estimated from .noise in
* fixed states, as in benches/loop.sp: each cell alone in its sampling state
* (switch gate at io + vdd, current forced into io), then each cell holding
* and driving the other, which samples. A memory gate's noise is frozen as
* charge when its switch opens: v(gate) counts up to 10 GHz, past the corner
* of the switch's own noise on the gate (a few GHz), and channel noise up to
* 1 THz. Above 10 GHz the rest (gate, well and junction resistances, the
* MIM's 55 mOhm) only moves v(gate) through capacitances, which takes no
* charge on or off the held node.
* Each device's noise is integrated here from the noise1 spectra: ngspice's
* per-device totals in the noise2 plot are mislabelled for the kit's OSDI
* models. No KLU: it breaks .noise.
.option reltol=1e-4 method=gear
.include $ROOT/build/xschem/huitra_nmem.spice
.include $ROOT/build/xschem/huitra_namp.spice
.include $ROOT/build/xschem/huitra_pmem.spice
.include $ROOT/build/xschem/huitra_pamp.spice
.include $ROOT/build/xschem/huitra_bias.spice

Vdd vdd 0 {vdd}
* the corner's 1.2 V supply: nothing here runs from it, but a corner that
* does not set it stops the deck
Vdd12 vdd12 0 {vdd12}
* temperature in kelvin, for kT/C
Btemp tk 0 v = temper + 273.15

* NMOS cell
Irefn vdd irefn 20u
xbn irefn 0 vdd vbpn vbnn vdd 0 huitra_bias
xmn ion sgn sdn gn xsn cgn 0 huitra_nmem
xan xsn cgn vbpn vdd 0 huitra_namp
* Iinn forces the sampled current; ac 1 only names it as the noise input.
Iinn 0 ion dc 25u ac 1
Vsgn sgn ion dc {vdd}
* dummy switch gate: low while sampling, high while holding
Vsdn sdn 0 dc 0
* Holding: Vgn keeps the gate at its sampled level through 1 GOhm, without
* noise: the sample's own noise is counted in the sampling state.
Vgn vgn 0 dc 1.0
Rgn vgn gn 1G noisy=0

* PMOS cell
Irefp vdd irefp 20u
xbp irefp 0 vdd vbpp vbnp vdd 0 huitra_bias
xmp iop sgp sdp gp xsp cgp vdd 0 huitra_pmem
xap xsp cgp vbnp vdd 0 huitra_pamp
Iinp iop 0 dc 25u ac 1
Vsgp sgp iop dc {vdd}
Vsdp sdp 0 dc 0
Vgp vgp 0 dc 2.2
Rgp vgp gp 1G noisy=0

* io link: open while both cells sample, closed while one drives the other
Rlink ion iop 1e12 noisy=0

* kT/C check: kit poly resistor into a kit MIM of the NMOS cell's size
Vrc rcs 0 dc 0 ac 1
XRrc rcs rc 0 rppd w=0.5u l=10u
XCrc rc 0 cap_cmim w=5.7u l=5.7u

.control
set num_threads=1
set noaskquit
* Noise sweep: 50 points a decade from 1 kHz to 1 THz, so that index 150
* is 1 MHz, 250 100 MHz, 300 1 GHz, 325 3.2 GHz, 350 10 GHz, 375 32 GHz,
* 400 100 GHz and 450 1 THz. Figures are kept in shell variables, which
* outlive the plots.
set nmos = ( n.xmn.xm1.nsg13_hv_nmos n.xmn.xm2.nsg13_hv_nmos n.xmn.xms.nsg13_hv_nmos n.xmn.xmdm.nsg13_hv_nmos n.xan.xma.nsg13_hv_nmos n.xan.xml.nsg13_hv_pmos n.xbn.xmn0.nsg13_hv_nmos n.xbn.xmn1.nsg13_hv_nmos n.xbn.xms1.nsg13_hv_nmos n.xbn.xmp1.nsg13_hv_pmos n.xbn.xmp2.nsg13_hv_pmos n.xbn.xmn2.nsg13_hv_nmos n.xbn.xmpu.nsg13_hv_pmos n.xbn.xmnd.nsg13_hv_nmos )
set pmos = ( n.xmp.xm1.nsg13_hv_pmos n.xmp.xm2.nsg13_hv_pmos n.xmp.xms.nsg13_hv_nmos n.xmp.xmdm.nsg13_hv_nmos n.xap.xma.nsg13_hv_pmos n.xap.xml.nsg13_hv_nmos n.xbp.xmn0.nsg13_hv_nmos n.xbp.xmn1.nsg13_hv_nmos n.xbp.xms1.nsg13_hv_nmos n.xbp.xmp1.nsg13_hv_pmos n.xbp.xmp2.nsg13_hv_pmos n.xbp.xmn2.nsg13_hv_nmos n.xbp.xmpu.nsg13_hv_pmos n.xbp.xmnd.nsg13_hv_nmos )
set nres = ( r.xmn.xc1.r1 r.xan.xcc.r1 )
set pres = ( r.xmp.xc1.r1 r.xap.xcc.r1 )
set cdev = ( n.xrrc.nr1 r.xcrc.r1 )
* noise sources of the kit's MOS model, each checked for a negative or nan
* density (a resistor's is its thermal noise)
set msrc = ( idid igig rgate rbulk rwell rjund rjuns flicker ibd ibs igs igd rsource rdrain ididedge )
set fails = 0
set nsrc = 0
set nbad = 0
op
let v = v(vdd)
set supply = "$&v"
let v = v(tk)
set tk = "$&v"
echo "temp_k = $tk"

* kT/C check: the resistor's noise on the MIM alone (without the MIM's R1)
let cm = @c.xcrc.c1[capacitance]
set cm = "$&cm"
noise v(rc) vrc dec 50 1k 1T 1
setplot previous
let r = integ(onoise_n.xrrc.nr1^2)
let m = integ(onoise_r.xcrc.r1^2)
let vr = sqrt(r[450])*1e6
let vm = sqrt(m[450])*1e6
let kc = sqrt(1.380649e-23*$tk/$cm)*1e6
let rr = vr/kc
let cf = $cm*1e15
echo "c_rc_check_ff = $&cf"
echo "vn_rc_check_uv = $&vr"
echo "ktc_rc_check_uv = $&kc"
echo "ratio_rc_check = $&rr"
echo "vn_rc_check_mim_series_uv = $&vm"
if abs(rr - 1) > 0.02
  echo "Error: the kit resistor on the kit MIM misses kT/C by more than 2%"
  set fails = "$fails + 1"
end
destroy all

foreach cur 25 50 75
  * sampling state, both cells (as in loop.sp)
  let iset = $cur*1e-6
  alter iinn dc = iset
  alter iinp dc = iset
  alter rlink = 1e12
  alter vsgn dc = $supply
  alter vsgp dc = $supply
  alter vsdn dc = 0
  alter vsdp dc = 0
  op
  let v = v(gn)
  set gate_n = "$&v"
  let v = v(gp)
  set gate_p = "$&v"
  let v = v(ion)
  set io_n = "$&v"
  let v = v(iop)
  set io_p = "$&v"
  let idn = abs(@n.xmn.xm1.nsg13_hv_nmos[ids])*1e6
  let idp = abs(@n.xmp.xm1.nsg13_hv_pmos[ids])*1e6
  if abs(idn - $cur) > 0.02*$cur | abs(idp - $cur) > 0.02*$cur
    echo "Error: memory devices carry $&idn and $&idp uA while sampling, set $cur uA"
    set fails = "$fails + 1"
  end
  * gm and gate capacitance of each memory device; MIM and wire from the kit
  let v = @n.xmn.xm1.nsg13_hv_nmos[gm]
  set gm_n = "$&v"
  let v = @n.xmp.xm1.nsg13_hv_pmos[gm]
  set gm_p = "$&v"
  let v = @n.xmn.xm1.nsg13_hv_nmos[cgg]
  set cgg_n = "$&v"
  let v = @n.xmp.xm1.nsg13_hv_pmos[cgg]
  set cgg_p = "$&v"
  let v = @c.xmn.xc1.c1[capacitance] + @c.xmn.xc2.c1[capacitance]
  set cext_n = "$&v"
  let v = @c.xmp.xc1.c1[capacitance] + @c.xmp.xc2.c1[capacitance]
  set cext_p = "$&v"
  if $cur = 50
    let v = @c.xmn.xc1.c1[capacitance]*1e15
    echo "c_mim_ncell_ff = $&v"
    let v = @c.xmn.xc2.c1[capacitance]*1e15
    echo "c_wire_ncell_ff = $&v"
    let v = @c.xmp.xc1.c1[capacitance]*1e15
    echo "c_mim_pcell_ff = $&v"
    let v = @c.xmp.xc2.c1[capacitance]*1e15
    echo "c_wire_pcell_ff = $&v"
  end

  * Cases: 0 and 1 sample each cell alone; 2 holds the NMOS cell into the
  * PMOS cell, which samples; 3 holds the PMOS cell into an NMOS cell, as
  * into the next macro's. rx is the cell whose gate is read: 0 NMOS, 1 PMOS.
  foreach case 0 1 2 3
    if $case = 0 | $case = 3
      set rx = 0
      set c = ncell
      set m1 = n.xmn.xm1.nsg13_hv_nmos
      set m2 = n.xmn.xm2.nsg13_hv_nmos
      set ms = n.xmn.xms.nsg13_hv_nmos
      set md = n.xmn.xmdm.nsg13_hv_nmos
      set ma = n.xan.xma.nsg13_hv_nmos
      set ml = n.xan.xml.nsg13_hv_pmos
      set mim = r.xmn.xc1.r1
      set cc = r.xan.xcc.r1
    else
      set rx = 1
      set c = pcell
      set m1 = n.xmp.xm1.nsg13_hv_pmos
      set m2 = n.xmp.xm2.nsg13_hv_pmos
      set ms = n.xmp.xms.nsg13_hv_nmos
      set md = n.xmp.xmdm.nsg13_hv_nmos
      set ma = n.xap.xma.nsg13_hv_pmos
      set ml = n.xap.xml.nsg13_hv_nmos
      set mim = r.xmp.xc1.r1
      set cc = r.xap.xcc.r1
    end
    if $case = 2
      alter iinn dc = 0
      alter iinp dc = 0
      alter rlink = 1m
      alter vgn dc = $gate_n
      * switch gate at 0 V: io settles near the PMOS cell's level
      let v = -$io_p
      alter vsgn dc = $&v
      alter vsdn dc = $supply
      alter vsgp dc = $supply
      alter vsdp dc = 0
    end
    if $case = 3
      alter vgp dc = $gate_p
      let v = -$io_n
      alter vsgp dc = $&v
      alter vsdp dc = $supply
      alter vsgn dc = $supply
      alter vsdn dc = 0
    end
    if $case > 1
      op
      let idn = abs(@n.xmn.xm1.nsg13_hv_nmos[ids])*1e6
      let idp = abs(@n.xmp.xm1.nsg13_hv_pmos[ids])*1e6
      if abs(idn - $cur) > 0.02*$cur | abs(idp - $cur) > 0.02*$cur
        echo "Error: NMOS cell $&idn uA, PMOS cell $&idp uA, case $case, set $cur uA"
        set fails = "$fails + 1"
      end
    end
    if $rx = 0
      let v = @n.xmn.xm1.nsg13_hv_nmos[gm]
      set gm_rx = "$&v"
      noise v(gn) iinn dec 50 1k 1T 1
    else
      let v = @n.xmp.xm1.nsg13_hv_pmos[gm]
      set gm_rx = "$&v"
      noise v(gp) iinp dec 50 1k 1T 1
    end
    let v = onoise_total
    set total = "$&v"
    setplot previous
    let v = length(frequency)
    let f = frequency[450]
    if v <> 451 | abs(f/1e12 - 1) > 1e-6
      echo "Error: unexpected noise sweep, case $case, $cur uA"
      set fails = "$fails + 1"
    end
    * Cumulative integrals of each side's devices (c) and of their channel
    * noise (h). The frozen noise is v(gate) up to 10 GHz, plus the channel
    * noise above it (see the head of the deck).
    let call = integ(onoise_spectrum^2)
    let cn = 0*frequency
    let hn = 0*frequency
    let cp = 0*frequency
    let hp = 0*frequency
    let crc = 0*frequency
    foreach d $nmos
      let cn = cn + integ(onoise_{$d}^2)
      let hn = hn + integ(onoise_{$d}_idid^2) + integ(onoise_{$d}_flicker^2)
    end
    foreach d $pmos
      let cp = cp + integ(onoise_{$d}^2)
      let hp = hp + integ(onoise_{$d}_idid^2) + integ(onoise_{$d}_flicker^2)
    end
    foreach d $nres
      let cn = cn + integ(onoise_{$d}^2)
    end
    foreach d $pres
      let cp = cp + integ(onoise_{$d}^2)
    end
    foreach d $cdev
      let crc = crc + integ(onoise_{$d}^2)
    end
    if $rx = 0
      let fown = cn + hn[450] - hn
      let foth = cp + hp[450] - hp
      let craw = cn
      let hown = hn
      let hoth = hp
    else
      let fown = cp + hp[450] - hp
      let foth = cn + hn[450] - hn
      let craw = cp
      let hown = hp
      let hoth = hn
    end
    * every device listed, and the integral agrees with ngspice's own
    let gap = abs(cn[450] + cp[450] + crc[450] - call[450])/call[450]
    let agree = abs(call[450]/$total^2 - 1)
    if gap > 1e-3 | agree > 0.01
      echo "Error: device lists or integral off, case $case, $cur uA: gap $&gap, agreement $&agree"
      set fails = "$fails + 1"
    end
    * the last decade of channel noise adds under 1% of the frozen noise
    if $case < 2
      let tail = (hown[450] - hown[400])/fown[350]
    else
      let tail = (hoth[450] - hoth[400])/foth[350]
    end
    if tail > 0.01
      echo "Error: channel noise not converged at 1 THz, case $case, $cur uA"
      set fails = "$fails + 1"
    end
    * negative or nan densities, each source of each device
    foreach d $nmos $pmos
      foreach s $msrc
        let lo = vecmin(onoise_{$d}_{$s})
        let mn = mean(onoise_{$d}_{$s})
        let t = $nsrc + 1
        set nsrc = "$&t"
        if lo < 0 | mn < 0 | mn <> mn
          echo "Error: negative or nan noise density, $d $s, case $case, $cur uA"
          let t = $nbad + 1
          set nbad = "$&t"
        end
      end
    end
    foreach d $nres $pres
      let lo = vecmin(onoise_{$d}_thermal)
      let mn = mean(onoise_{$d}_thermal)
      let t = $nsrc + 1
      set nsrc = "$&t"
      if lo < 0 | mn < 0 | mn <> mn
        echo "Error: negative or nan noise density, $d thermal, case $case, $cur uA"
        let t = $nbad + 1
        set nbad = "$&t"
      end
    end
    if $case < 2
      * the cell's own sampled noise, against kT/C
      let vg = sqrt(fown[350])*1e6
      let v3 = sqrt(fown[325])*1e6
      let v30 = sqrt(fown[375])*1e6
      let v1 = sqrt(craw[300])*1e6
      let vraw = sqrt(craw[450])*1e6
      let vlow = sqrt(craw[150])*1e6
      if $rx = 0
        let cg = $cgg_n + $cext_n
      else
        let cg = $cgg_p + $cext_p
      end
      let ktc = sqrt(1.380649e-23*$tk/cg)*1e6
      let ratio = vg/ktc
      let in = vg*$gm_rx*1e3
      let cgf = cg*1e15
      let gmu = $gm_rx*1e6
      echo "gm_{$c}_{$cur}u_us = $&gmu"
      echo "c_gate_{$c}_{$cur}u_ff = $&cgf"
      echo "vn_gate_{$c}_{$cur}u_uv = $&vg"
      echo "vn_gate_{$c}_{$cur}u_cut_3ghz_uv = $&v3"
      echo "vn_gate_{$c}_{$cur}u_cut_30ghz_uv = $&v30"
      echo "vn_gate_{$c}_{$cur}u_to_1ghz_uv = $&v1"
      echo "vn_gate_{$c}_{$cur}u_to_1thz_uv = $&vraw"
      echo "vn_gate_{$c}_{$cur}u_below_1mhz_uv = $&vlow"
      echo "ktc_{$c}_{$cur}u_uv = $&ktc"
      echo "ratio_{$c}_{$cur}u = $&ratio"
      echo "in_{$c}_{$cur}u_na = $&in"
      * where it comes from, by the same rule, in uV on the gate
      let h = integ(onoise_{$m1}_idid^2) + integ(onoise_{$m1}_flicker^2)
      let q = integ(onoise_{$m1}^2) + h[450] - h
      let v = sqrt(q[350])*1e6
      echo "vn_part_{$c}_{$cur}u_memory_uv = $&v"
      let q = integ(onoise_{$m1}_rgate^2) + integ(onoise_{$m1}_igig^2)
      let v = sqrt(q[350])*1e6
      echo "vn_part_{$c}_{$cur}u_memory_gate_terms_uv = $&v"
      let h = integ(onoise_{$m2}_idid^2) + integ(onoise_{$m2}_flicker^2)
      let q = integ(onoise_{$m2}^2) + h[450] - h
      let v = sqrt(q[350])*1e6
      echo "vn_part_{$c}_{$cur}u_cascode_uv = $&v"
      let q = integ(onoise_{$m2}^2)
      let v = sqrt(q[250])*1e6
      echo "vn_part_{$c}_{$cur}u_cascode_to_100mhz_uv = $&v"
      let q = integ(onoise_{$ms}^2) + integ(onoise_{$md}^2)
      let h = integ(onoise_{$ms}_idid^2) + integ(onoise_{$md}_idid^2) + integ(onoise_{$ms}_flicker^2) + integ(onoise_{$md}_flicker^2)
      let q = q + h[450] - h
      let v = sqrt(q[350])*1e6
      echo "vn_part_{$c}_{$cur}u_switch_uv = $&v"
      let q = integ(onoise_{$ma}^2) + integ(onoise_{$ml}^2) + integ(onoise_{$cc}^2)
      let h = integ(onoise_{$ma}_idid^2) + integ(onoise_{$ml}_idid^2) + integ(onoise_{$ma}_flicker^2) + integ(onoise_{$ml}_flicker^2)
      let q = q + h[450] - h
      let v = sqrt(q[350])*1e6
      echo "vn_part_{$c}_{$cur}u_amplifier_uv = $&v"
      if $rx = 0
        set in_n = "$&in"
      else
        set in_p = "$&in"
      end
    else
      * the holding cell's noise as the sampling cell freezes it
      let vd = sqrt(foth[350])*1e6
      let vd1 = sqrt(foth[300])*1e6
      let vr = sqrt(fown[350])*1e6
      let in = vd*$gm_rx*1e3
      if $rx = 1
        set d = ncell
        set ind_n = "$&in"
      else
        set d = pcell
        set ind_p = "$&in"
      end
      echo "vn_drive_{$d}_{$cur}u_uv = $&vd"
      echo "vn_drive_{$d}_{$cur}u_to_1ghz_uv = $&vd1"
      echo "vn_gate_{$c}_driven_{$cur}u_uv = $&vr"
      echo "in_drive_{$d}_{$cur}u_na = $&in"
    end
    destroy all
  end
  * one delivered sample at this current
  let s2 = $in_n^2 + $in_p^2
  let d2 = s2 + $ind_n^2 + $ind_p^2
  let v = sqrt(s2)
  echo "in_dcell_sampled_{$cur}u_na = $&v"
  let v = sqrt(d2)
  echo "in_dcell_{$cur}u_na = $&v"
  if $cur = 25
    set q25 = "$&d2"
    set s25 = "$&s2"
  end
  if $cur = 50
    set q50 = "$&d2"
    set s50 = "$&s2"
  end
  if $cur = 75
    set q75 = "$&d2"
    set s75 = "$&s2"
  end
end

* Noise power over a sine of amplitude A about 50 uA, from the parabola
* through 25, 50 and 75 uA: p50 + (p25 + p75 - 2 p50) A^2 / (4 * 25^2).
foreach grp 0 1
  if $grp = 0
    let p25 = $q25
    let p50 = $q50
    let p75 = $q75
    set n = ""
  else
    let p25 = $s25
    let p50 = $s50
    let p75 = $s75
    set n = "_sampled"
  end
  let bend = (p25 + p75 - 2*p50)/(4*625)
  let itone = sqrt(p50 + bend*400)
  let ifull = sqrt(p50 + bend*625)
  let snrtone = db(20e3/sqrt(2)/itone)
  let snrfull = db(25e3/sqrt(2)/ifull)
  echo "in_dcell{$n}_tone_na = $&itone"
  echo "in_dcell{$n}_fullscale_na = $&ifull"
  echo "snr{$n}_tone_db = $&snrtone"
  echo "snr{$n}_fullscale_db = $&snrfull"
end
echo "noise_sources_checked = $nsrc"
echo "noise_sources_negative_or_nan = $nbad"
let nf = $fails + $nbad
if nf > 0
  echo "Error: $&nf checks failed"
end
.endc
.end
