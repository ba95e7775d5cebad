powtri linearity: I_Bias from 0.5 to 4 uA at I_Control 1 and 2 uA
.param vdd=1.8
vsup vdd 0 {vdd}
ven enin 0 pwl(0 0 1u 0 1.001u {vdd})
.include benches/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let control = 0
foreach ic 1u 2u
  let control = control + 1
  let point = 0
  foreach ib 0.5u 1u 2u 3u 4u
    let point = point + 1
    alterparam ictrl = $ic
    alterparam ibias = $ib
    reset
    * about twelve periods at the nominal 50 kHz/uA
    let stop = 15/(5e10*$ib)
    let step = stop/4000
    save v(sq) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias)
    tran $&step $&stop 0 $&step
    wrdata linearity_c{$&control}_b{$&point}.dat v(sq) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias)
  end
end
.endc
.end
