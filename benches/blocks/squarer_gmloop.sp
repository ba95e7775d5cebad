powtri_squarer trim loop gain, broken between trim_out and trim_in
.param vdd=1.8 ib=2u ictrl=2u inject_v=1 inject_i=0

* supplies
vsupply vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k

* bench currents
iictrl vdd ictrl {ictrl}
rictrl vdd ictrl 1g
cictrl vdd ictrl 0.2p
iibias vdd ibias {ib}
ribias vdd ibias 1g
cibias vdd ibias 0.2p

* up held high, so one chopper phase stands for the loop
vup up_source 0 {vdd}
rup up_source up 1k

xbias vdd 0 en ictrl ia dvref vctrl vbn vbp vcn vcp refloop refloop powtri_bias
xdut vdd 0 en up ibias ia dvref vbp vcp tail ref dummy trim_out trim_in powtri_squarer

* Middlebrook injection: series voltage, then shunt current into the gate side
vinject trim_in trim_out dc 0 ac {inject_v}
iinject 0 trim_in dc 0 ac {inject_i}

* integrator pair stand-in and replica stacks
xcap1 drain_cap ref tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap2 drain_cap ref tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap3 drain_cap ref tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap4 drain_cap ref tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref1 drain_ref ref tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref2 drain_ref ref tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref3 drain_ref ref tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref4 drain_ref ref tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdrain_cap drain_cap 0 {vdd-0.5}
vdrain_ref drain_ref 0 {vdd-0.5}
xref_unit ref ref ref_foot 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_foot ref_foot ref_foot 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdummy_unit dummy dummy dummy_foot 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_foot dummy_foot dummy_foot 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
foreach point 0.35 0.5 4 5.5
  let ibk = $point*1e-6
  alterparam ib = $&ibk
  alterparam inject_v = 1
  alterparam inject_i = 0
  reset
  ac dec 20 0.01 100meg
  let tv = -v(trim_out)/v(trim_in)
  set voltage_plot = $curplot
  alterparam inject_v = 0
  alterparam inject_i = 1
  reset
  ac dec 20 0.01 100meg
  let ti = i(vinject)/(1 - i(vinject))
  let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  let tag = floor($point*10 + 0.5)
  meas ac unity when mag=0 fall=1
  meas ac phase_unity find phase when mag=0 fall=1
  let dcgain = mag[0]
  let unity_khz = unity/1e3
  let pm = 180 + phase_unity
  echo "dc_gain_db_$&tag = $&dcgain"
  echo "unity_khz_$&tag = $&unity_khz"
  echo "pm_deg_$&tag = $&pm"
end
.endc
.end
