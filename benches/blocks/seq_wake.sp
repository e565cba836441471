* seq_wake: huitra_seq gate netlist as transistors, wake-up from pd and power-down current
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/seq/huitra_seq.spice
.option reltol=1e-4 method=gear

.param tclk={1/120e6}
* bench clock edges at 2n + k*tclk; the pd flop releases on k = 2. The sequencer
* waits 20 clk periods after bias_en and raises ready 9 periods (three samples)
* after the ring starts
.param t0=2n

vdd12 vdd12 0 {vdd12}
vbench vbench 0 {vdd12}

* clock: 100 ps edges through a kit buffer
vclk clksrc 0 pulse(0 {vdd12} {t0} 100p 100p {tclk/2-100p} {tclk})
xclkbuf clk clksrc vbench 0 sg13g2_buf_1

* pd from a kit flop on clk: cleared at the start (pd = Q_N high), released on edge 2,
* raised again on edge 44 (ring running)
vrst rstb 0 pwl(0 0 0.5n 0 0.6n {vdd12})
vd d 0 pwl(0 0 {t0+1.5*tclk} 0 {t0+1.5*tclk+100p} {vdd12} {t0+43.5*tclk} {vdd12} {t0+43.5*tclk+100p} 0)
xpdff pdq pd clk d rstb vbench 0 sg13g2_dfrbp_1

xdut clk pd bias_en s1 s2 s3 ready vdd12 0 huitra_seq

* wire loads
xwb bias_en 0 cparasitic C=10f
xw1 s1 0 cparasitic C=10f
xw2 s2 0 cparasitic C=10f
xw3 s3 0 cparasitic C=10f
xwr ready 0 cparasitic C=10f

.save v(clk) v(pd) v(vdd12) v(xdut.gclk) v(bias_en) v(s1) v(s2) v(s3) v(ready) i(vdd12)
.tran 0.1n {t0+47*tclk}

.control
* one thread a run (ngspice with OpenMP takes two unless told)
set num_threads=1
run
let tclk = 1/120e6
let t0 = 2n
let t_stop = t0 + 47*tclk - 0.1n
let vh = v(vdd12)[0]/2
let fails = 0

* power-down: two whole clock periods with pd high; outputs low
let ta = 1.5n
let tb = ta + 2*tclk
meas tran ipd avg i(vdd12) from=$&ta to=$&tb
let ipd_ua = -ipd*1e6
let outs = v(bias_en) + v(s1) + v(s2) + v(s3) + v(ready)
let tb = t0 + 2*tclk
meas tran pdmax max outs from=0.5n to=$&tb
meas tran pdgclk max v(xdut.gclk) from=0.5n to=$&tb

* wake-up, from pd falling
meas tran t_pd when v(pd)=$&vh fall=1
meas tran tr_bias when v(bias_en)=$&vh rise=1
meas tran tr_ready when v(ready)=$&vh rise=1
meas tran r3a when v(s3)=$&vh rise=1
meas tran r1a when v(s1)=$&vh rise=1
meas tran r2a when v(s2)=$&vh rise=1
meas tran r3b when v(s3)=$&vh rise=2
meas tran r1b when v(s1)=$&vh rise=2
meas tran r2b when v(s2)=$&vh rise=2
meas tran r3c when v(s3)=$&vh rise=3
meas tran f3a when v(s3)=$&vh fall=1
meas tran f1a when v(s1)=$&vh fall=1
meas tran f2a when v(s2)=$&vh fall=1
meas tran f3b when v(s3)=$&vh fall=2
meas tran f1b when v(s1)=$&vh fall=2
meas tran f2b when v(s2)=$&vh fall=2
let t_bias_ns = (tr_bias - t_pd)*1e9
let t_s3_ns = (r3a - t_pd)*1e9
let t_ready_ns = (tr_ready - t_pd)*1e9
* clk edges after the one that launched pd low (bench edge 2)
let n_bias = (tr_bias - t0)/tclk - 2
let n_s3 = (r3a - t0)/tclk - 2
let n_ready = (tr_ready - t0)/tclk - 2

* slots low in the bias wait
let slots = v(s1) + v(s2) + v(s3)
let ta = tr_bias + 1n
let tb = r3a - 0.5n
meas tran waitmax max slots from=$&ta to=$&tb
* ring s3 s1 s2 s3 s1 s2 s3, one clk period a slot
let p31 = (r1a - r3a)/tclk
let p12 = (r2a - r1a)/tclk
let p23 = (r3b - r2a)/tclk
let p31b = (r1b - r3b)/tclk
let p12b = (r2b - r1b)/tclk
let p23b = (r3c - r2b)/tclk
* hand-overs at half supply: the falling slot's crossing minus the rising one's, ps
let ov31 = (f3a - r1a)*1e12
let ov12 = (f1a - r2a)*1e12
let ov23 = (f2a - r3b)*1e12
let ov31b = (f3b - r1b)*1e12
let ov12b = (f1b - r2b)*1e12
let ov23b = (f2b - r3c)*1e12
let ovall = vector(6)
let ovall[0] = ov31
let ovall[1] = ov12
let ovall[2] = ov23
let ovall[3] = ov31b
let ovall[4] = ov12b
let ovall[5] = ov23b
let ov_ps = vecmax(ovall)
let ta = r3a - 0.5n
let tb = r3c + tclk
meas tran slot_sum max slots from=$&ta to=$&tb
let slot_sum_rel = slot_sum/(2*vh)

* running, one ring cycle after ready
let ta = tr_ready + tclk - 1n
let tb = ta + 3*tclk
meas tran irun avg i(vdd12) from=$&ta to=$&tb
let irun_ua = -irun*1e6

* back to power-down on a running ring: cleared within 1 ns, gated clock stops after its last high phase
meas tran t_pdr when v(pd)=$&vh rise=1
let ta = t_pdr + 1n
meas tran offmax max outs from=$&ta to=$&t_stop
let ta = t_pdr
let tb = t_pdr + 2n
meas tran runt max v(s3) from=$&ta to=$&tb
let runt_rel = runt/(2*vh)
* the slot clocked on the launching edge (s3, 21 periods into the ring), until pd clears it
meas tran runt_up when v(s3)=$&vh rise=1 from=$&ta
meas tran runt_dn when v(s3)=$&vh fall=1 from=$&ta
let runt_ps = (runt_dn - runt_up)*1e12
let ta = t_pdr + tclk
meas tran offgclk max v(xdut.gclk) from=$&ta to=$&t_stop

print ipd_ua irun_ua pdmax pdgclk offmax offgclk runt_rel runt_ps waitmax
print t_bias_ns t_s3_ns t_ready_ns n_bias n_s3 n_ready
print p31 p12 p23 p31b p12b p23b
print ov31 ov12 ov23 ov31b ov12b ov23b ov_ps slot_sum_rel

if ipd_ua > 3
  echo ERROR: power-down vdd12 current above 3 uA
  let fails = fails + 1
end
if pdmax > 0.1*vh
  echo ERROR: an output rises in power-down
  let fails = fails + 1
end
if pdgclk > 0.1*vh or offgclk > 0.1*vh
  echo ERROR: gated clock runs in power-down
  let fails = fails + 1
end
if offmax > 0.1*vh
  echo ERROR: outputs not cleared by pd
  let fails = fails + 1
end
if waitmax > 0.1*vh
  echo ERROR: a slot rises in the bias wait
  let fails = fails + 1
end
if abs(n_bias - 1) > 0.3
  echo ERROR: bias_en not on the first gated edge
  let fails = fails + 1
end
if abs(n_s3 - 21) > 0.3
  echo ERROR: ring does not start 20 periods after bias_en
  let fails = fails + 1
end
if abs(n_ready - 30) > 0.3
  echo ERROR: ready not 9 periods after the ring starts
  let fails = fails + 1
end
if abs(p31 - 1) > 0.05 or abs(p12 - 1) > 0.05 or abs(p23 - 1) > 0.05
  echo ERROR: ring order s3 s1 s2 broken
  let fails = fails + 1
end
if abs(p31b - 1) > 0.05 or abs(p12b - 1) > 0.05 or abs(p23b - 1) > 0.05
  echo ERROR: ring order s3 s1 s2 broken
  let fails = fails + 1
end
* same-edge hand-over: skew only, never two slots up together
if ov_ps > 50 or slot_sum_rel > 1.25
  echo ERROR: slots overlap
  let fails = fails + 1
end
print fails
rusage totaltime
.endc
.end
