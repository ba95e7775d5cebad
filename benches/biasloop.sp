powtri reference loop gain, broken at the follower gate (Middlebrook double injection)
.param vdd=1.8
vsup vdd 0 {vdd}
ven en 0 {vdd}
iin_ctrl vdd ictrl 2u
xbias vdd 0 en ictrl ia dvref vctrl vbn vbp vcn vcp ref_out ref_in powtri_bias

* squarer inputs as loads
xload_ia ia ia 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dv dvref dvref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* probe: voltage in series, current into the joint
vprobe ref_in ref_out dc 0 ac 1
iprobe 0 ref_in dc 0 ac 0
.include circuits/powtri_bias.spice

.control
set num_threads=1
ac dec 40 10 1e9
let tv = -v(ref_out)/v(ref_in)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 1e9
let ti = i(vprobe)/(1 - i(vprobe))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
let dc_gain_db = gain_db[0]
let dc_phase_deg = phase_deg[0]
meas ac unity when gain_db=0 fall=1
meas ac phase find phase_deg at=unity
let pm = 180 + phase
let unity_khz = unity/1e3
echo "dc_gain_db = $&dc_gain_db"
echo "dc_phase_deg = $&dc_phase_deg"
echo "unity_khz = $&unity_khz"
echo "pm_deg = $&pm"
.endc
.end
