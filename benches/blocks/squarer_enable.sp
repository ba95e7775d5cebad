powtri_squarer start after enable and current with en low
.param vdd=1.8 ib=2u ictrl=2u freq=100k

* supplies
vsupply vdd 0 {vdd}
vsquarer vdd_squarer 0 {vdd}

* en rises at 10 us
ven en_source 0 pulse(0 {vdd} 10u 1n 1n 1 2)
ren en_source en 1k

* bench currents
iictrl vdd ictrl {ictrl}
rictrl vdd ictrl 1g
cictrl vdd ictrl 0.2p
iibias vdd ibias {ib}
ribias vdd ibias 1g
cibias vdd ibias 0.2p

* square wave of the point, held low while en is low as the Schmitt trigger holds it
vup up_source 0 pulse(0 {vdd} 10u 1n 1n {0.5/freq-1n} {1/freq})
rup up_source up 1k

xbias vdd 0 en ictrl ia dvref vctrl vbn vbp vcn vcp refloop refloop powtri_bias
xdut vdd_squarer 0 en up ibias ia dvref vbp vcp tail ref dummy trim trim powtri_squarer

* integrator pair stand-in and replica stacks
xcap1 drain_cap ref tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap2 drain_cap ref tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap3 drain_cap ref tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap4 drain_cap ref tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref1 drain_ref ref tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref2 drain_ref ref tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref3 drain_ref ref tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref4 drain_ref ref tail 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vdrain_cap drain_cap 0 {vdd-0.5}
vdrain_ref drain_ref 0 {vdd-0.5}
xref_unit ref ref ref_foot 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_foot ref_foot ref_foot 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdummy_unit dummy dummy dummy_foot 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_foot dummy_foot dummy_foot 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.option reltol=1e-5
.control
set num_threads=1
save i(vdrain_cap) i(vdrain_ref) i(vsquarer)
foreach point 0.5 4
  let ibk = $point*1e-6
  let fk = 50e3*$point
  alterparam ib = $&ibk
  alterparam freq = $&fk
  reset
  let tperiod = 1/fk
  let tstop = 10e-6 + 12*tperiod
  let tstep = tperiod/1000
  tran $&tstep $&tstop 0 $&tstep
  let itail = -(i(vdrain_ref) + i(vdrain_cap))
  meas tran off_current avg i(vsquarer) from=5e-6 to=9.9e-6
  * half-period averages, so the chopper's edges do not count as unsettled
  let halves = 24
  let level = vector(halves)
  let n = 0
  while n < halves
    let from_time = 10e-6 + n*tperiod/2
    let to_time = from_time + tperiod/2
    meas tran half_avg avg itail from=$&from_time to=$&to_time
    let level[n] = half_avg
    let n = n + 1
  end
  let it_final = (level[halves-1] + level[halves-2])/2
  let n_last = -1
  let n = 0
  while n < halves
    if abs(level[n]/it_final - 1) > 0.02
      let n_last = n
    end
    let n = n + 1
  end
  let tag = floor($point*10 + 0.5)
  let start = (n_last + 1)*tperiod/2*1e6
  let start_periods = (n_last + 1)/2
  let off = -off_current*1e9
  let overshoot = 100*(vecmax(level)/it_final - 1)
  echo "start_us_$&tag = $&start"
  echo "start_periods_$&tag = $&start_periods"
  echo "overshoot_pct_$&tag = $&overshoot"
  echo "off_na_$&tag = $&off"
end
.endc
.end
