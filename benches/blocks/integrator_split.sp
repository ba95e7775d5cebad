* integrator gain stage: gain, split match, delay under the triangle's ramp, supply and off current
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
vup up_source 0 {vdd}
rup up_source up 1k

* capacitor driven through 100 ohm, with a replica transconductor for g_m
xc0 cap 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1 cap 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2 cap 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc3 cap 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vdrive drive 0 dc 0.75 pwl(0 0.75)
rdrive drive cap 100
vgm gm_drain 0 0.95
xgm gm_drain cap 0 0 sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

xintegrator vddi 0 en up vctrl it itc vbn vbp vcn vcp cap itri_s itri_o powtri_integrator

.control
set num_threads=1
let ic = 2u

* centre and supply
op
alter vdrive dc = v(itc)
op
let centre = v(cap)
let idd = -i(vddi)*1e6
echo "idd_ua = $&idd"
set centre = "$&centre"

* static transfer
let lo = $centre - 0.012
let hi = $centre + 0.012
dc vdrive $&lo $&hi 0.1m
let itri_s = -i(vls)
let itri_o = -i(vlo)
let gm = deriv(-i(vgm))
let slope = deriv(itri_s)
let mid = length(gm)/2
let gain = slope[mid]/gm[mid]
echo "gain_k = $&gain"
let gm_mid = gm[mid]
let half = ic/2
meas dc v_up when itri_s=half
meas dc v_dn when itri_s=-half
meas dc o_up find itri_o when itri_s=half
meas dc o_dn find itri_o when itri_s=-half
if v_up > 0
  if v_dn > 0
    let m_up = 100*(o_up - half)/ic
    let m_dn = 100*(o_dn + half)/ic
    let match = m_up
    if abs(m_dn) > abs(m_up)
      let match = m_dn
    end
    echo "match_pct = $&match"
    set v_up = "$&v_up"
    set v_dn = "$&v_dn"
    set gm_mid = "$&gm_mid"
  end
end

* ramp at 0.8 nA/ns at itri_s, up through +ictrl/2 and down through -ictrl/2
* The mean of the two delays cancels any static offset between the dc sweep and the transient.
let rate = 0.8/(12*$gm_mid)
let span = 2.4*2u/(12*$gm_mid)
let t_ramp = span/rate
let p1 = $centre - span/2
let p2 = $centre + span/2
let t1 = t_ramp + 1u
let t2 = t_ramp + 2u
let t3 = 2*t_ramp + 2u
let t_stop = 2*t_ramp + 2.5u
set p1 = "$&p1"
set p2 = "$&p2"
set t1 = "$&t1"
set t2 = "$&t2"
set t3 = "$&t3"
set t_stop = "$&t_stop"
alter vdrive dc = $p1
alter @vdrive[pwl] = [ 0 $p1 1u $p1 $t1 $p2 $t2 $p2 $t3 $p1 ]
save cap vls#branch vdd
tran 2n $t_stop
let itri_s = -vls#branch
meas tran t_cap_up when v(cap)=$v_up rise=1
meas tran t_out_up when itri_s=1u rise=1
meas tran t_cap_dn when v(cap)=$v_dn fall=1
meas tran t_out_dn when itri_s=-1u fall=1
if t_out_up > 0
  if t_out_dn > 0
    let delay_up = (t_out_up - t_cap_up)*1e9
    let delay_dn = (t_out_dn - t_cap_dn)*1e9
    let delay = (delay_up + delay_dn)/2
    echo "delay_ns = $&delay"
    echo "delay_up_ns = $&delay_up"
    echo "delay_dn_ns = $&delay_dn"
  end
end

* en low with every bias line at its off level
let vdd_value = v(vdd)[0]
set vdd_value = "$&vdd_value"
alter ven dc = 0
alter ictrl dc = 0
alter ibn dc = 0
alter ibp dc = 0
alter vcn dc = 0
alter vcp dc = $vdd_value
alter iit dc = 0
alter iitc dc = 0
alter rdrive = 1e12
save vddi#branch vls#branch vlo#branch
op
let ioff = -i(vddi)*1e6
let s_off = abs(i(vls))*1e9
let o_off = abs(i(vlo))*1e9
echo "ioff_ua = $&ioff"
echo "itri_s_off_na = $&s_off"
echo "itri_o_off_na = $&o_off"
.endc
.end
