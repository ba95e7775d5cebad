* powtri_schmitt: decision delay under the triangle ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/powtri_schmitt.spice
.temp 27
.param supply=1.8
.param ictrl=2u
.param slope=0.8
.param fast=0
.param tramp={0.6*ictrl*1e9/slope*1e-9}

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

* integrator stand-in, v(ramp) in volts is itri_s in uA
* The slow ramp passes each threshold at 5 nA/us and finds the true thresholds. The fast
* triangle of slope S then runs from 0 down to -0.6, up to +0.6 and down to -0.6 I_Control.
vslow slow 0 pwl(0 0 0.5u 0 2.5u {-0.4*ictrl*1e6} 42.5u {-0.6*ictrl*1e6} 44.5u {0.4*ictrl*1e6} 84.5u {0.6*ictrl*1e6})
vfast quick 0 pwl(5u 0 {5u+tramp} {-0.6*ictrl*1e6} {5u+3*tramp} {0.6*ictrl*1e6} {5u+5*tramp} {-0.6*ictrl*1e6})
bramp ramp 0 v=(1-fast)*v(slow)+fast*v(quick)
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
let icv = 2e-6
let half = $vsup/2

* true thresholds from the slow ramp
save v(ramp) v(up)
tran 5n 85u
meas tran t_dn when v(up)=$&half rise=1
meas tran t_up when v(up)=$&half fall=1
let found = 0
if t_dn > 0 and t_up > 0
  meas tran th_dn find v(ramp) at=t_dn
  meas tran th_up find v(ramp) at=t_up
  let off_dn = 100*th_dn*1e-6/icv + 50
  let off_up = 100*th_up*1e-6/icv - 50
  echo "offset_dn_pct = $&off_dn"
  echo "offset_up_pct = $&off_up"
  set thu = "$&th_up"
  set thd = "$&th_dn"
  let found = 1
end

if found > 0
  foreach s 0.1 0.8
    alterparam fast = 1
    alterparam slope = $s
    reset
    let tstop = 5e-6 + 5*0.6*icv/($s*1)
    save v(ramp) v(up)
    tran 0.2n $&tstop 0 0.5n
    let sv = $s
    meas tran t_cross_up when v(ramp)=$thu rise=1
    meas tran t_edge_up when v(up)=$&half fall=1
    meas tran t_cross_dn when v(ramp)=$thd fall=2
    let tsearch = t_edge_up + 50n
    meas tran t_edge_dn when v(up)=$&half rise=1 td=$&tsearch
    let worst = 0
    if t_edge_up > 0
      let d1 = (t_edge_up - t_cross_up)*1e9
      echo "delay_fall_ns_s$s = $&d1"
      let worst = d1
    end
    if t_edge_dn > 0
      let d2 = (t_edge_dn - t_cross_dn)*1e9
      echo "delay_rise_ns_s$s = $&d2"
      if d2 > worst
        let worst = d2
      end
    end
    if t_edge_up > 0 and t_edge_dn > 0
      let q = sv*(worst*1e-9)^2/2*1e15
      echo "delay_ns_s$s = $&worst"
      echo "qtrip_fc_s$s = $&q"
    end
  end
end
.endc
.end
