powtri output copy: loop gain of the level-shifted diode, broken at the shift gate (Middlebrook double injection)
.param vdd=1.8 ictrl=2u

vsup vdd 0 {vdd}
ven en 0 {vdd}
iin_ctrl vdd ictrl {ictrl}
xbias vdd 0 en ictrl ia dvref vctrl vbn vbp vcn vcp refloop refloop powtri_bias
xload_ia ia ia 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dv dvref dvref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator stand-in and the PLL diode
rito itri_o 0 1g
cito itri_o 0 30f
xdut vdd 0 en vctrl vbp vcp itri_o itri shift_gate powtri_output
xpll itri itri 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpll itri 0 0.1p

* probe: voltage in series, current into the joint
vprobe shift_gate itri_o dc 0 ac 1
iprobe 0 shift_gate dc 0 ac 0

.control
set num_threads=1
ac dec 40 1k 1e9
let tv = -v(itri_o)/v(shift_gate)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1k 1e9
let ti = i(vprobe)/(1 - i(vprobe))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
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
.endc
.end
