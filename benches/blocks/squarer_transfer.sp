* powtri_squarer dc transfer, trim residual and g_m error against I_Bias
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/powtri_squarer.spice

.param vsup=1.8 ib=2u
.temp 27

* supplies
vdd vdd 0 {vsup}
vbench vddb 0 {vsup}
ven en 0 {vsup}

* I_Bias pin source
iib vddb ibias {ib}
rib vddb ibias 1g
cib vddb ibias 0.2p

* bias line stand-ins
iia vddb ia 1u
ria vddb ia 1g
idv vddb dvref 1u
rdv vddb dvref 1g
ibp vbp 0 1u
xbp vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcps vcp_src 0 {vsup-0.95}
rcp vcp_src vcp 10k

* integrator stand-in: it held at 0.9 V, itc into a transconductor replica
vit it 0 0.9
xitc itc itc 0 0 sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6

* g_m probe: a copy of I_T into a separate diode-connected transconductor
fgm 0 gm_d vit 1
xgm gm_d gm_d 0 0 sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
igm 0 gm_d dc 0 ac 1

xdut vdd 0 en ibias ia dvref vbp vcp it itc trim trim powtri_squarer

.control
set num_threads=1
let currents = vector(5)
let currents[0] = 0.5e-6
let currents[1] = 1e-6
let currents[2] = 2e-6
let currents[3] = 3e-6
let currents[4] = 4e-6
let k = 0
while k < 5
  let ibk = currents[k]
  let tag = floor(ibk*1e7 + 0.5)
  alterparam ib = $&ibk
  reset
  op
  let idt = i(vit)
  let ida = @m.xdut.xrep_a.msky130_fd_pr__nfet_01v8[id]
  let idb = @m.xdut.xrep_b.msky130_fd_pr__nfet_01v8[id]
  let isq = 4*@m.xdut.xsq4.msky130_fd_pr__nfet_01v8_lvt[id]
  * half-size replicas, so the pair is held at I_Bias/6
  let resid = 100*((ida - idb)/(ibk/6) - 1)
  let dv = 1000*(v(dvref) - v(xdut.low))
  let idd = -1e6*i(vdd)
  let itu = 1e6*idt
  let sqpct = 100*isq/idt
  let vtrim = v(trim)
  set dvs = "$&dv"
  echo "it_ua_$&tag = $&itu"
  echo "resid_pct_$&tag = $&resid"
  echo "dvref_mv_$&tag = $&dv"
  echo "isq_pct_$&tag = $&sqpct"
  echo "trim_v_$&tag = $&vtrim"
  echo "idd_ua_$&tag = $&idd"
  ac lin 1 10 10
  let gm = 1/real(v(gm_d))
  let gmerr = 100*(gm/(ibk/(3*0.025)) - 1)
  let gmerrdv = 100*(gm*3*$dvs*1e-3/ibk - 1)
  echo "gm_err_pct_$&tag = $&gmerr"
  echo "gm_err_dv_pct_$&tag = $&gmerrdv"
  let k = k + 1
end
.endc
.end
