Huitra regulated-cascode loop margins, sampling and holding
* Both cells are built from their two halves, the memory and the regulating
* amplifier, so that a Tian probe (Vt, It) can open each loop at the amplifier
* input. Each cell has its own bias block, so neither probe reaches the other
* loop. The control loop below runs every case: 25, 50 and 75 uA, each sampled
* and then held, both cells at once. Every case sets its state explicitly, and
* the deck fails unless each memory device carries its set current within 2%.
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

* NMOS cell
Irefn vdd irefn 20u
xbn irefn 0 vdd vbpn vbnn vdd 0 huitra_bias
xmn ion sgn sdn gn xrn cgn 0 huitra_nmem
xan xin cgn vbpn vdd 0 huitra_namp
Vtn xin xrn dc 0 ac 0
Itn 0 xin dc 0 ac 0
* Sampling: Iinn sets the current, Vsgn holds the switch gate at io + vdd
* (the boot drive's level) and Rion is open. Holding: Iinn is 0, Rion ties io
* to Vion, Vsgn brings the switch gate to 0 V and Vgn holds the memory gate
* through Rgn: 1 GOhm is open above a few kHz, and pA of leakage move it by uV.
Iinn 0 ion dc 25u
Vion vion 0 dc 2.2
Rion vion ion 1e12
Vsgn sgn ion dc {vdd}
* dummy switch gate: low while sampling, high while holding
Vsdn sdn 0 dc 0
Vgn vgn 0 dc 1.0
Rgn vgn gn 1G

* PMOS cell
Irefp vdd irefp 20u
xbp irefp 0 vdd vbpp vbnp vdd 0 huitra_bias
xmp iop sgp sdp gp xrp cgp vdd 0 huitra_pmem
xap xip cgp vbnp vdd 0 huitra_pamp
Vtp xip xrp dc 0 ac 0
Itp 0 xip dc 0 ac 0
Iinp iop 0 dc 25u
Viop viop 0 dc 1.1
Riop viop iop 1e12
Vsgp sgp iop dc {vdd}
Vsdp sdp 0 dc 0
Vgp vgp 0 dc 2.2
Rgp vgp gp 1G

.control
* one thread a run (ngspice with OpenMP takes two unless told)
set num_threads=1
set noaskquit
* Results are kept in shell variables, which outlive the plots that op and ac make.
* Cases: cur in uA; st 0 samples, 1 holds (sampling first, so that the hold
* case takes its gate and io levels from it); cell 0 is NMOS, 1 is PMOS.
op
let v = v(vdd)
set supply = "$&v"
set fails = 0
set pm_n = 999
set pm_p = 999
foreach cur 25 50 75
  foreach st 0 1
    if $st = 0
      set stn = samp
      let iset = $cur*1e-6
      alter iinn dc = iset
      alter iinp dc = iset
      alter rion = 1e12
      alter riop = 1e12
      alter vsgn dc = $supply
      alter vsgp dc = $supply
      alter vsdn dc = 0
      alter vsdp dc = 0
    else
      set stn = hold
      alter iinn dc = 0
      alter iinp dc = 0
      alter vgn dc = $gate_n
      alter vgp dc = $gate_p
      * each cell holds into the other cell's input level at the same current
      alter vion dc = $io_p
      alter viop dc = $io_n
      alter rion = 1m
      alter riop = 1m
      * switch gates at 0 V
      let v = -$io_p
      alter vsgn dc = $&v
      let v = -$io_n
      alter vsgp dc = $&v
      alter vsdn dc = $supply
      alter vsdp dc = $supply
    end
    op
    if $st = 0
      let v = v(gn)
      set gate_n = "$&v"
      let v = v(gp)
      set gate_p = "$&v"
      let v = v(ion)
      set io_n = "$&v"
      let v = v(iop)
      set io_p = "$&v"
    end
    let idn = abs(@n.xmn.xm1.nsg13_hv_nmos[ids])*1e6
    let idp = abs(@n.xmp.xm1.nsg13_hv_pmos[ids])*1e6
    set idn = "$&idn"
    set idp = "$&idp"
    echo "id_ncell_{$stn}_{$cur}u_ua = $idn"
    echo "id_pcell_{$stn}_{$cur}u_ua = $idp"
    if abs($idn - $cur) > 0.02*$cur
      echo "Error: NMOS memory device carries $idn uA, set $cur uA ($stn)"
      set fails = "$fails + 1"
    end
    if abs($idp - $cur) > 0.02*$cur
      echo "Error: PMOS memory device carries $idp uA, set $cur uA ($stn)"
      set fails = "$fails + 1"
    end
    * Tian: voltage injection, then current injection
    alter @itn[acmag] = 0
    alter @itp[acmag] = 0
    alter @vtn[acmag] = 1
    alter @vtp[acmag] = 1
    ac dec 40 10k 30G
    set acv = $curplot
    let v1n = v(xin)
    let i1n = i(vtn)
    let v1p = v(xip)
    let i1p = i(vtp)
    alter @vtn[acmag] = 0
    alter @vtp[acmag] = 0
    alter @itn[acmag] = 1
    alter @itp[acmag] = 1
    ac dec 40 10k 30G
    foreach cell 0 1
      if $cell = 0
        set c = n
        set cn = ncell
        set id = $idn
      else
        set c = p
        set cn = pcell
        set id = $idp
      end
      let tl = -1/(1-1/(2*({$acv}.i1{$c}*v(xi{$c})-{$acv}.v1{$c}*i(vt{$c}))+{$acv}.v1{$c}+i(vt{$c})))
      let mag = abs(tl)
      let ph = 180/pi*cph(tl)
      let t0 = mag[0]
      * a failed meas keeps the old value: preset both to a mark
      let fc = -1
      let phc = -999
      meas ac fc when mag=1 fall=1
      if fc > 0
        meas ac phc find ph at=fc
      end
      if fc < 0 | phc < -900 | t0 < 10
        echo "Error: no crossover in the $cn loop, $stn, $cur uA"
        set fails = "$fails + 1"
      else
        let pm = 180 + phc
        let fcm = fc/1e6
        echo "pm_{$cn}_{$stn}_{$cur}u_deg = $&pm"
        echo "fc_{$cn}_{$stn}_{$cur}u_mhz = $&fcm"
        echo "  at id $id uA, loop gain $&t0 at 10 kHz"
        if $cell = 0
          if pm < $pm_n
            set pm_n = "$&pm"
          end
        else
          if pm < $pm_p
            set pm_p = "$&pm"
          end
        end
      end
    end
  end
end
let nf = $fails
if nf > 0
  echo "Error: $&nf checks failed, no margin is reported"
else
  echo "pm_ncell_deg = $pm_n"
  echo "pm_pcell_deg = $pm_p"
end
* CPU time (analysis time) and time points of the run, for the cost table
rusage time tranpoints
.endc
.end
