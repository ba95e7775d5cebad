powtri output copy: DC copy at the pin against the ictrl diode, copy gain, input range, compliance and enable
.param vdd=1.8 ictrl=2u

vsup vdd 0 {vdd}
ven en 0 {vdd}

* I_Control through a cascoded bench source into a stand-in of the ictrl diode
iin_ctrl vdd ictrl_src {ictrl}
rin_ctrl vdd ictrl_src 1g
cin_ctrl vdd ictrl_src 0.2p
vmeas_ctrl ictrl_src vctrl 0
xctrl1 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctrl2 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctrl3 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctrl4 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctrl5 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctrl6 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctrl7 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctrl8 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbp and vcp lines, 1 uA diodes as in powtri_bias
ibp vbp 0 1u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
icp vcp 0 1u
xcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator stand-in: itri_o flows out of the block
iito itri_o 0 0
rito itri_o 0 1g
cito itri_o 0 30f

* copy into the PLL diode
xdut vdd 0 en vctrl vbp vcp itri_o itri itri_o powtri_output
vmeas_tri itri pll 0
xpll pll pll 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpll pll 0 0.1p

* second copy for the compliance sweep
iito2 itri_o2 0 0
rito2 itri_o2 0 1g
xdut2 vdd 0 en vctrl vbp vcp itri_o2 itri2 itri_o2 powtri_output
vpin itri2 0 0.7

.control
set num_threads=1
op
let icv = i(vmeas_ctrl)
let dc = 100*(i(vmeas_tri) - icv)/icv
echo "dc_pct = $&dc"

* copy gain and input node over the triangle's span
let half = icv/2
let full = icv
let start = -icv
dc iito $&start $&full $&half
let itri = i(vmeas_tri)
let ictl = i(vmeas_ctrl)
let gain = (itri[3] - itri[1])/ictl[2]
let vin = v(itri_o)
let vin_min = vin[3]
let vin_max = vin[1]
echo "gain = $&gain"
echo "vin_min_v = $&vin_min"
echo "vin_max_v = $&vin_max"

* compliance: error at 0.3 V and at vdd - 0.55 V against 0.7 V
let top = v(vdd)[0] - 0.55
dc vpin 0.3 $&top 0.01
let ipin = i(vpin)
let low_err = 100*(ipin[0] - ipin[40])/ipin[40]
let high_err = 100*(ipin[length(ipin) - 1] - ipin[40])/ipin[40]
echo "pin_low_pct = $&low_err"
echo "pin_high_pct = $&high_err"

* enable low
alter ven dc=0
op
let ioff = i(vmeas_tri)*1e9
let idd_off = (-i(vsup) - i(vmeas_ctrl))*1e9
echo "itri_off_na = $&ioff"
echo "supply_off_na = $&idd_off"
.endc
.end
