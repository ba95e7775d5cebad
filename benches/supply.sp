powtri supply: frequency at 1.62 V and 1.98 V, I_Bias 0.5, 2 and 4 uA
.param vsupply=1.62
vsup vdd 0 {vsupply}
ven enin 0 pwl(0 0 1u 0 1.001u {vsupply})
.include benches/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let point = 0
foreach ib 0.5u 2u 4u
  let point = point + 1
  foreach volts 1.62 1.98
    alterparam vsupply = $volts
    alterparam ibias = $ib
    reset
    let stop = 15/(5e10*$ib)
    let step = stop/4000
    save v(sq) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias)
    tran $&step $&stop 0 $&step
    wrdata supply_b{$&point}_{$volts}.dat v(sq) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias)
  end
end
.endc
.end
