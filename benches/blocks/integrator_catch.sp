* integrator catch from a discharged and a full capacitor, closed through a Schmitt stand-in
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/powtri_integrator.spice

.param vdd=1.8 ictrl=2u itail=3.1u vstart=0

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

* Schmitt stand-in: bistable on itri_s (sense in V/uA) with thresholds at +-ictrl/2, 10 ns lag
hsense sense 0 vls 1meg
.param half={vdd/2} sgain={2/(ictrl*1e6)}
bstate state_target 0 v = {half} + {half}*tanh(40*((v(state) - {half})/{half} + v(sense)*{sgain}))
rstate state_target state 1k
cstate state 0 10p
eup up_source 0 state 0 1
rup up_source up 1k

* timing capacitor
xc0 cap 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1 cap 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2 cap 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc3 cap 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ic v(cap)={vstart}

xintegrator vddi 0 en up vctrl it itc vbn vbp vcn vcp cap itri_s itri_o powtri_integrator

.control
set num_threads=1
foreach case 1 2 3 4
  if $case eq 3
    alterparam ictrl = 1u
    alterparam itail = 14u
  end
  if $case eq 1
    alterparam vstart = 0
    set tag = ""
  end
  if $case eq 2
    alterparam vstart = 1.8
    set tag = "_full"
  end
  if $case eq 3
    alterparam vstart = 0
    set tag = "_4u"
  end
  if $case eq 4
    alterparam vstart = 1.8
    set tag = "_4u_full"
  end
  reset
  save cap vls#branch up
  tran 5n 16u
  let itri = -vls#branch
  let limit = 2u
  if $case > 2
    let limit = 1u
  end
  let itri_rel = itri/limit
  if $case eq 1
    meas tran release when itri_rel=-1 rise=1
  end
  if $case eq 3
    meas tran release when itri_rel=-1 rise=1
  end
  if $case eq 2
    meas tran release when itri_rel=1 fall=1
  end
  if $case eq 4
    meas tran release when itri_rel=1 fall=1
  end
  if release > 0
    let release_us = release*1e6
    echo "release_us$tag = $&release_us"
    let settle = release + 0.5u
    let abs_rel = abs(itri_rel)
    let peak_rel = 0
    meas tran peak_rel max abs_rel from=$&settle to=16u
    if peak_rel > 0
      let peak_pct = peak_rel*100
      let recatch = 0
      if peak_rel > 1
        let recatch = 1
      end
      echo "peak_pct$tag = $&peak_pct"
      echo "recatch$tag = $&recatch"
    end
    let edge1 = 0
    let edge2 = 0
    meas tran edge1 when up=0.9 rise=1 from=$&settle
    meas tran edge2 when up=0.9 rise=2 from=$&settle
    if edge2 > edge1
      let period_us = (edge2 - edge1)*1e6
      echo "period_us$tag = $&period_us"
    end
  end
end
.endc
.end
