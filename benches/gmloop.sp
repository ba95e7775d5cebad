powtri trim loop gain at the I_Bias for 25 and 200 kHz, broken at the trim gate (Middlebrook double injection)
.param vdd=1.8 ibias_ac=2u inject_v=1 inject_i=0
vsup vdd 0 {vdd}
ven enin 0 pwl(0 0 1u 0 1.001u {vdd})

* whole generator, for the search of I_Bias
.include benches/fixture.spice

* bias and squarer with the trim loop broken, loaded as the integrator loads them
ven_ac en_ac 0 {vdd}
iac_ctrl vdd ictrl_ac 2u
rac_ctrl vdd ictrl_ac 1g
cac_ctrl vdd ictrl_ac 0.2p
iac_bias vdd ibias_ac {ibias_ac}
rac_bias vdd ibias_ac 1g
cac_bias vdd ibias_ac 0.2p
vup_ac up_src 0 {vdd}
rup_ac up_src up_ac 1k
xbias_ac vdd 0 en_ac ictrl_ac ia_ac dvref_ac vctrl_ac vbn_ac vbp_ac vcn_ac vcp_ac refloop_ac refloop_ac powtri_bias
xsquarer_ac vdd 0 en_ac up_ac ibias_ac ia_ac dvref_ac vbp_ac vcp_ac tail_ac ref_ac dummy_ac trim_out trim_in powtri_squarer
vinject trim_in trim_out dc 0 ac {inject_v}
iinject 0 trim_in dc 0 ac {inject_i}

* pair at balance, and the reference and dummy replicas
xcap1 drain_ac ref_ac tail_ac 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap2 drain_ac ref_ac tail_ac 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap3 drain_ac ref_ac tail_ac 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap4 drain_ac ref_ac tail_ac 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref1 drain_ac ref_ac tail_ac 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref2 drain_ac ref_ac tail_ac 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref3 drain_ac ref_ac tail_ac 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref4 drain_ac ref_ac tail_ac 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_p drain_ac drain_ac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref_unit ref_ac ref_ac ref_foot 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_foot ref_foot ref_foot 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdummy_unit dummy_ac dummy_ac dummy_foot 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_foot dummy_foot dummy_foot 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1

* I_Bias for 100 kHz at this corner, one proportional step from 2 uA
alterparam ibias = 2u
reset
save v(sq)
tran 50n 130u 0 50n
meas tran first when v(sq)=0.9 rise=1 td=40u
meas tran last when v(sq)=0.9 rise=5 td=40u
let next = 2e-6*100e3*(last - first)/4
set ib = "$&next"
echo "# I_Bias for 100 kHz: $ib"

* loop gain at the I_Bias for 25 and 200 kHz
foreach multiple 0.25 2
  let point = $ib*$multiple
  alterparam ibias_ac = $&point
  alterparam inject_v = 1
  alterparam inject_i = 0
  reset
  ac dec 20 1 100meg
  let tv = -v(trim_out)/v(trim_in)
  set voltage_plot = $curplot
  alterparam inject_v = 0
  alterparam inject_i = 1
  reset
  ac dec 20 1 100meg
  let ti = i(vinject)/(1 - i(vinject))
  let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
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
end
.endc
.end
