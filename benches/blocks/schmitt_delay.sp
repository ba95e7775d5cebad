powtri_schmitt delay: decision delay under the triangle's ramp, trip charge and vctrl kick
.param vdd=1.8 ictrl=2u slope=0.8 fast=0.5 slow=0.01 mode=0
.param t0=10u
.param ts1={t0 + 0.8*ictrl/fast}
.param ts2={ts1 + 1.2*ictrl/fast}
.param ts3={ts2 + 0.2*ictrl/slow}
.param ts4={ts3 + 1.0*ictrl/fast}
.param ts5={ts4 + 0.2*ictrl/slow}
.param tf1={t0 + 0.8*ictrl/fast}
.param tf2={tf1 + 1.4*ictrl/slope}
.param tf3={tf2 + 1.2*ictrl/slope}

* supply and enable
vsup vdd 0 {vdd}
vmeas_dut vdd vdd_dut 0
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_src en 1k

* I_Control through a cascoded bench source
iin_ctrl vdd ictrl_src {ictrl}
rin_ctrl vdd ictrl_src 1g
cin_ctrl vdd ictrl_src 0.2p
vmeas_ctrl ictrl_src ictrl 0
xbias vdd 0 en ictrl ia dvref vctrl vbn vbp vcn vcp refloop refloop powtri_bias
xload_ia ia ia 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dv dvref dvref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator stand-in, sinks itri_s
* Both start down at -0.8 I_Control, so that up is high. mode 0 then passes each threshold
* slowly to find it, mode 1 is the triangle, up to +0.6 and down to -0.6 I_Control at the slope.
vmeas_in itri_s in_src 0
islow in_src 0 pwl(0 0 {t0} 0 {ts1} {-0.8*ictrl*(1-mode)} {ts2} {0.4*ictrl*(1-mode)}
+ {ts3} {0.6*ictrl*(1-mode)} {ts4} {-0.4*ictrl*(1-mode)} {ts5} {-0.6*ictrl*(1-mode)})
itri in_src 0 pwl(0 0 {t0} 0 {tf1} {-0.8*ictrl*mode} {tf2} {0.6*ictrl*mode}
+ {tf3} {-0.6*ictrl*mode})
rin in_src 0 1g
cin in_src 0 0.2p

* block and its loads
xdut vdd_dut 0 en vctrl vbn vbp itri_s up sq powtri_schmitt
cup up 0 10f
csq sq 0 50f

.control
set num_threads=1
* I_Control 1 uA at 200 kHz, 2 uA at 200 kHz, 2 uA at 25 kHz
foreach case 1 2 3
  set ic = 2u
  set sl = 0.8
  if $case = 1
    set ic = 1u
    set sl = 0.4
  end
  if $case = 3
    set sl = 0.1
  end
  alterparam ictrl = $ic
  alterparam slope = $sl

  * static thresholds
  alterparam mode = 0
  reset
  let icv = $ic
  let t0 = 10u
  let t1 = t0 + 0.8*icv/0.5
  let tend = t0 + 3.0*icv/0.5 + 0.4*icv/0.01
  save v(vdd) v(up) i(vmeas_in)
  tran 10n $&tend 0 20n
  let half = v(vdd)[0]/2
  set vhalf = $&half
  set t1s = $&t1
  let t_upper = -1
  let t_lower = -1
  meas tran t_upper when v(up)=$vhalf fall=1 from=$t1s
  meas tran t_lower when v(up)=$vhalf rise=1 from=$&t_upper
  if t_upper > 0 and t_lower > t_upper
    let t_upper_before = t_upper - 200n
    let t_lower_before = t_lower - 200n
    meas tran i_upper find i(vmeas_in) at=$&t_upper_before
    meas tran i_lower find i(vmeas_in) at=$&t_lower_before
    set iup = $&i_upper
    set ilo = $&i_lower

    * triangle at the slope
    alterparam mode = 1
    reset
    let icv = $ic
    let sv = $sl
    let tend = $t1s + 2.6*icv/sv + 1u
    save v(vdd) v(up) i(vmeas_in) v(vctrl)
    tran 0.2n $&tend 0 0.5n
    let icv = $ic
    let sv = $sl
    let edge_fall = -1
    let edge_rise = -1
    let cross_up = -1
    let cross_down = -1
    meas tran edge_fall when v(up)=$vhalf fall=1 from=$t1s
    meas tran edge_rise when v(up)=$vhalf rise=1 from=$&edge_fall
    meas tran cross_up when i(vmeas_in)=$iup rise=1 from=$t1s
    meas tran cross_down when i(vmeas_in)=$ilo fall=1 from=$&edge_fall
    if edge_fall > cross_up and cross_up > 0 and edge_rise > cross_down and cross_down > 0
      let delay_fall_ns = (edge_fall - cross_up)*1e9
      let delay_rise_ns = (edge_rise - cross_down)*1e9
      let worst = delay_fall_ns
      if delay_rise_ns > worst
        let worst = delay_rise_ns
      end
      let qtrip_fc = 0.5*sv*(worst*1e-9)^2*1e15

      * vctrl kick over 1 us after each edge
      let base_fall = edge_fall - 20n
      let end_fall = edge_fall + 1u
      let base_rise = edge_rise - 20n
      let end_rise = edge_rise + 1u
      meas tran vc_fall0 find v(vctrl) at=$&base_fall
      meas tran vc_fall_max max v(vctrl) from=$&edge_fall to=$&end_fall
      meas tran vc_fall_min min v(vctrl) from=$&edge_fall to=$&end_fall
      meas tran vc_rise0 find v(vctrl) at=$&base_rise
      meas tran vc_rise_max max v(vctrl) from=$&edge_rise to=$&end_rise
      meas tran vc_rise_min min v(vctrl) from=$&edge_rise to=$&end_rise
      let kicks = vector(4)
      let kicks[0] = abs(vc_fall_max - vc_fall0)
      let kicks[1] = abs(vc_fall_min - vc_fall0)
      let kicks[2] = abs(vc_rise_max - vc_rise0)
      let kicks[3] = abs(vc_rise_min - vc_rise0)
      let vctrl_kick_mv = vecmax(kicks)*1e3
      let ictrl_ua = icv*1e6
      echo "ictrl_ua = $&ictrl_ua"
      echo "slope_na_per_ns = $&sv"
      echo "delay_fall_ns = $&delay_fall_ns"
      echo "delay_rise_ns = $&delay_rise_ns"
      echo "qtrip_fc = $&qtrip_fc"
      echo "vctrl_kick_mv = $&vctrl_kick_mv"
    else
      echo "no decision on the ramp at $ic"
    end
  else
    echo "thresholds not found at $ic"
  end
end
.endc
.end
