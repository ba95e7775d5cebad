integrator charge source and sink, charge lost per edge, ref and dummy steps
.include circuits/powtri.spice
.param vdd=1.8 ictrl=2u itail=3u

* supplies and enable
vsupply vdd 0 {vdd}
vsupply_i vddi 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k

* bias lines from stand-ins of powtri_bias's diodes, so that the bench needs the integrator alone
iictrl vdd ictrl {ictrl}
rictrl vdd ictrl 1g
cictrl vdd ictrl 0.2p
vmeas_ctrl ictrl vctrl 0
xctrl1 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctrl2 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctrl3 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctrl4 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctrl5 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctrl6 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctrl7 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctrl8 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdec_vctrl vctrl 0 2p
ibn vdd vbn 1u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 1u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
icn vdd vcn 1u
xcn vcn vcn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
icp vcp 0 1u
xcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cdec_vcp vdd vcp 1p

* squarer stand-in: tail sink and I_T/8 into ref and dummy
itail vdd tail_ref {itail}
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

* up at 100 kHz
vup up_source 0 pulse(0 {vdd} 5u 1n 1n 5u 10u)
rup up_source up 1k

* capacitor node forced at the pair's balance, its current read in vsense
* Held at balance, the catches stay off whatever the pair's offset, so vsense reads only the
* steered source and sink.
vsense cap cap_force 0
vforce cap_force 0 dc 0.9

* outputs held where the Schmitt trigger and the output copy hold them
vs itri_s 0 0.65
vo itri_o 0 {vdd-0.8}

xintegrator vddi 0 en up vctrl tail ref dummy vbn vbp vcn vcp cap itri_s itri_o powtri_integrator

.control
set num_threads=1

* balance, where itri_s carries no current
op
let lo = v(ref) - 0.06
let hi = v(ref) + 0.06
set los = $&lo
set his = $&hi
dc vforce $los $his 0.0002
let ts = -i(vs)
meas dc vbal when ts=0
set vbals = $&vbal
echo "balance_v = $vbals"
alter vforce dc = $vbals

save i(vsense) v(ref) v(dummy) v(cap)
tran 2n 30u 0 20n

* currents late in each half, up rises at 15 us and falls at 20 us
meas tran snk avg i(vsense) from=11u to=14.5u
meas tran src avg i(vsense) from=16u to=19.5u
let source_na = src*1e9
let sink_na = -snk*1e9
let match_pct = 100*(source_na - sink_na)/(0.5*(source_na + sink_na))
echo "source_na = $&source_na"
echo "sink_na = $&sink_na"
echo "match_pct = $&match_pct"

* charge lost over +-0.5 us around each edge against ideal steps
meas tran qrise integ i(vsense) from=14.5u to=15.5u
meas tran qfall integ i(vsense) from=19.5u to=20.5u
let lost_rise = ((snk + src)*0.5u - qrise)*1e15
let lost_fall = (qfall - (src + snk)*0.5u)*1e15
let charge_fc = 0.5*(lost_rise + lost_fall)
echo "charge_rise_fc = $&lost_rise"
echo "charge_fall_fc = $&lost_fall"
echo "charge_fc = $&charge_fc"

* ref and dummy steps per edge
meas tran ref_a avg v(ref) from=14u to=14.9u
meas tran ref_b avg v(ref) from=15.2u to=16u
meas tran ref_c avg v(ref) from=19u to=19.9u
meas tran ref_d avg v(ref) from=20.2u to=21u
let ref_step_mv = 1000*max(abs(ref_b - ref_a), abs(ref_d - ref_c))
echo "ref_step_mv = $&ref_step_mv"
meas tran dummy_a avg v(dummy) from=14u to=14.9u
meas tran dummy_b avg v(dummy) from=15.2u to=16u
meas tran dummy_c avg v(dummy) from=19u to=19.9u
meas tran dummy_d avg v(dummy) from=20.2u to=21u
let dummy_step_mv = 1000*max(abs(dummy_b - dummy_a), abs(dummy_d - dummy_c))
echo "dummy_step_mv = $&dummy_step_mv"
meas tran cap_level avg v(cap) from=10u to=30u
meas tran ref_level avg v(ref) from=10u to=30u
echo "cap_v = $&cap_level"
echo "ref_v = $&ref_level"
.endc
.end
