jinsupply ooc_slow: slow mode, 0 to 1 mA and back with 1 us edges, outside the stated conditions
.lib ../build/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/bgr_startup.spice
.include ../build/netlists/bgr_core.spice
.include ../build/netlists/bgr_opamp.spice
.include ../build/netlists/r3_trim.spice
.include ../build/netlists/ea.spice
.include ../build/netlists/pass.spice
.include ../build/netlists/divider.spice
.include ../build/netlists/mode_ls.spice
.include ../build/netlists/bgr_switch.spice
.include ../build/netlists/pgood.spice
.include ../build/netlists/lockout.spice
.include ../build/netlists/slope.spice
.include ../spice/bgr.spice
.include ../spice/ldo.spice
.param vdd=3.3 vdig=1.8

Vdig vdig 0 dc {vdig}
Ren vdig en 1k
Vin vin_src 0 dc {vdd}
Rin vin_src vin 50m
Xdut vin 0 vout vdig en 0 0 0 0 vdig pgood ldo
Cpgood pgood 0 20f
Vstep prog 0 PWL(0 0 20u 0 21u 1m 200u 1m 201u 0)
Bload vout 0 I = v(prog) * min(1, max(v(vout), 0) / 0.3)

.control
set num_threads=1
save v(vout)
tran 20n 400u 0 0.5u
meas tran before avg v(vout) from=10u to=20u
meas tran low min v(vout) from=20u to=200u
meas tran high max v(vout) from=200u to=400u
let slow_step_dip_mv = 1000 * (before - low)
let slow_step_overshoot_mv = 1000 * (high - before)
print slow_step_dip_mv
print slow_step_overshoot_mv

* ripple once the release has settled, to show there is no limit cycle
meas tran settled_low min v(vout) from=320u to=400u
meas tran settled_high max v(vout) from=320u to=400u
let slow_settle_pp_mv = 1000 * (settled_high - settled_low)
print slow_settle_pp_mv
.endc
.end
