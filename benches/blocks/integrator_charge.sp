* integrator charge source and sink, and charge lost per steering edge
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/powtri_integrator.spice

.param vdd=1.8 ictrl=2u itail=3.1u

* supplies
vdd vdd 0 {vdd}
vddi vddi 0 {vdd}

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
vcn vcn_source 0 0.95
rcn vcn_source vcn 10k
vcp vcp_source 0 {vdd-0.95}
rcp vcp_source vcp 10k

* squarer stand-ins
iit vdd it {itail}
rit vdd it 1g
iitc vdd itc {itail}
ritc vdd itc 1g

* loads
vls schmitt_in 0 0.9
rls schmitt_in itri_s 1k
cls itri_s 0 30f
vlo output_in 0 1.0
rlo output_in itri_o 1k
clo itri_o 0 30f

* controls
ven en_source 0 {vdd}
ren en_source en 1k
vup up_source 0 pulse(0 {vdd} 2u 1n 1n 2u 4u)
rup up_source up 1k

* capacitor held at the dummy voltage, so the pump current is read directly
xc0 cap 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1 cap 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2 cap 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc3 cap 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vhold hold 0 0.75
vsense hold cap 0

xintegrator vddi 0 en up vctrl it itc vbn vbp vcn vcp cap itri_s itri_o powtri_integrator

.control
set num_threads=1
set wr_singlescale
let fail = 0
foreach ic 1u 2u
  alter ictrl dc = $ic
  * up high: settle the hold voltage on the dummy node twice
  alter vup dc = 1.8
  op
  alter vhold dc = v(itc)
  op
  alter vhold dc = v(itc)
  op
  let current = -i(vsense)*1e9
  set up_na = "$&current"
  alter vup dc = 0
  op
  let current = i(vsense)*1e9
  set dn_na = "$&current"
  let match = 100*($up_na - $dn_na)/(0.5*($up_na + $dn_na))
  if $ic eq 1u
    echo "ichg_up_na_1u = $up_na"
    echo "ichg_dn_na_1u = $dn_na"
    echo "match_pct_1u = $&match"
  else
    echo "ichg_up_na = $up_na"
    echo "ichg_dn_na = $dn_na"
    echo "match_pct = $&match"
  end
end

* toggle up, charge lost at each edge against the static currents
save vsense#branch
tran 2n 6u
let iin = -vsense#branch
meas tran q_rise integ iin from=1u to=3u
meas tran q_fall integ iin from=3u to=5u
if q_fall = 0
  let fail = 1
end
if q_rise = 0
  let fail = 1
end
if fail = 0
  let ideal = ($up_na - $dn_na)*1e-15
  let lost_rise = abs(q_rise - ideal)*1e15
  let lost_fall = abs(q_fall - ideal)*1e15
  let qlost = lost_rise
  if lost_fall > lost_rise
    let qlost = lost_fall
  end
  echo "qlost_fc = $&qlost"
end
.endc
.end
