powtri chatter: square-wave edges over 40 periods at the I_Bias for 25 kHz
.param vdd=1.8
vsup vdd 0 {vdd}
ven enin 0 pwl(0 0 1u 0 1.001u {vdd})
.include benches/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* I_Bias for 25 kHz at this corner, one proportional step from 0.5 uA at I_Control 2 uA
* The period is taken from the triangle's centre crossings, because a chattering sq gives extra edges.
alterparam ibias = 0.5u
alterparam ictrl = 2u
reset
save i(vmeas_tri)
tran 100n 300u 0 100n
meas tran first when i(vmeas_tri)=2u rise=1 td=100u
meas tran last when i(vmeas_tri)=2u rise=4 td=100u
let next = 0.5e-6*25e3*(last - first)/3
set ib = "$&next"
echo "# I_Bias for 25 kHz: $ib"

* 40 periods, maximum step a four-hundredth of the period
* The slowest ramp gives the trigger the least overdrive at a turn, so it is the case to watch.
alterparam ibias = $ib
reset
save v(sq) v(en) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias)
tran 100n 1.601m 0 100n
wrdata chatter.dat v(sq) v(en) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias)
.endc
.end
