* transconductor and gain stage: K*g_m against I_T from 0.3 to 21 uA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/powtri_integrator.spice

.param vdd=1.8 ictrl=2u itail=3.1u

vdd vdd 0 {vdd}

* bias stand-ins
ictrl vdd vctrl {ictrl}
rctrl vdd vctrl 1g
xd0 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd4 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd5 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd6 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd7 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibn vdd vbn 1u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 1u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
icn vdd vcn 1u
xcn vcn vcn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
icp vcp 0 1u
xcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* squarer stand-ins
iit vdd it {itail}
rit vdd it 1g
iitc vdd itc {itail}
ritc vdd itc 1g

* Schmitt and output inputs held at their bias
vls itri_s_bias 0 1.05
vms itri_s_bias itri_s 0
vlo itri_o_bias 0 1.0
vmo itri_o_bias itri_o 0

ven en 0 {vdd}
vup up 0 {vdd}
vcap cap 0 0.75
xdut vdd 0 en up vctrl it itc vbn vbp vcn vcp cap itri_s itri_o powtri_integrator

.control
set num_threads=1
foreach current 0.3u 1u 3u 7u 14u 21u
  alterparam itail = $current
  reset
  dc vcap 0.4 1.4 0.5m
  let is = i(vms)
  let slope = deriv(is)
  meas dc centre when is=0 cross=1
  meas dc kgm find slope at=centre
  let kgm_us = kgm*1e6
  let gm_us = kgm_us/12
  echo "# I_T $current: capacitor centre $&centre V"
  echo "kgm_us = $&kgm_us"
  echo "gm_us = $&gm_us"
end
.endc
.end
