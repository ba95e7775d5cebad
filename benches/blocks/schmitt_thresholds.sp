powtri_schmitt thresholds: slow triangle on itri_s at I_Control
.param vdd=1.8 ictrl=2u
.param fast=0.5 slow=0.01
.param t0=10u
.param t1={t0 + 0.8*ictrl/fast}
.param t2={t1 + 1.2*ictrl/fast}
.param t3={t2 + 0.2*ictrl/slow}
.param t4={t3 + 0.2*ictrl/fast}
.param t5={t4 + 1.2*ictrl/fast}
.param t6={t5 + 0.2*ictrl/slow}
.param t7={t6 + 0.2*ictrl/fast}
.param tend={t7 + 2u}

* supply and enable
vsup vdd 0 {vdd}
vmeas_dut vdd vdd_dut 0
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_src en 1k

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

* vbn and vbp lines, 1 uA diodes as in powtri_bias
ibn vdd vbn 1u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 1u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrator stand-in, sinks itri_s
* Down to -0.8 I_Control first, so that up starts high, then slowly through each threshold.
vmeas_in itri_s in_src 0
iin in_src 0 pwl(0 0 {t0} 0 {t1} {-0.8*ictrl} {t2} {0.4*ictrl} {t3} {0.6*ictrl} {t4} {0.8*ictrl}
+ {t5} {-0.4*ictrl} {t6} {-0.6*ictrl} {t7} {-0.8*ictrl} {tend} {-0.8*ictrl})
rin in_src 0 1g
cin in_src 0 0.2p

* block and its loads
xdut vdd_dut 0 en vctrl vbn vbp itri_s up sq powtri_schmitt
cup up 0 10f
csq sq 0 50f

.control
set num_threads=1
  let icv = @iin_ctrl[dc]
  let t0 = 10u
  let t1 = t0 + 0.8*icv/0.5
  let tend = t0 + 3.2*icv/0.5 + 0.4*icv/0.01 + 2u
  save v(vdd) v(up) v(itri_s) i(vmeas_in) i(vmeas_ctrl) i(vmeas_dut) v(vctrl)
  tran 10n $&tend 0 20n
  let half = v(vdd)[0]/2
  let t_lower = -1
  let t_upper = -1
  meas tran t_upper when v(up)=$&half fall=1 from=$&t1
  meas tran t_lower when v(up)=$&half rise=1 from=$&t1
  if t_upper > 0 and t_lower > t_upper
    * read itri_s 200 ns ahead of each edge, before the switching moves the input node
    meas tran ictl find i(vmeas_ctrl) at=$&t_upper
    let t_lower_before = t_lower - 200n
    let t_upper_before = t_upper - 200n
    meas tran i_lower find i(vmeas_in) at=$&t_lower_before
    meas tran i_upper find i(vmeas_in) at=$&t_upper_before
    meas tran in_min min v(itri_s) from=$&t0 to=$&tend
    meas tran in_max max v(itri_s) from=$&t0 to=$&tend
    meas tran idd avg i(vmeas_dut) from=$&t0 to=$&tend
    let ictrl_ua = ictl*1e6
    let upper_pct = 100*i_upper/ictl
    let lower_pct = -100*i_lower/ictl
    let centre_pct = 50*(i_upper + i_lower)/ictl
    let in_min_v = in_min
    let in_max_v = in_max
    let idd_ua = idd*1e6
    echo "ictrl_ua = $&ictrl_ua"
    echo "upper_pct = $&upper_pct"
    echo "lower_pct = $&lower_pct"
    echo "centre_pct = $&centre_pct"
    echo "in_min_v = $&in_min_v"
    echo "in_max_v = $&in_max_v"
    echo "idd_ua = $&idd_ua"
  else
    echo "thresholds not found"
  end
.endc
.end
