* powtri_squarer trim loop gain, broken between trim_out and trim_in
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

* integrator stand-in
vit it 0 0.9
xitc itc itc 0 0 sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.6 ps=10.6

* loop break: the series source feeds a gate, so the voltage ratio is the loop gain
vinj trim_in trim_out dc 0 ac 1

xdut vdd 0 en ibias ia dvref vbp vcp it itc trim_out trim_in powtri_squarer

.control
set num_threads=1
foreach current 0.5u 4u
  alterparam ib = $current
  reset
  ac dec 40 100 100meg
  let loop = -v(trim_out)/v(trim_in)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac fu when mag=0 fall=1
  if fu gt 0
    meas ac ph_u find phase when mag=0 fall=1
    let pmv = 180 + ph_u
    let fuk = fu/1e3
    let dcg = mag[0]
    if $current eq 0.5u
      echo "fu_khz_0p5 = $&fuk"
      echo "pm_deg_0p5 = $&pmv"
      echo "gain_100hz_db_0p5 = $&dcg"
    else
      echo "fu_khz_4 = $&fuk"
      echo "pm_deg_4 = $&pmv"
      echo "gain_100hz_db_4 = $&dcg"
    end
  end
end
.endc
.end
