* powtri_squarer start-up: I_T settling after en rises, and off current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/powtri_squarer.spice

.param vsup=1.8 ib=2u
.temp 27
* Gear integration, the trapezoidal rule rings on the source currents here.
.options method=gear

* supplies
vdd vdd 0 {vsup}
vbench vddb 0 {vsup}
ven en_src 0 pulse(0 {vsup} 2u 2n 2n 1 2)
ren en_src en 100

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

xdut vdd 0 en ibias ia dvref vbp vcp it itc trim trim powtri_squarer

.control
set num_threads=1
save i(vit) i(vdd) v(trim)
foreach current 0.5u 2u 4u
  alterparam ib = $current
  set tag = 4
  if $current eq 0.5u
    set tag = "0p5"
  end
  if $current eq 2u
    set tag = 2
  end
  reset
  tran 5n 22u 0 20n
  let iout = i(vit)
  meas tran ioff avg i(vdd) from=1u to=1.9u
  meas tran ifinal avg iout from=20u to=22u
  let band = 0.02*ifinal
  let error = abs(iout - ifinal)
  meas tran tlast when error=band cross=last
  if tlast gt 2e-6
    let tsettle = (tlast - 2u)*1e6
    let off = -ioff*1e6
    let fin = ifinal*1e6
    echo "off_ua_$tag = $&off"
    echo "it_final_ua_$tag = $&fin"
    echo "settle_2pct_us_$tag = $&tsettle"
  end
end
.endc
.end
