Huitra regulated-cascode loop margins, sampling and holding
.option reltol=1e-4 method=gear
.include $ROOT/build/xschem/huitra_ncell.spice
.include $ROOT/build/xschem/huitra_pcell.spice
.include $ROOT/build/xschem/huitra_bias.spice

Vdd vdd 0 {vdd}

* Each cell is built from its two halves, the memory and the regulating
* amplifier, so that a Tian probe can open the loop at the amplifier input.
* Every copy has its own bias block, so no injection reaches another loop.

* NMOS cell, sampling, 25 uA
Iref_nsamp25 vdd iref_nsamp25 20u
xb_nsamp25 iref_nsamp25 0 vdd vbp_nsamp25 vbn_nsamp25 vdd 0 huitra_bias
xm_nsamp25 io_nsamp25 sg_nsamp25 xr_nsamp25 cg_nsamp25 0 huitra_nmem
xa_nsamp25 xi_nsamp25 cg_nsamp25 vbp_nsamp25 vdd 0 huitra_namp
Vt_nsamp25 xi_nsamp25 xr_nsamp25 dc 0 ac 0
It_nsamp25 0 xi_nsamp25 dc 0 ac 0
Iin_nsamp25 0 io_nsamp25 25u
Esg_nsamp25 sg_nsamp25 io_nsamp25 vdd 0 1

* NMOS cell, sampling, 50 uA
Iref_nsamp50 vdd iref_nsamp50 20u
xb_nsamp50 iref_nsamp50 0 vdd vbp_nsamp50 vbn_nsamp50 vdd 0 huitra_bias
xm_nsamp50 io_nsamp50 sg_nsamp50 xr_nsamp50 cg_nsamp50 0 huitra_nmem
xa_nsamp50 xi_nsamp50 cg_nsamp50 vbp_nsamp50 vdd 0 huitra_namp
Vt_nsamp50 xi_nsamp50 xr_nsamp50 dc 0 ac 0
It_nsamp50 0 xi_nsamp50 dc 0 ac 0
Iin_nsamp50 0 io_nsamp50 50u
Esg_nsamp50 sg_nsamp50 io_nsamp50 vdd 0 1

* NMOS cell, sampling, 75 uA
Iref_nsamp75 vdd iref_nsamp75 20u
xb_nsamp75 iref_nsamp75 0 vdd vbp_nsamp75 vbn_nsamp75 vdd 0 huitra_bias
xm_nsamp75 io_nsamp75 sg_nsamp75 xr_nsamp75 cg_nsamp75 0 huitra_nmem
xa_nsamp75 xi_nsamp75 cg_nsamp75 vbp_nsamp75 vdd 0 huitra_namp
Vt_nsamp75 xi_nsamp75 xr_nsamp75 dc 0 ac 0
It_nsamp75 0 xi_nsamp75 dc 0 ac 0
Iin_nsamp75 0 io_nsamp75 75u
Esg_nsamp75 sg_nsamp75 io_nsamp75 vdd 0 1

* NMOS cell, holding, 25 uA
Iref_nhold25 vdd iref_nhold25 20u
xb_nhold25 iref_nhold25 0 vdd vbp_nhold25 vbn_nhold25 vdd 0 huitra_bias
xm_nhold25 io_nhold25 sg_nhold25 xr_nhold25 cg_nhold25 0 huitra_nmem
xa_nhold25 xi_nhold25 cg_nhold25 vbp_nhold25 vdd 0 huitra_namp
Vt_nhold25 xi_nhold25 xr_nhold25 dc 0 ac 0
It_nhold25 0 xi_nhold25 dc 0 ac 0
Vio_nhold25 io_nhold25 0 2.2
Vsg_nhold25 sg_nhold25 0 0
Vg_nhold25 g_nhold25 0 1.0
Rg_nhold25 g_nhold25 xm_nhold25.gate 1G

* NMOS cell, holding, 50 uA
Iref_nhold50 vdd iref_nhold50 20u
xb_nhold50 iref_nhold50 0 vdd vbp_nhold50 vbn_nhold50 vdd 0 huitra_bias
xm_nhold50 io_nhold50 sg_nhold50 xr_nhold50 cg_nhold50 0 huitra_nmem
xa_nhold50 xi_nhold50 cg_nhold50 vbp_nhold50 vdd 0 huitra_namp
Vt_nhold50 xi_nhold50 xr_nhold50 dc 0 ac 0
It_nhold50 0 xi_nhold50 dc 0 ac 0
Vio_nhold50 io_nhold50 0 2.2
Vsg_nhold50 sg_nhold50 0 0
Vg_nhold50 g_nhold50 0 1.0
Rg_nhold50 g_nhold50 xm_nhold50.gate 1G

* NMOS cell, holding, 75 uA
Iref_nhold75 vdd iref_nhold75 20u
xb_nhold75 iref_nhold75 0 vdd vbp_nhold75 vbn_nhold75 vdd 0 huitra_bias
xm_nhold75 io_nhold75 sg_nhold75 xr_nhold75 cg_nhold75 0 huitra_nmem
xa_nhold75 xi_nhold75 cg_nhold75 vbp_nhold75 vdd 0 huitra_namp
Vt_nhold75 xi_nhold75 xr_nhold75 dc 0 ac 0
It_nhold75 0 xi_nhold75 dc 0 ac 0
Vio_nhold75 io_nhold75 0 2.2
Vsg_nhold75 sg_nhold75 0 0
Vg_nhold75 g_nhold75 0 1.0
Rg_nhold75 g_nhold75 xm_nhold75.gate 1G

* PMOS cell, sampling, 25 uA
Iref_psamp25 vdd iref_psamp25 20u
xb_psamp25 iref_psamp25 0 vdd vbp_psamp25 vbn_psamp25 vdd 0 huitra_bias
xm_psamp25 io_psamp25 sg_psamp25 xr_psamp25 cg_psamp25 vdd 0 huitra_pmem
xa_psamp25 xi_psamp25 cg_psamp25 vbn_psamp25 vdd 0 huitra_pamp
Vt_psamp25 xi_psamp25 xr_psamp25 dc 0 ac 0
It_psamp25 0 xi_psamp25 dc 0 ac 0
Iin_psamp25 io_psamp25 0 25u
Esg_psamp25 sg_psamp25 io_psamp25 vdd 0 1

* PMOS cell, sampling, 50 uA
Iref_psamp50 vdd iref_psamp50 20u
xb_psamp50 iref_psamp50 0 vdd vbp_psamp50 vbn_psamp50 vdd 0 huitra_bias
xm_psamp50 io_psamp50 sg_psamp50 xr_psamp50 cg_psamp50 vdd 0 huitra_pmem
xa_psamp50 xi_psamp50 cg_psamp50 vbn_psamp50 vdd 0 huitra_pamp
Vt_psamp50 xi_psamp50 xr_psamp50 dc 0 ac 0
It_psamp50 0 xi_psamp50 dc 0 ac 0
Iin_psamp50 io_psamp50 0 50u
Esg_psamp50 sg_psamp50 io_psamp50 vdd 0 1

* PMOS cell, sampling, 75 uA
Iref_psamp75 vdd iref_psamp75 20u
xb_psamp75 iref_psamp75 0 vdd vbp_psamp75 vbn_psamp75 vdd 0 huitra_bias
xm_psamp75 io_psamp75 sg_psamp75 xr_psamp75 cg_psamp75 vdd 0 huitra_pmem
xa_psamp75 xi_psamp75 cg_psamp75 vbn_psamp75 vdd 0 huitra_pamp
Vt_psamp75 xi_psamp75 xr_psamp75 dc 0 ac 0
It_psamp75 0 xi_psamp75 dc 0 ac 0
Iin_psamp75 io_psamp75 0 75u
Esg_psamp75 sg_psamp75 io_psamp75 vdd 0 1

* PMOS cell, holding, 25 uA
Iref_phold25 vdd iref_phold25 20u
xb_phold25 iref_phold25 0 vdd vbp_phold25 vbn_phold25 vdd 0 huitra_bias
xm_phold25 io_phold25 sg_phold25 xr_phold25 cg_phold25 vdd 0 huitra_pmem
xa_phold25 xi_phold25 cg_phold25 vbn_phold25 vdd 0 huitra_pamp
Vt_phold25 xi_phold25 xr_phold25 dc 0 ac 0
It_phold25 0 xi_phold25 dc 0 ac 0
Vio_phold25 io_phold25 0 1.1
Vsg_phold25 sg_phold25 0 0
Vg_phold25 g_phold25 0 2.2
Rg_phold25 g_phold25 xm_phold25.gate 1G

* PMOS cell, holding, 50 uA
Iref_phold50 vdd iref_phold50 20u
xb_phold50 iref_phold50 0 vdd vbp_phold50 vbn_phold50 vdd 0 huitra_bias
xm_phold50 io_phold50 sg_phold50 xr_phold50 cg_phold50 vdd 0 huitra_pmem
xa_phold50 xi_phold50 cg_phold50 vbn_phold50 vdd 0 huitra_pamp
Vt_phold50 xi_phold50 xr_phold50 dc 0 ac 0
It_phold50 0 xi_phold50 dc 0 ac 0
Vio_phold50 io_phold50 0 1.1
Vsg_phold50 sg_phold50 0 0
Vg_phold50 g_phold50 0 2.2
Rg_phold50 g_phold50 xm_phold50.gate 1G

* PMOS cell, holding, 75 uA
Iref_phold75 vdd iref_phold75 20u
xb_phold75 iref_phold75 0 vdd vbp_phold75 vbn_phold75 vdd 0 huitra_bias
xm_phold75 io_phold75 sg_phold75 xr_phold75 cg_phold75 vdd 0 huitra_pmem
xa_phold75 xi_phold75 cg_phold75 vbn_phold75 vdd 0 huitra_pamp
Vt_phold75 xi_phold75 xr_phold75 dc 0 ac 0
It_phold75 0 xi_phold75 dc 0 ac 0
Vio_phold75 io_phold75 0 1.1
Vsg_phold75 sg_phold75 0 0
Vg_phold75 g_phold75 0 2.2
Rg_phold75 g_phold75 xm_phold75.gate 1G

.control
set noaskquit
op
* Hold sources from the sampling point at the same current. The gate is held
* through 1 GOhm: open above a few kHz, yet pA of switch leakage moves it by uV only.
let vg = v(xm_nsamp25.gate)
alter @vg_nhold25[dc] = vg
let vg = v(xm_psamp25.gate)
alter @vg_phold25[dc] = vg
let vio = v(io_psamp25)
alter @vio_nhold25[dc] = vio
let vio = v(io_nsamp25)
alter @vio_phold25[dc] = vio
let vg = v(xm_nsamp50.gate)
alter @vg_nhold50[dc] = vg
let vg = v(xm_psamp50.gate)
alter @vg_phold50[dc] = vg
let vio = v(io_psamp50)
alter @vio_nhold50[dc] = vio
let vio = v(io_nsamp50)
alter @vio_phold50[dc] = vio
let vg = v(xm_nsamp75.gate)
alter @vg_nhold75[dc] = vg
let vg = v(xm_psamp75.gate)
alter @vg_phold75[dc] = vg
let vio = v(io_psamp75)
alter @vio_nhold75[dc] = vio
let vio = v(io_nsamp75)
alter @vio_phold75[dc] = vio
op
let fails = 0
let id_nsamp25 = abs(@n.xm_nsamp25.xm1.nsg13_hv_nmos[ids])*1e6
echo "id_ncell_samp_25u_ua = $&id_nsamp25"
if abs(id_nsamp25 - 25) > 0.5
  echo "Error: memory device of nsamp25 carries $&id_nsamp25 uA, set 25 uA"
  let fails = fails + 1
end
let id_nsamp50 = abs(@n.xm_nsamp50.xm1.nsg13_hv_nmos[ids])*1e6
echo "id_ncell_samp_50u_ua = $&id_nsamp50"
if abs(id_nsamp50 - 50) > 1.0
  echo "Error: memory device of nsamp50 carries $&id_nsamp50 uA, set 50 uA"
  let fails = fails + 1
end
let id_nsamp75 = abs(@n.xm_nsamp75.xm1.nsg13_hv_nmos[ids])*1e6
echo "id_ncell_samp_75u_ua = $&id_nsamp75"
if abs(id_nsamp75 - 75) > 1.5
  echo "Error: memory device of nsamp75 carries $&id_nsamp75 uA, set 75 uA"
  let fails = fails + 1
end
let id_nhold25 = abs(@n.xm_nhold25.xm1.nsg13_hv_nmos[ids])*1e6
echo "id_ncell_hold_25u_ua = $&id_nhold25"
if abs(id_nhold25 - 25) > 0.5
  echo "Error: memory device of nhold25 carries $&id_nhold25 uA, set 25 uA"
  let fails = fails + 1
end
let id_nhold50 = abs(@n.xm_nhold50.xm1.nsg13_hv_nmos[ids])*1e6
echo "id_ncell_hold_50u_ua = $&id_nhold50"
if abs(id_nhold50 - 50) > 1.0
  echo "Error: memory device of nhold50 carries $&id_nhold50 uA, set 50 uA"
  let fails = fails + 1
end
let id_nhold75 = abs(@n.xm_nhold75.xm1.nsg13_hv_nmos[ids])*1e6
echo "id_ncell_hold_75u_ua = $&id_nhold75"
if abs(id_nhold75 - 75) > 1.5
  echo "Error: memory device of nhold75 carries $&id_nhold75 uA, set 75 uA"
  let fails = fails + 1
end
let id_psamp25 = abs(@n.xm_psamp25.xm1.nsg13_hv_pmos[ids])*1e6
echo "id_pcell_samp_25u_ua = $&id_psamp25"
if abs(id_psamp25 - 25) > 0.5
  echo "Error: memory device of psamp25 carries $&id_psamp25 uA, set 25 uA"
  let fails = fails + 1
end
let id_psamp50 = abs(@n.xm_psamp50.xm1.nsg13_hv_pmos[ids])*1e6
echo "id_pcell_samp_50u_ua = $&id_psamp50"
if abs(id_psamp50 - 50) > 1.0
  echo "Error: memory device of psamp50 carries $&id_psamp50 uA, set 50 uA"
  let fails = fails + 1
end
let id_psamp75 = abs(@n.xm_psamp75.xm1.nsg13_hv_pmos[ids])*1e6
echo "id_pcell_samp_75u_ua = $&id_psamp75"
if abs(id_psamp75 - 75) > 1.5
  echo "Error: memory device of psamp75 carries $&id_psamp75 uA, set 75 uA"
  let fails = fails + 1
end
let id_phold25 = abs(@n.xm_phold25.xm1.nsg13_hv_pmos[ids])*1e6
echo "id_pcell_hold_25u_ua = $&id_phold25"
if abs(id_phold25 - 25) > 0.5
  echo "Error: memory device of phold25 carries $&id_phold25 uA, set 25 uA"
  let fails = fails + 1
end
let id_phold50 = abs(@n.xm_phold50.xm1.nsg13_hv_pmos[ids])*1e6
echo "id_pcell_hold_50u_ua = $&id_phold50"
if abs(id_phold50 - 50) > 1.0
  echo "Error: memory device of phold50 carries $&id_phold50 uA, set 50 uA"
  let fails = fails + 1
end
let id_phold75 = abs(@n.xm_phold75.xm1.nsg13_hv_pmos[ids])*1e6
echo "id_pcell_hold_75u_ua = $&id_phold75"
if abs(id_phold75 - 75) > 1.5
  echo "Error: memory device of phold75 carries $&id_phold75 uA, set 75 uA"
  let fails = fails + 1
end

* voltage injection, then current injection
alter @vt_nsamp25[acmag] = 1
alter @vt_nsamp50[acmag] = 1
alter @vt_nsamp75[acmag] = 1
alter @vt_nhold25[acmag] = 1
alter @vt_nhold50[acmag] = 1
alter @vt_nhold75[acmag] = 1
alter @vt_psamp25[acmag] = 1
alter @vt_psamp50[acmag] = 1
alter @vt_psamp75[acmag] = 1
alter @vt_phold25[acmag] = 1
alter @vt_phold50[acmag] = 1
alter @vt_phold75[acmag] = 1
ac dec 40 10k 30G
set acv = $curplot
let v1_nsamp25 = v(xi_nsamp25)
let i1_nsamp25 = i(vt_nsamp25)
let v1_nsamp50 = v(xi_nsamp50)
let i1_nsamp50 = i(vt_nsamp50)
let v1_nsamp75 = v(xi_nsamp75)
let i1_nsamp75 = i(vt_nsamp75)
let v1_nhold25 = v(xi_nhold25)
let i1_nhold25 = i(vt_nhold25)
let v1_nhold50 = v(xi_nhold50)
let i1_nhold50 = i(vt_nhold50)
let v1_nhold75 = v(xi_nhold75)
let i1_nhold75 = i(vt_nhold75)
let v1_psamp25 = v(xi_psamp25)
let i1_psamp25 = i(vt_psamp25)
let v1_psamp50 = v(xi_psamp50)
let i1_psamp50 = i(vt_psamp50)
let v1_psamp75 = v(xi_psamp75)
let i1_psamp75 = i(vt_psamp75)
let v1_phold25 = v(xi_phold25)
let i1_phold25 = i(vt_phold25)
let v1_phold50 = v(xi_phold50)
let i1_phold50 = i(vt_phold50)
let v1_phold75 = v(xi_phold75)
let i1_phold75 = i(vt_phold75)
alter @vt_nsamp25[acmag] = 0
alter @it_nsamp25[acmag] = 1
alter @vt_nsamp50[acmag] = 0
alter @it_nsamp50[acmag] = 1
alter @vt_nsamp75[acmag] = 0
alter @it_nsamp75[acmag] = 1
alter @vt_nhold25[acmag] = 0
alter @it_nhold25[acmag] = 1
alter @vt_nhold50[acmag] = 0
alter @it_nhold50[acmag] = 1
alter @vt_nhold75[acmag] = 0
alter @it_nhold75[acmag] = 1
alter @vt_psamp25[acmag] = 0
alter @it_psamp25[acmag] = 1
alter @vt_psamp50[acmag] = 0
alter @it_psamp50[acmag] = 1
alter @vt_psamp75[acmag] = 0
alter @it_psamp75[acmag] = 1
alter @vt_phold25[acmag] = 0
alter @it_phold25[acmag] = 1
alter @vt_phold50[acmag] = 0
alter @it_phold50[acmag] = 1
alter @vt_phold75[acmag] = 0
alter @it_phold75[acmag] = 1
ac dec 40 10k 30G

let pm_ncell = 999
let pm_pcell = 999
let tl = -1/(1-1/(2*({$acv}.i1_nsamp25*v(xi_nsamp25)-{$acv}.v1_nsamp25*i(vt_nsamp25))+{$acv}.v1_nsamp25+i(vt_nsamp25)))
let mag = abs(tl)
let ph = 180/pi*cph(tl)
let fc = -1
let phc = -999
meas ac fc_nsamp25 when mag=1 fall=1
let fc = fc_nsamp25
meas ac ph_nsamp25 find ph at=fc
let phc = ph_nsamp25
let pm_nsamp25 = 180 + phc
let t0_nsamp25 = mag[0]
if fc < 0 | phc < -900 | t0_nsamp25 < 10
  echo "Error: no crossover in nsamp25"
  let fails = fails + 1
end
echo "pm_ncell_samp_25u_deg = $&pm_nsamp25"
let fcm = fc/1e6
echo "fc_ncell_samp_25u_mhz = $&fcm"
if pm_nsamp25 < pm_ncell
  let pm_ncell = pm_nsamp25
end
let tl = -1/(1-1/(2*({$acv}.i1_nsamp50*v(xi_nsamp50)-{$acv}.v1_nsamp50*i(vt_nsamp50))+{$acv}.v1_nsamp50+i(vt_nsamp50)))
let mag = abs(tl)
let ph = 180/pi*cph(tl)
let fc = -1
let phc = -999
meas ac fc_nsamp50 when mag=1 fall=1
let fc = fc_nsamp50
meas ac ph_nsamp50 find ph at=fc
let phc = ph_nsamp50
let pm_nsamp50 = 180 + phc
let t0_nsamp50 = mag[0]
if fc < 0 | phc < -900 | t0_nsamp50 < 10
  echo "Error: no crossover in nsamp50"
  let fails = fails + 1
end
echo "pm_ncell_samp_50u_deg = $&pm_nsamp50"
let fcm = fc/1e6
echo "fc_ncell_samp_50u_mhz = $&fcm"
if pm_nsamp50 < pm_ncell
  let pm_ncell = pm_nsamp50
end
let tl = -1/(1-1/(2*({$acv}.i1_nsamp75*v(xi_nsamp75)-{$acv}.v1_nsamp75*i(vt_nsamp75))+{$acv}.v1_nsamp75+i(vt_nsamp75)))
let mag = abs(tl)
let ph = 180/pi*cph(tl)
let fc = -1
let phc = -999
meas ac fc_nsamp75 when mag=1 fall=1
let fc = fc_nsamp75
meas ac ph_nsamp75 find ph at=fc
let phc = ph_nsamp75
let pm_nsamp75 = 180 + phc
let t0_nsamp75 = mag[0]
if fc < 0 | phc < -900 | t0_nsamp75 < 10
  echo "Error: no crossover in nsamp75"
  let fails = fails + 1
end
echo "pm_ncell_samp_75u_deg = $&pm_nsamp75"
let fcm = fc/1e6
echo "fc_ncell_samp_75u_mhz = $&fcm"
if pm_nsamp75 < pm_ncell
  let pm_ncell = pm_nsamp75
end
let tl = -1/(1-1/(2*({$acv}.i1_nhold25*v(xi_nhold25)-{$acv}.v1_nhold25*i(vt_nhold25))+{$acv}.v1_nhold25+i(vt_nhold25)))
let mag = abs(tl)
let ph = 180/pi*cph(tl)
let fc = -1
let phc = -999
meas ac fc_nhold25 when mag=1 fall=1
let fc = fc_nhold25
meas ac ph_nhold25 find ph at=fc
let phc = ph_nhold25
let pm_nhold25 = 180 + phc
let t0_nhold25 = mag[0]
if fc < 0 | phc < -900 | t0_nhold25 < 10
  echo "Error: no crossover in nhold25"
  let fails = fails + 1
end
echo "pm_ncell_hold_25u_deg = $&pm_nhold25"
let fcm = fc/1e6
echo "fc_ncell_hold_25u_mhz = $&fcm"
if pm_nhold25 < pm_ncell
  let pm_ncell = pm_nhold25
end
let tl = -1/(1-1/(2*({$acv}.i1_nhold50*v(xi_nhold50)-{$acv}.v1_nhold50*i(vt_nhold50))+{$acv}.v1_nhold50+i(vt_nhold50)))
let mag = abs(tl)
let ph = 180/pi*cph(tl)
let fc = -1
let phc = -999
meas ac fc_nhold50 when mag=1 fall=1
let fc = fc_nhold50
meas ac ph_nhold50 find ph at=fc
let phc = ph_nhold50
let pm_nhold50 = 180 + phc
let t0_nhold50 = mag[0]
if fc < 0 | phc < -900 | t0_nhold50 < 10
  echo "Error: no crossover in nhold50"
  let fails = fails + 1
end
echo "pm_ncell_hold_50u_deg = $&pm_nhold50"
let fcm = fc/1e6
echo "fc_ncell_hold_50u_mhz = $&fcm"
if pm_nhold50 < pm_ncell
  let pm_ncell = pm_nhold50
end
let tl = -1/(1-1/(2*({$acv}.i1_nhold75*v(xi_nhold75)-{$acv}.v1_nhold75*i(vt_nhold75))+{$acv}.v1_nhold75+i(vt_nhold75)))
let mag = abs(tl)
let ph = 180/pi*cph(tl)
let fc = -1
let phc = -999
meas ac fc_nhold75 when mag=1 fall=1
let fc = fc_nhold75
meas ac ph_nhold75 find ph at=fc
let phc = ph_nhold75
let pm_nhold75 = 180 + phc
let t0_nhold75 = mag[0]
if fc < 0 | phc < -900 | t0_nhold75 < 10
  echo "Error: no crossover in nhold75"
  let fails = fails + 1
end
echo "pm_ncell_hold_75u_deg = $&pm_nhold75"
let fcm = fc/1e6
echo "fc_ncell_hold_75u_mhz = $&fcm"
if pm_nhold75 < pm_ncell
  let pm_ncell = pm_nhold75
end
let tl = -1/(1-1/(2*({$acv}.i1_psamp25*v(xi_psamp25)-{$acv}.v1_psamp25*i(vt_psamp25))+{$acv}.v1_psamp25+i(vt_psamp25)))
let mag = abs(tl)
let ph = 180/pi*cph(tl)
let fc = -1
let phc = -999
meas ac fc_psamp25 when mag=1 fall=1
let fc = fc_psamp25
meas ac ph_psamp25 find ph at=fc
let phc = ph_psamp25
let pm_psamp25 = 180 + phc
let t0_psamp25 = mag[0]
if fc < 0 | phc < -900 | t0_psamp25 < 10
  echo "Error: no crossover in psamp25"
  let fails = fails + 1
end
echo "pm_pcell_samp_25u_deg = $&pm_psamp25"
let fcm = fc/1e6
echo "fc_pcell_samp_25u_mhz = $&fcm"
if pm_psamp25 < pm_pcell
  let pm_pcell = pm_psamp25
end
let tl = -1/(1-1/(2*({$acv}.i1_psamp50*v(xi_psamp50)-{$acv}.v1_psamp50*i(vt_psamp50))+{$acv}.v1_psamp50+i(vt_psamp50)))
let mag = abs(tl)
let ph = 180/pi*cph(tl)
let fc = -1
let phc = -999
meas ac fc_psamp50 when mag=1 fall=1
let fc = fc_psamp50
meas ac ph_psamp50 find ph at=fc
let phc = ph_psamp50
let pm_psamp50 = 180 + phc
let t0_psamp50 = mag[0]
if fc < 0 | phc < -900 | t0_psamp50 < 10
  echo "Error: no crossover in psamp50"
  let fails = fails + 1
end
echo "pm_pcell_samp_50u_deg = $&pm_psamp50"
let fcm = fc/1e6
echo "fc_pcell_samp_50u_mhz = $&fcm"
if pm_psamp50 < pm_pcell
  let pm_pcell = pm_psamp50
end
let tl = -1/(1-1/(2*({$acv}.i1_psamp75*v(xi_psamp75)-{$acv}.v1_psamp75*i(vt_psamp75))+{$acv}.v1_psamp75+i(vt_psamp75)))
let mag = abs(tl)
let ph = 180/pi*cph(tl)
let fc = -1
let phc = -999
meas ac fc_psamp75 when mag=1 fall=1
let fc = fc_psamp75
meas ac ph_psamp75 find ph at=fc
let phc = ph_psamp75
let pm_psamp75 = 180 + phc
let t0_psamp75 = mag[0]
if fc < 0 | phc < -900 | t0_psamp75 < 10
  echo "Error: no crossover in psamp75"
  let fails = fails + 1
end
echo "pm_pcell_samp_75u_deg = $&pm_psamp75"
let fcm = fc/1e6
echo "fc_pcell_samp_75u_mhz = $&fcm"
if pm_psamp75 < pm_pcell
  let pm_pcell = pm_psamp75
end
let tl = -1/(1-1/(2*({$acv}.i1_phold25*v(xi_phold25)-{$acv}.v1_phold25*i(vt_phold25))+{$acv}.v1_phold25+i(vt_phold25)))
let mag = abs(tl)
let ph = 180/pi*cph(tl)
let fc = -1
let phc = -999
meas ac fc_phold25 when mag=1 fall=1
let fc = fc_phold25
meas ac ph_phold25 find ph at=fc
let phc = ph_phold25
let pm_phold25 = 180 + phc
let t0_phold25 = mag[0]
if fc < 0 | phc < -900 | t0_phold25 < 10
  echo "Error: no crossover in phold25"
  let fails = fails + 1
end
echo "pm_pcell_hold_25u_deg = $&pm_phold25"
let fcm = fc/1e6
echo "fc_pcell_hold_25u_mhz = $&fcm"
if pm_phold25 < pm_pcell
  let pm_pcell = pm_phold25
end
let tl = -1/(1-1/(2*({$acv}.i1_phold50*v(xi_phold50)-{$acv}.v1_phold50*i(vt_phold50))+{$acv}.v1_phold50+i(vt_phold50)))
let mag = abs(tl)
let ph = 180/pi*cph(tl)
let fc = -1
let phc = -999
meas ac fc_phold50 when mag=1 fall=1
let fc = fc_phold50
meas ac ph_phold50 find ph at=fc
let phc = ph_phold50
let pm_phold50 = 180 + phc
let t0_phold50 = mag[0]
if fc < 0 | phc < -900 | t0_phold50 < 10
  echo "Error: no crossover in phold50"
  let fails = fails + 1
end
echo "pm_pcell_hold_50u_deg = $&pm_phold50"
let fcm = fc/1e6
echo "fc_pcell_hold_50u_mhz = $&fcm"
if pm_phold50 < pm_pcell
  let pm_pcell = pm_phold50
end
let tl = -1/(1-1/(2*({$acv}.i1_phold75*v(xi_phold75)-{$acv}.v1_phold75*i(vt_phold75))+{$acv}.v1_phold75+i(vt_phold75)))
let mag = abs(tl)
let ph = 180/pi*cph(tl)
let fc = -1
let phc = -999
meas ac fc_phold75 when mag=1 fall=1
let fc = fc_phold75
meas ac ph_phold75 find ph at=fc
let phc = ph_phold75
let pm_phold75 = 180 + phc
let t0_phold75 = mag[0]
if fc < 0 | phc < -900 | t0_phold75 < 10
  echo "Error: no crossover in phold75"
  let fails = fails + 1
end
echo "pm_pcell_hold_75u_deg = $&pm_phold75"
let fcm = fc/1e6
echo "fc_pcell_hold_75u_mhz = $&fcm"
if pm_phold75 < pm_pcell
  let pm_pcell = pm_phold75
end
echo "pm_ncell_deg = $&pm_ncell"
echo "pm_pcell_deg = $&pm_pcell"
if fails > 0
  echo "Error: $&fails checks failed"
end
.endc
.end
