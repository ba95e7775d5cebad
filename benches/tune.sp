powtri tune: one transient at I_Bias and I_Control
.param vdd=1.8
.param tstop={30u + 14/(5e10*ibias)}
vsup vdd 0 {vdd}
ven enin 0 pwl(0 0 1u 0 1.001u {vdd})
.include benches/fixture.spice
* about fourteen periods at the nominal 50 kHz/uA
.tran {tstop/5000} {tstop} 0 {tstop/5000}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sq) v(vdd) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias) i(vsup)
run
wrdata tune.dat v(sq) v(vdd) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias) i(vsup)
.endc
.end
