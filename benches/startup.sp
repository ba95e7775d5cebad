powtri start-up: en rising, a supply ramp under en, en low for 2 us, late I_Bias
.param vdd=1.8
.param vstart=1 tramp=1n ten=1u toff=1 ton=2
vsup vdd 0 pwl(0 {vstart*vdd} {tramp} {vdd})
* en follows the supply, with 1 ns edges at ten, toff and ton
ben enin 0 v = v(vdd)*max(0, min(1, (time-{ten})/1n))*(1 - max(0, min(1, (time-{toff})/1n)) + max(0, min(1, (time-{ton})/1n)))
.include benches/fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* cases: en at 0.5, 2 and 4 uA; 4 uA at I_Control 1 uA; supply ramp under en; en low for 2 us; I_Bias 5 us after en
foreach kind 1 2 3 4 5 6 7
  alterparam vstart = 1
  alterparam tramp = 1n
  alterparam ten = 1u
  alterparam toff = 1
  alterparam ton = 2
  alterparam ictrl = 2u
  alterparam tbias = 0
  if $kind = 1
    alterparam ibias = 0.5u
    let stop = 401u
  end
  if $kind = 2
    alterparam ibias = 2u
    let stop = 121u
  end
  if $kind = 3
    alterparam ibias = 4u
    let stop = 61u
  end
  if $kind = 4
    alterparam ibias = 4u
    alterparam ictrl = 1u
    let stop = 61u
  end
  if $kind = 5
    alterparam ibias = 2u
    alterparam vstart = 0
    alterparam tramp = 100u
    alterparam ten = 0
    let stop = 200u
  end
  if $kind = 6
    alterparam ibias = 2u
    alterparam toff = 60u
    alterparam ton = 62u
    let stop = 162u
  end
  if $kind = 7
    alterparam ibias = 2u
    alterparam tbias = 6u
    let stop = 126u
  end
  reset
  let step = stop/5000
  save v(sq) v(en) v(vdd) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias)
  tran $&step $&stop 0 $&step
  wrdata startup_{$kind}.dat v(sq) v(en) v(vdd) i(vmeas_tri) i(vmeas_ctrl) i(vmeas_bias)
end
.endc
.end
