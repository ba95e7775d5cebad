integrator pair g_m, gain to both outputs, chord gain, split match, offset, delay and tail step
.include circuits/powtri.spice
.param vdd=1.8 ictrl=2u itail=3u

* supplies and enable
vsupply vdd 0 {vdd}
vsupply_i vddi 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k

* bias block, fed from a bench ictrl
iictrl vdd ictrl {ictrl}
rictrl vdd ictrl 1g
cictrl vdd ictrl 0.2p
xbias vdd 0 en ictrl ia dvref vctrl vbn vbp vcn vcp refloop refloop powtri_bias
xia ia ia 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdv dvref 0 0 sky130_fd_pr__res_high_po w=1 l=60

* squarer stand-in: tail sink and I_T/8 into ref and dummy
itail vdd tail_ref dc {itail}
istep vdd tail_ref pulse(0 {itail*0.01} 30u 10n 10n 1 2)
rtail vdd tail_ref 1g
ctail vdd tail_ref 0.2p
xtail_ref tail_ref tail_ref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail tail tail_ref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
iref vdd ref {itail/8}
rref vdd ref 1g
cref vdd ref 0.2p
idummy vdd dummy {itail/8}
rdummy vdd dummy 1g
cdummy vdd dummy 0.2p

* up held high, capacitor node driven by the bench
vup up_source 0 {vdd}
rup up_source up 1k
vcap cap ramp 0.9
vramp ramp 0 pwl(0 0 1u 0 11u 12m 12u 12m 22u 0)

* outputs held where the Schmitt trigger and the output copy hold them
vs itri_s 0 0.65
vo itri_o 0 {vdd-0.8}

xintegrator vddi 0 en up vctrl tail ref dummy vbn vbp vcn vcp cap itri_s itri_o powtri_integrator

.control
set num_threads=1
save all @m.xintegrator.xpair_c1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xintegrator.xpair_r1.msky130_fd_pr__nfet_01v8_lvt[id]
op
let ictl = @iictrl[dc]
set ictls = $&ictl

* g_m of one pair device at the tails for 25, 100 and 200 kHz, and the largest trimmed tail
foreach khz 25 100 200 300
  let it = 0.6u
  if $khz = 100
    let it = 3u
  end
  if $khz = 200
    let it = 9u
  end
  if $khz = 300
    let it = 15u
  end
  let it8 = it/8
  alter itail dc = $&it
  alter iref dc = $&it8
  alter idummy dc = $&it8
  op
  let lo = v(ref) - 0.06
  let hi = v(ref) + 0.06
  set los = $&lo
  set his = $&hi
  set vrs = $&v(ref)
  dc vcap $los $his 0.0002
  let idiff = 4*(@m.xintegrator.xpair_c1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xintegrator.xpair_r1.msky130_fd_pr__nfet_01v8_lvt[id])
  let gm = deriv(idiff)
  let ts = -i(vs)
  let to = -i(vo)
  let gs = deriv(ts)/deriv(idiff)
  let go = deriv(to)/deriv(idiff)
  let half = 0.5*$ictls
  meas dc vbal when ts=0
  meas dc gmbal find gm at=vbal
  meas dc gain_s find gs at=vbal
  meas dc gain_o find go at=vbal
  meas dc vhigh when ts=half
  meas dc vlow when ts=-half
  meas dc dhigh find idiff at=vhigh
  meas dc dlow find idiff at=vlow
  meas dc ohigh find to at=vhigh
  meas dc olow find to at=vlow
  meas dc offset find ts at=$vrs
  meas dc toffset find to at=$vrs
  let gm_us = gmbal*1e6
  let chord_s = 2*half/(dhigh - dlow)
  let chord_o = (ohigh - olow)/(dhigh - dlow)
  let chord_err = 100*(chord_s/gain_s - 1)
  let chord_o_err = 100*(chord_o/gain_o - 1)
  let offset_pct = 100*offset/$ictls
  let split_pct = 100*(offset - toffset)/$ictls
  let window_mv = 1000*(vhigh - vlow)
  echo "gm_us_$khz = $&gm_us"
  echo "gain_s_$khz = $&gain_s"
  echo "gain_o_$khz = $&gain_o"
  echo "chord_s_$khz = $&chord_s"
  echo "chord_err_pct_$khz = $&chord_err"
  echo "chord_o_err_pct_$khz = $&chord_o_err"
  echo "offset_pct_$khz = $&offset_pct"
  echo "split_pct_$khz = $&split_pct"
  echo "window_mv_$khz = $&window_mv"
end

* tail step of 1% at 30 us, capacitor at balance, 100 kHz tail
alter itail dc = 3u
alter iref dc = 0.375u
alter idummy dc = 0.375u
op
let lo = v(ref) - 0.06
let hi = v(ref) + 0.06
set los = $&lo
set his = $&hi
dc vcap $los $his 0.0002
let ts = -i(vs)
meas dc vbal when ts=0
set vbals = $&vbal
alter vcap dc = $vbals
tran 5n 40u 25u
let ts = -i(vs)
meas tran before avg ts from=28u to=29.9u
meas tran after avg ts from=38u to=40u
let tdev = ts - before
let tpk = vecmax(abs(tdev))
let tail_step_pct = 100*(after - before)/$ictls
let tail_peak_pct = 100*tpk/$ictls
echo "tail_step_pct = $&tail_step_pct"
echo "tail_peak_pct = $&tail_peak_pct"

* delay at 200 kHz for a ramp of about 0.8 nA/ns at itri_s
alter itail dc = 9u
alter iref dc = 1.125u
alter idummy dc = 1.125u
op
let lo = v(ref) - 0.06
let hi = v(ref) + 0.06
set los = $&lo
set his = $&hi
dc vcap $los $his 0.0001
let ts = -i(vs)
let half = 0.5*$ictls
meas dc vbal when ts=0
meas dc vhigh when ts=half
meas dc vlow when ts=-half
let start = vbal - 0.006
set starts = $&start
let tup0 = 1u + 10u*(vhigh - start)/0.012
let tdn0 = 12u + 10u*(start + 0.012 - vlow)/0.012
set tup0s = $&tup0
set tdn0s = $&tdn0
let slope = 0.0012*$ictls/(vhigh - vlow)
echo "ramp_na_per_ns = $&slope"
alter vcap dc = $starts
tran 1n 23u
let ts = -i(vs)
let half = 0.5*$ictls
meas tran tup when ts=half rise=1
meas tran tdn when ts=-half fall=1
let delay_up_ns = (tup - $tup0s)*1e9
let delay_dn_ns = (tdn - $tdn0s)*1e9
echo "delay_up_ns = $&delay_up_ns"
echo "delay_dn_ns = $&delay_dn_ns"
let split_delay_ns = max(delay_up_ns, delay_dn_ns)
echo "split_delay_ns = $&split_delay_ns"
.endc
.end
