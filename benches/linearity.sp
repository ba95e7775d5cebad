powtri linearity: five points over 8:1 from the I_Bias for 25 kHz, at I_Control 1 and 2 uA
.param vdd=1.8
vsup vdd 0 {vdd}
ven enin 0 pwl(0 0 1u 0 1.001u {vdd})
.include benches/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* I_Bias for 25 kHz at this corner, one proportional step from 0.5 uA at I_Control 2 uA
alterparam ibias = 0.5u
alterparam ictrl = 2u
reset
save v(sq)
tran 100n 300u 0 100n
meas tran first when v(sq)=0.9 rise=1 td=100u
meas tran last when v(sq)=0.9 rise=4 td=100u
let next = 0.5e-6*25e3*(last - first)/3
set ib = "$&next"
echo "# I_Bias for 25 kHz: $ib"

* five points at each I_Control, about ten periods each
foreach ic 1u 2u
  foreach multiple 1 2 4 6 8
    let bias = $ib*$multiple
    alterparam ictrl = $ic
    alterparam ibias = $&bias
    reset
    let stop = 20e-6 + 10/(25e3*$multiple)
    let step = stop/3000
    save v(sq) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias)
    tran $&step $&stop 0 $&step
    wrdata linearity_c{$ic}_b{$multiple}.dat v(sq) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias)
  end
end
.endc
.end
