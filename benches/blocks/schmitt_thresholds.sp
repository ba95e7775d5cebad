* powtri_schmitt: static thresholds against I_Control
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/powtri_schmitt.spice
.temp 27
.param supply=1.8
.param ictrl=2u

* supplies and enable
vdd vdd 0 {supply}
vdd_dut vdd_dut 0 {supply}
ven en_src 0 pwl(0 0 0.2u 0 0.21u {supply})
ren en_src en 1k

* bias stand-ins
iictrl vdd vctrl {ictrl}
xdctrl1 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdctrl2 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdctrl3 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdctrl4 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdctrl5 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdctrl6 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdctrl7 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdctrl8 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibn vdd vbn 1u
xdbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 1u
xdbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrator stand-in: slow ramps through -I_Control/2, then +I_Control/2
* v(ramp) in volts is itri_s in uA.
vramp ramp 0 pwl(0 0 2u {-0.4*ictrl*1e6} 42u {-0.6*ictrl*1e6} 44u {0.4*ictrl*1e6} 84u {0.6*ictrl*1e6} 86u 0)
bitri itri_s 0 i=v(ramp)*1e-6
rint itri_s 0 1g
cint itri_s 0 30f

* DUT and its loads
xdut vdd_dut 0 en vctrl vbn vbp itri_s up sq powtri_schmitt
cup up 0 20f
csq sq 0 20f

.control
set num_threads=1
set vsup = 1.8
foreach ic 1u 2u
  alterparam ictrl = $ic
  reset
  let icv = $ic
  save v(ramp) v(up) v(itri_s) i(vdd_dut)
  tran 5n 88u
  let half = $vsup/2
  meas tran t_dn when v(up)=$&half rise=1
  meas tran t_up when v(up)=$&half fall=1
  meas tran vin find v(itri_s) at=1u
  if t_dn > 0
    meas tran i_dn find v(ramp) at=t_dn
    let pct = 100*i_dn*1e-6/icv
    echo "ith_dn_pct_$ic = $&pct"
  end
  if t_up > 0
    meas tran i_up find v(ramp) at=t_up
    let pct = 100*i_up*1e-6/icv
    echo "ith_up_pct_$ic = $&pct"
  end
  meas tran idd_avg avg i(vdd_dut) from=1u to=88u
  meas tran idd_off find i(vdd_dut) at=0.19u
  let idd = -idd_avg*1e6
  let ioff = -idd_off*1e9
  echo "vin_v_$ic = $&vin"
  echo "idd_ua_$ic = $&idd"
  echo "idd_off_na_$ic = $&ioff"
end
.endc
.end
