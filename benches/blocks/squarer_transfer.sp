powtri_squarer transfer: trimmed g_m of the pair against I_Bias
.param vdd=1.8 ib=2u ictrl=2u freq=100k

* supplies
vsupply vdd 0 {vdd}
vsquarer vdd_squarer 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k

* bench currents
iictrl vdd ictrl {ictrl}
rictrl vdd ictrl 1g
cictrl vdd ictrl 0.2p
iibias vdd ibias_source {ib}
ribias vdd ibias_source 1g
cibias vdd ibias_source 0.2p
vibias ibias_source ibias 0

* square wave of the point
vup up_source 0 pulse(0 {vdd} 0 1n 1n {0.5/freq-1n} {1/freq})
rup up_source up 1k

xbias vdd 0 en ictrl ia dvref vctrl vbn vbp vcn vcp refloop refloop powtri_bias
xdut vdd_squarer 0 en up ibias ia dvref vbp vcp tail ref dummy trim trim powtri_squarer

* integrator pair stand-in on its cap side, one period each at +1 mV, -1 mV, +swing and -swing
* The swing is half the capacitor's p-p at I_Control 2 uA, 12.5 mV at 25 kHz.
.param swing={1/(160*ib*1e6)}
vdelta gate_cap ref pwl(0 1m {1/freq-1n} 1m {1/freq} -1m {2/freq-1n} -1m {2/freq} {swing} {3/freq-1n} {swing}
+ {3/freq} {-swing} {4/freq-1n} {-swing} {4/freq} 1m) r=0
xcap1 drain_cap gate_cap tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap2 drain_cap gate_cap tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap3 drain_cap gate_cap tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap4 drain_cap gate_cap tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref1 drain_ref ref tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref2 drain_ref ref tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref3 drain_ref ref tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref4 drain_ref ref tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdrain_cap drain_cap 0 {vdd-0.5}
vdrain_ref drain_ref 0 {vdd-0.5}

* integrator replica stacks on ref and dummy
xref_unit ref ref ref_foot 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_foot ref_foot ref_foot 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdummy_unit dummy dummy dummy_foot 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_foot dummy_foot dummy_foot 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.option reltol=1e-5
.option reltol=1e-5
.control
set num_threads=1
save i(vdrain_cap) i(vdrain_ref) i(vsquarer) i(vibias)
let points = vector(5)
let points[0] = 0.35
let points[1] = 0.5
let points[2] = 2
let points[3] = 4
let points[4] = 5.5
let k = 0
while k < 5
  let ibu = points[k]
  let ibk = ibu*1e-6
  let fk = 50e3*ibu
  let tag = floor(ibu*100 + 0.5)
  alterparam ib = $&ibk
  alterparam freq = $&fk
  reset
  let tperiod = 1/fk
  let tstop = 20*tperiod
  let tstep = tperiod/1000
  tran $&tstep $&tstop 0 $&tstep
  let t12 = 12*tperiod
  let t13 = 13*tperiod
  let t14 = 14*tperiod
  let t16 = 16*tperiod
  let t17 = 17*tperiod
  let t18 = 18*tperiod
  let t19 = 19*tperiod
  let t20 = 20*tperiod
  let diff = i(vdrain_ref) - i(vdrain_cap)
  let itail = -(i(vdrain_ref) + i(vdrain_cap))
  meas tran plus1 avg diff from=$&t12 to=$&t13
  meas tran minus1 avg diff from=$&t13 to=$&t14
  meas tran plus2 avg diff from=$&t16 to=$&t17
  meas tran minus2 avg diff from=$&t17 to=$&t18
  meas tran swing_plus avg diff from=$&t18 to=$&t19
  meas tran swing_minus avg diff from=$&t19 to=$&t20
  meas tran it_avg avg itail from=$&t16 to=$&t20
  meas tran idd_avg avg i(vsquarer) from=$&t16 to=$&t20
  meas tran ipin avg i(vibias) from=$&t16 to=$&t20
  * the bench source's 1 Gohm adds about 1 nA, so the g_m target follows the current at the pin
  let ibpin = ipin*1e6
  let swing_v = 1/(160*ibu)
  let gm = (plus2 - minus2)/2e-3
  let gm_early = (plus1 - minus1)/2e-3
  let gm_swing = (swing_plus - swing_minus)/(2*swing_v)
  let itu = it_avg*1e6
  let own = -idd_avg*1e6 - itu/4
  let gmu = gm*1e6
  let gmerr = 100*(gmu/(13.333*ibpin) - 1)
  let gmswing = 100*(gm_swing*1e6/(13.333*ibpin) - 1)
  let drift = 100*(gm/gm_early - 1)
  echo "gm_us_$&tag = $&gmu"
  echo "it_ua_$&tag = $&itu"
  echo "gm_err_pct_$&tag = $&gmerr"
  echo "gm_swing_err_pct_$&tag = $&gmswing"
  echo "settle_pct_$&tag = $&drift"
  echo "own_ua_$&tag = $&own"
  * trim position from the operating point in one chopper phase, since device currents are not saved in the transient
  op
  let ikeep = @m.xdut.xtrim_keep.msky130_fd_pr__nfet_01v8_lvt[id]
  let idump = @m.xdut.xtrim_dump.msky130_fd_pr__nfet_01v8_lvt[id]
  let share = ikeep/(ikeep + idump)
  echo "trim_share_$&tag = $&share"
  let k = k + 1
end
.endc
.end
