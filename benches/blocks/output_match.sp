* powtri_output: copy offset over 20 mismatch seeds
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include circuits/powtri_output.spice
.temp 27
.param supply=1.8
.param ictrl=2u

* supply and enable
vdd vdd 0 {supply}
ven en_src 0 {supply}
ren en_src en 1k

* vctrl stand-in, I_Control into eight unit diodes
iictrl vdd vctrl {ictrl}
xdctrl1 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdctrl2 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdctrl3 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdctrl4 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdctrl5 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdctrl6 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdctrl7 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdctrl8 vctrl vctrl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp and vcp stand-ins
ibp vbp 0 1u
xdbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
icp vcp 0 1u
xdcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrator stand-in at itri_o = 0
rito itri_o 0 1g
cito itri_o 0 30f

* DUT into the PLL diode
xdut vdd 0 en vctrl vbp vcp itri_o itri powtri_output
vsense itri pll 0
xpll pll pll 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cpll pll 0 0.1p

.control
set num_threads=1
foreach ic 1u 2u
  alterparam ictrl = $ic
  let icv = $ic
  let errs = vector(20)
  let n = 0
  let seed = 1
  while seed <= 20
    setseed $&seed
    reset
    op
    let errs[seed-1] = 100*(i(vsense) - icv)/icv
    let seed = seed + 1
  end
  let mean = mean(errs)
  let sigma = sqrt(mean((errs - mean)^2)*20/19)
  print errs
  echo "mean_error_pct_$ic = $&mean"
  echo "sigma_pct_$ic = $&sigma"
end
.endc
.end
