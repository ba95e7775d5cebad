integrator booster loop: loop gain, unity frequency and phase margin over the capacitor window
.param ictrl=2u itail=3u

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
vcap cap 0 0.9

* outputs held where the Schmitt trigger and the output copy hold them
vs itri_s 0 0.65
vo itri_o 0 {vdd-0.8}

xintegrator vddi 0 en up vctrl tail ref dummy vbn vbp vcn vcp cap itri_s itri_o powtri_integrator

* loop gain as the return ratio of the booster's sense device
* The block has no break port. We push a unit current into hold through its hierarchical name,
* read z at out, and take the sense device's forward admittance y from a replica held at its
* terminal voltages, so T = -y*z/(1 + y*z). This equals Middlebrook's loop gain at a break of
* the sense gate. The replica draws its own mismatch, so the figures hold without samples only.
* Near the low window edge a doublet from the second mirror's diode loop can sit at the crossover
* and add crossings, so pm_deg is the least margin over every 0 dB crossing.
ihold 0 xintegrator.hold dc 0 ac 1
vreplica_source replica_source 0 {vdd}
vreplica_gate replica_gate 0 dc 1 ac 1
vreplica_drain replica_drain 0 dc 0.5
xreplica replica_drain replica_gate replica_source replica_source sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(ref) i(vs) v(xintegrator.out) v(xintegrator.hold) i(vreplica_drain)
set points = ( low balance high )
set worst = 180

foreach khz 25 100 200
  let it = 0.6u
  if $khz = 100
    let it = 3u
  end
  if $khz = 200
    let it = 9u
  end
  let it8 = it/8
  alter itail dc = $&it
  alter iref dc = $&it8
  alter idummy dc = $&it8

  * capacitor at the window's edges and at the pair's balance
  op
  let lo = v(ref) - 0.06
  let hi = v(ref) + 0.06
  set los = $&lo
  set his = $&hi
  dc vcap $los $his 0.0005
  let ts = -i(vs)
  let half = 0.5*@iictrl[dc]
  meas dc vbal when ts=0
  meas dc vhigh when ts=half
  meas dc vlow when ts=-half
  set caps = ( $&vlow $&vbal $&vhigh )

  foreach k 1 2 3
    alter vcap dc = $caps[$k]
    op
    set vout = $&v(xintegrator.out)
    set vhold = $&v(xintegrator.hold)
    alter vreplica_gate dc = $vout
    alter vreplica_drain dc = $vhold
    ac dec 40 10 1g
    let y = i(vreplica_drain)
    let z = v(xintegrator.out)
    let loop = -y*z/(1 + y*z)
    let gain_db = real(db(loop))
    let phase_deg = real(180/pi*cph(loop))
    let dc_gain_db = gain_db[0]
    meas ac unity when gain_db=0 fall=1
    let unity_khz = unity/1e3

    * margin at every 0 dB crossing, by interpolation between points
    let last = length(gain_db) - 1
    let before = last - 1
    let gain_a = gain_db[0,$&before]
    let gain_b = gain_db[1,$&last]
    let phase_a = phase_deg[0,$&before]
    let phase_b = phase_deg[1,$&last]
    let crossing = (gain_a ge 0) ne (gain_b ge 0)
    let weight = crossing*gain_a/(gain_a - gain_b + 1e3*(1 - crossing))
    let margin = 180 + phase_a + weight*(phase_b - phase_a)
    let pm = vecmin(crossing*margin + 1e6*(1 - crossing))
    if $k = 2
      echo "dc_gain_db_$khz = $&dc_gain_db"
      echo "unity_khz_$khz = $&unity_khz"
      echo "pm_deg_$khz = $&pm"
    else
      echo "pm_deg_$points[$k]_$khz = $&pm"
    end
    if pm < $worst
      set worst = "$&pm"
    end
  end
end

echo "pm_deg = $worst"
.endc
.end
