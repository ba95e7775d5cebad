integrator catch from an empty or overcharged capacitor
.include circuits/powtri.spice
.param vdd=1.8 ictrl=2u itail=3u

* supplies and enable, en rises at 1 us
vsupply vdd 0 {vdd}
vsupply_i vddi 0 {vdd}
ven en_source 0 pwl(0 0 1u 0 1.001u {vdd})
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
rtail vdd tail_ref 1g
ctail vdd tail_ref 0.2p
xtail_ref tail_ref tail_ref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail tail tail_ref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
iref vdd ref dc {itail/8}
rref vdd ref 1g
cref vdd ref 0.2p
idummy vdd dummy dc {itail/8}
rdummy vdd dummy 1g
cdummy vdd dummy 0.2p

* up held
vup up_source 0 dc {vdd}
rup up_source up 1k

* capacitor, forced to vforce until 1.2 us
vsense cap cap_top 0
xcapacitor cap_top 0 powtri_capacitor
sforce cap_top force force_control 0 force
vforce_control force_control 0 pwl(0 1 1.2u 1 1.201u 0)
vforce force 0 dc 0
.model force sw(vt=0.5 vh=0.1 ron=1k roff=1e15)

* outputs held where the Schmitt trigger and the output copy hold them
vs itri_s 0 0.65
vo itri_o 0 {vdd-0.8}

xintegrator vddi 0 en up vctrl tail ref dummy vbn vbp vcn vcp cap itri_s itri_o powtri_integrator

.control
set num_threads=1
save all @m.xintegrator.xlow_drive1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xintegrator.xhigh_drive1.msky130_fd_pr__nfet_01v8[id]
op
let ictl = @iictrl[dc]
set ictls = $&ictl
set vdds = $&v(vdd)

* from vss with up high, at the tail for 25, 100 and 200 kHz
foreach khz 12 25 100 200 300
  let it = 0.6u
  if $khz = 12
    let it = 0.3u
  end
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
  tran 5n 40u
  let ts = -i(vs)
  let edge = -0.6*$ictls
  meas tran tin when ts=edge rise=1
  let catch_us = tin*1e6 - 1
  echo "catch_us_$khz = $&catch_us"
  let catch = -9*@m.xintegrator.xlow_drive1.msky130_fd_pr__pfet_01v8_lvt[id] - 12*@m.xintegrator.xhigh_drive1.msky130_fd_pr__nfet_01v8[id]
  meas tran tmid when ts=0 rise=1
  meas tran catch_mid find catch at=tmid
  let catch_na = catch_mid*1e9
  echo "catch_na_$khz = $&catch_na"
end

* held against the lower catch: up low from vss, 100 kHz tail
alter itail dc = 3u
alter iref dc = 0.375u
alter idummy dc = 0.375u
alter vup dc = 0
tran 5n 60u
let ts = -i(vs)
meas tran low_final avg ts from=50u to=60u
meas tran low_peak max ts from=2u to=60u
let overshoot_low_pct = 100*(low_peak - low_final)/$ictls
let held_low_pct = 100*low_final/$ictls
echo "held_low_pct = $&held_low_pct"
echo "overshoot_low_pct = $&overshoot_low_pct"
meas tran cap_final avg v(cap) from=50u to=60u
meas tran cap_peak max v(cap) from=2u to=60u
let cap_overshoot_mv = 1000*(cap_peak - cap_final)
echo "cap_overshoot_low_mv = $&cap_overshoot_mv"

* from 1.5 V with up low, into the window from above
alter vforce dc = 1.5
tran 5n 40u
let ts = -i(vs)
let edge = 0.6*$ictls
meas tran tin when ts=edge fall=1
let catch_above_us = tin*1e6 - 1.2
echo "catch_above_us = $&catch_above_us"

* held against the upper catch: up high from 1.5 V
alter vup dc = $vdds
tran 5n 60u
let ts = -i(vs)
meas tran high_final avg ts from=50u to=60u
meas tran high_low min ts from=3u to=60u
let overshoot_high_pct = 100*(high_final - high_low)/$ictls
let held_high_pct = 100*high_final/$ictls
echo "held_high_pct = $&held_high_pct"
echo "overshoot_high_pct = $&overshoot_high_pct"
.endc
.end
