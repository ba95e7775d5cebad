powtri supply: frequency at 1.62 V and 1.98 V at the I_Bias for 25, 100 and 200 kHz
.param vdd=1.8 vsupply={vdd}
vsup vdd 0 {vsupply}
ven enin 0 pwl(0 0 1u 0 1.001u {vsupply})
.include benches/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* I_Bias for 100 kHz at this corner, one proportional step from 2 uA
alterparam ibias = 2u
reset
save v(sq)
tran 50n 130u 0 50n
meas tran first when v(sq)=0.9 rise=1 td=40u
meas tran last when v(sq)=0.9 rise=5 td=40u
let next = 2e-6*100e3*(last - first)/4
set ib = "$&next"
echo "# I_Bias for 100 kHz: $ib"

foreach multiple 0.25 1 2
  let bias = $ib*$multiple
  set point = "$&bias"
  foreach volts 1.62 1.98
    alterparam vsupply = $volts
    alterparam ibias = $point
    reset
    let stop = 20e-6 + 10/(100e3*$multiple)
    let step = stop/4000
    save v(sq) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias)
    tran $&step $&stop 0 $&step
    wrdata supply_b{$multiple}_{$volts}.dat v(sq) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias)
  end
end
.endc
.end
