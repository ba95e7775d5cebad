powtri drift: I_Bias set for 100 kHz at 27 C, then -20 C and 85 C
.param vdd=1.8
vsup vdd 0 {vdd}
ven enin 0 pwl(0 0 1u 0 1.001u {vdd})
.include benches/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* one proportional step of I_Bias to 100 kHz at 27 C
option temp=27
save v(sq) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias)
tran 20n 200u 0 50n
meas tran first when v(sq)=0.9 rise=1 td=100u
meas tran last when v(sq)=0.9 rise=5 td=100u
let ib = 2e-6*100e3/(4/(last - first))
echo "# I_Bias for 100 kHz at 27 C: $&ib"
alterparam ibias = $&ib

foreach celsius 27 -20 85
  reset
  option temp=$celsius
  save v(sq) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias)
  tran 20n 150u 0 50n
  wrdata drift_{$celsius}.dat v(sq) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias)
end
.endc
.end
