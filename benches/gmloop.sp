powtri trim loop gain at I_Bias 0.5 and 4 uA, broken at the trim gate (Middlebrook double injection)
.param vdd=1.8 ibias=2u
vsup vdd 0 {vdd}
ven en 0 {vdd}
iin_ctrl vdd ictrl 2u
iin_bias vdd ibias {ibias}
rin_bias vdd ibias 1g
cin_bias vdd ibias 0.2p
xbias vdd 0 en ictrl ia dvref vctrl vbn vbp vcn vcp ref ref powtri_bias
xsquarer vdd 0 en ibias ia dvref vbp vcp it itc trim_out trim_in powtri_squarer

* integrator inputs as loads: the transconductor held at its bias, and its replica diode
vload_it it_load 0 0.9
vmeas_it it it_load 0
xload_itc itc itc 0 0 sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* probe: voltage in series, current into the joint
vprobe trim_in trim_out dc 0 ac 1
iprobe 0 trim_in dc 0 ac 0
.include circuits/powtri_bias.spice
.include circuits/powtri_squarer.spice

.control
set num_threads=1
foreach ib 0.5u 4u
  alterparam ibias = $ib
  reset
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 40 1 1e8
  let tv = -v(trim_out)/v(trim_in)
  set first = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 40 1 1e8
  let ti = i(vprobe)/(1 - i(vprobe))
  let loop = ({$first}.tv*ti - 1)/({$first}.tv + ti + 2)
  let gain_db = db(loop)
  let phase_deg = 180/pi*cph(loop)
  let dc_gain_db = gain_db[0]
  meas ac unity when gain_db=0 fall=1
  meas ac phase find phase_deg at=unity
  let pm = 180 + phase
  let unity_khz = unity/1e3
  echo "dc_gain_db = $&dc_gain_db"
  echo "unity_khz = $&unity_khz"
  echo "pm_deg = $&pm"
end
.endc
.end
