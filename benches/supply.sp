powtri supply: frequency at 1.62 V and 1.98 V at the I_Bias for 25, 100 and 200 kHz
.param vdd=1.8 vsupply={vdd}
vsup vdd 0 {vsupply}
ven enin 0 pwl(0 0 1u 0 1.001u {vsupply})
.include benches/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* I_Bias for 100 kHz at this corner, two proportional steps from 2 uA
set ib = 2e-6
let count = 0
while count < 2
  alterparam ibias = $ib
  reset
  save v(sq)
  tran 50n 160u 0 50n
  meas tran first when v(sq)=0.9 rise=1 td=40u
  meas tran last when v(sq)=0.9 rise=5 td=40u
  let next = $ib*100e3*(last - first)/4
  set ib = "$&next"
  let count = count + 1
end
echo "# I_Bias for 100 kHz: $ib"

let point = 0
foreach scale 0.25 1 2
  let point = point + 1
  let bias = $ib*$scale
  foreach volts 1.62 1.98
    alterparam vsupply = $volts
    alterparam ibias = $&bias
    reset
    let stop = 20e-6 + 12/(100e3*$scale)
    let step = stop/4000
    save v(sq) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias)
    tran $&step $&stop 0 $&step
    wrdata supply_b{$&point}_{$volts}.dat v(sq) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias)
  end
end
.endc
.end
