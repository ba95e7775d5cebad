* powtri_output: copy gain, DC error and pin compliance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/powtri_output.spice
.temp 27
.param supply=1.8
.param ictrl=2u

* supplies and enable
vdd vdd 0 {supply}
vddc vddc 0 {supply}
ven en_src 0 {supply}
ren en_src en 1k

* vctrl stand-in: I_Control into eight unit diodes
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
xdcp vcp vcp vddc vddc sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator stand-in at the input node: itri_o flows out of the block
iito itri_o 0 0
rito itri_o 0 1g
cito itri_o 0 30f

* DUT into the PLL diode
vdd_dut vdd_dut 0 {supply}
xdut vdd_dut 0 en vctrl vbp vcp itri_o itri powtri_output
vsense itri pll 0
xpll pll pll 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpll pll 0 0.1p

* second copy for the compliance sweep
iito2 itri_o2 0 0
rito2 itri_o2 0 1g
xdut2 vddc 0 en vctrl vbp vcp itri_o2 itri2 powtri_output
vpin itri2 0 0.7

.control
set num_threads=1
set vsup = 1.8
foreach ic 1u 2u
  alterparam ictrl = $ic
  reset
  let icv = $ic
  let half = icv/2

  * copy gain and DC error
  dc iito -$ic $ic 0.02u
  let itri = i(vsense)
  meas dc i_mid find itri at=0
  meas dc i_lo find itri at=-$&half
  meas dc i_hi find itri at=$&half
  meas dc vin_mid find v(itri_o) at=0
  meas dc vin_neg find v(itri_o) at=-$ic
  meas dc vin_pos find v(itri_o) at=$ic
  meas dc idd_mid find i(vdd_dut) at=0
  if i_mid > 0 and i_lo > 0 and i_hi > 0
    let gain = (i_hi - i_lo)/icv
    let err = 100*(i_mid - icv)/icv
    let idd = (-idd_mid - i_mid)*1e6
    echo "gain_$ic = $&gain"
    echo "dc_error_pct_$ic = $&err"
    echo "idd_ua_$ic = $&idd"
  end
  if vin_neg > 0 and vin_pos > 0
    let vin_min = vecmin(v(itri_o))
    let vin_max = vecmax(v(itri_o))
    echo "vin_min_v_$ic = $&vin_min"
    echo "vin_max_v_$ic = $&vin_max"
  end

  * pin compliance: error at 0.3 V and the top of the range within 0.5% of itri at 0.7 V
  dc vpin 0 $vsup 0.01
  let ipin = i(vpin)
  meas dc i_ref find ipin at=0.7
  let lim = 0.995*i_ref
  meas dc i_low find ipin at=0.3
  meas dc v_hi when ipin=$&lim fall=1
  if i_low > 0
    let low_err = 100*(i_low - i_ref)/i_ref
    echo "pin_0v3_error_pct_$ic = $&low_err"
  end
  if v_hi > 0
    echo "compliance_hi_v_$ic = $&v_hi"
  end
end

* enable low
alter ven dc=0
op
let ioff = i(vsense)*1e9
let idd_off = -i(vdd_dut)*1e9
echo "itri_off_na = $&ioff"
echo "idd_off_na = $&idd_off"
.endc
.end
