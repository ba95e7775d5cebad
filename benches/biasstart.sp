powtri reference start-up: 100 us supply ramp with en high, then en low for 2 us
.param vdd=1.8
vsup vdd 0 pwl(0 0 100u {vdd})
ben enin 0 v = v(vdd)*(1 - max(0, min(1, (time-160u)/1n)) + max(0, min(1, (time-162u)/1n)))
.include benches/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xbias.vgs) v(en) v(vdd)
tran 20n 200u 0 100n
wrdata biasstart.dat v(xdut.xbias.vgs) v(en) v(vdd)
.endc
.end
