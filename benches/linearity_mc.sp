powtri linearity under mismatch: the I_Bias for 25 kHz, then five short points over 8:1 at I_Control 2 uA
.param vdd=1.8
vsup vdd 0 {vdd}
ven enin 0 pwl(0 0 1u 0 1.001u {vdd})
.include benches/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* I_Bias for 25 kHz for this sample, one proportional step from 0.5 uA
alterparam ibias = 0.5u
reset
save v(sq)
tran 100n 300u 0 100n
meas tran first when v(sq)=0.9 rise=1 td=100u
meas tran last when v(sq)=0.9 rise=4 td=100u
let next = 0.5e-6*25e3*(last - first)/3
set ib = "$&next"
echo "# I_Bias for 25 kHz: $ib"

* five short points, twelve periods each
foreach multiple 1 2 4 6 8
  let bias = $ib*$multiple
  alterparam ibias = $&bias
  reset
  let stop = 10e-6 + 12/(25e3*$multiple)
  let step = stop/2500
  save v(sq) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias)
  tran $&step $&stop 0 $&step
  wrdata linearity_c2u_b{$multiple}.dat v(sq) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias)
end
.endc
.end
