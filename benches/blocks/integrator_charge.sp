integrator charge source and sink, charge lost per edge, ref and dummy steps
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
tran 2n 60u 0 20n

* currents late in each half, up rises at 45 us and falls at 50 us
meas tran snk avg i(vsense) from=41u to=44.5u
meas tran src avg i(vsense) from=46u to=49.5u
let source_na = src*1e9
let sink_na = -snk*1e9
let match_pct = 100*(source_na - sink_na)/(0.5*(source_na + sink_na))
echo "source_na = $&source_na"
echo "sink_na = $&sink_na"
echo "match_pct = $&match_pct"

* charge lost over +-0.5 us around each edge against ideal steps
meas tran qrise integ i(vsense) from=44.5u to=45.5u
meas tran qfall integ i(vsense) from=49.5u to=50.5u
let lost_rise = ((snk + src)*0.5u - qrise)*1e15
let lost_fall = (qfall - (src + snk)*0.5u)*1e15
let charge_fc = 0.5*(lost_rise + lost_fall)
echo "charge_rise_fc = $&lost_rise"
echo "charge_fall_fc = $&lost_fall"
echo "charge_fc = $&charge_fc"

* ref and dummy steps per edge
meas tran ref_a avg v(ref) from=44u to=44.9u
meas tran ref_b avg v(ref) from=45.2u to=46u
meas tran ref_c avg v(ref) from=49u to=49.9u
meas tran ref_d avg v(ref) from=50.2u to=51u
let ref_step_mv = 1000*max(abs(ref_b - ref_a), abs(ref_d - ref_c))
echo "ref_step_mv = $&ref_step_mv"
meas tran dummy_a avg v(dummy) from=44u to=44.9u
meas tran dummy_b avg v(dummy) from=45.2u to=46u
meas tran dummy_c avg v(dummy) from=49u to=49.9u
meas tran dummy_d avg v(dummy) from=50.2u to=51u
let dummy_step_mv = 1000*max(abs(dummy_b - dummy_a), abs(dummy_d - dummy_c))
echo "dummy_step_mv = $&dummy_step_mv"
meas tran cap_level avg v(cap) from=40u to=60u
meas tran ref_level avg v(ref) from=40u to=60u
echo "cap_v = $&cap_level"
echo "ref_v = $&ref_level"
.endc
.end
