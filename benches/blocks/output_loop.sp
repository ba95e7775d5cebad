* powtri_output: local loop phase margin from the copy response peaking
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/powtri_output.spice
.temp 27
.param supply=1.8
.param ictrl=2u

* supply and enable
vdd vdd 0 {supply}
ven en_src 0 {supply}
ren en_src en 1k

* vctrl stand-in, I_Control into eight unit diodes
iictrl vdd vctrl {ictrl}
xdctrl1 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdctrl2 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdctrl3 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdctrl4 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdctrl5 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdctrl6 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdctrl7 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdctrl8 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp and vcp stand-ins
ibp vbp 0 1u
xdbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
icp vcp 0 1u
xdcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator stand-in, AC current out of itri_o
iito itri_o 0 dc 0 ac 1
rito itri_o 0 1g
cito itri_o 0 30f

* DUT into the PLL diode
xdut vdd 0 en vctrl vbp vcp itri_o itri powtri_output
vsense itri pll 0
xpll pll pll 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpll pll 0 0.1p

.control
set num_threads=1
* The copy gain is T/(1+T) of the local loop. Its peaking over DC gives the damping
* of the dominant pole pair, and from it the phase margin of a second-order loop.
* A response without peaking prints 65.5, which is then a lower bound.
foreach ic 1u 2u
  alterparam ictrl = $ic
  reset
  ac dec 50 1k 1g
  let gain = mag(i(vsense))
  let dc_gain = gain[0]
  let peak = vecmax(gain)/dc_gain
  meas ac f_3db when gain=$&dc_gain*0.7071 fall=1
  if peak > 1.0001
    let zeta = sqrt((1 - sqrt(1 - 1/peak^2))/2)
  else
    let zeta = 0.7071
  end
  let pm = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
  if f_3db > 0
    let peak_db = 20*log10(peak)
    echo "peaking_db_$ic = $&peak_db"
    let fk = f_3db/1e3
    echo "bandwidth_khz_$ic = $&fk"
    echo "pm_deg_$ic = $&pm"
  end
end
.endc
.end
