Huitra NMOS cell: output resistance while holding
.option reltol=1e-4 method=gear
.include $ROOT/build/xschem/huitra_ncell.spice

Vdd vdd 0 {vdd}

* reference
Ibp vbp 0 20u
XRP vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
Ibn vdd vbn 20u
XRN vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* 25 uA: sampling copy sets the held gate voltage
Is25 0 ios25 25u
Es25 sgs25 ios25 vdd 0 1
xs25 ios25 sgs25 gxs25 xsxs25 cgxs25 vbp vdd 0 huitra_ncell
Vh25 ioh25 0 1.5
Vsg25 sgh25 0 0
Vg25 g25 0 1.0
Rg25 g25 gxh25 1G
xh25 ioh25 sgh25 gxh25 xsxh25 cgxh25 vbp vdd 0 huitra_ncell

* 50 uA: sampling copy sets the held gate voltage
Is50 0 ios50 50u
Es50 sgs50 ios50 vdd 0 1
xs50 ios50 sgs50 gxs50 xsxs50 cgxs50 vbp vdd 0 huitra_ncell
Vh50 ioh50 0 1.5
Vsg50 sgh50 0 0
Vg50 g50 0 1.0
Rg50 g50 gxh50 1G
xh50 ioh50 sgh50 gxh50 xsxh50 cgxh50 vbp vdd 0 huitra_ncell

* 75 uA: sampling copy sets the held gate voltage
Is75 0 ios75 75u
Es75 sgs75 ios75 vdd 0 1
xs75 ios75 sgs75 gxs75 xsxs75 cgxs75 vbp vdd 0 huitra_ncell
Vh75 ioh75 0 1.5
Vsg75 sgh75 0 0
Vg75 g75 0 1.0
Rg75 g75 gxh75 1G
xh75 ioh75 sgh75 gxh75 xsxh75 cgxh75 vbp vdd 0 huitra_ncell

.control
set noaskquit
op
let vg = v(gxs25)
alter vg25 dc = $&vg
let vg = v(gxs50)
alter vg50 dc = $&vg
let vg = v(gxs75)
alter vg75 dc = $&vg
* swing between the two levels the cell works at: its own input and the other cell's
dc vh25 1.1 2.3 1.2
let ilo = abs(i(vh25)[0])
let ihi = abs(i(vh25)[1])
let rout = (2.3 - 1.1)/abs(ihi - ilo)/1e6
let iu = ilo*1e6
echo "i_ncell_25u_ua = $&iu"
echo "rout_ncell_25u_mohm = $&rout"
if rout < 250
  echo "Error: R_out of the NMOS cell at 25 uA below 250 MOhm"
end
dc vh50 1.1 2.3 1.2
let ilo = abs(i(vh50)[0])
let ihi = abs(i(vh50)[1])
let rout = (2.3 - 1.1)/abs(ihi - ilo)/1e6
let iu = ilo*1e6
echo "i_ncell_50u_ua = $&iu"
echo "rout_ncell_50u_mohm = $&rout"
if rout < 250
  echo "Error: R_out of the NMOS cell at 50 uA below 250 MOhm"
end
dc vh75 1.1 2.3 1.2
let ilo = abs(i(vh75)[0])
let ihi = abs(i(vh75)[1])
let rout = (2.3 - 1.1)/abs(ihi - ilo)/1e6
let iu = ilo*1e6
echo "i_ncell_75u_ua = $&iu"
echo "rout_ncell_75u_mohm = $&rout"
if rout < 250
  echo "Error: R_out of the NMOS cell at 75 uA below 250 MOhm"
end
.endc
.end
