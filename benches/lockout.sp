jinsupply lockout: the input ramped slowly below the core's limit and back, EN high, slow mode at 0.1 mA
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

* from {vdd} to 2.3 V, then 1 V/ms down to 1.2 V and up to 2.6 V
Vin vin_src 0 PWL(0 {vdd} 20u {vdd} 70u 2.3 100u 2.3 1.2m 1.2 1.3m 1.2 2.7m 2.6)
Rin vin_src vin 50m
Vdig vdig 0 dc {vdig}
Ren vdig en 1k
Xdut vin 0 vout vdig en 0 0 0 0 vdig pgood ldo
Cpgood pgood 0 20f
Rload vout 0 18k

.control
set num_threads=1
save v(vin) v(xdut.x1.vref) v(xdut.x1.xlock.ok)
tran 1u 2.7m

* thresholds, read where the comparator (OK) crosses 0.9 V, since on this ramp the regulator
* itself releases only after the wait
meas tran trip_v find v(vin) when v(xdut.x1.xlock.ok)=0.9 fall=1 from=100u to=1.2m
meas tran release_v find v(vin) when v(xdut.x1.xlock.ok)=0.9 rise=1 from=1.3m

* the core's current, seen as VREF across R3, against its value at 2.1 V
meas tran vref_full find v(xdut.x1.vref) when v(vin)=2.1 fall=1 from=100u
let vref_half = 0.5 * vref_full
meas tran core_half_v find v(vin) when v(xdut.x1.vref)=vref_half fall=1
let trip_margin_mv = 1000 * (trip_v - core_half_v)
print release_v
print trip_v
print core_half_v
print trip_margin_mv
.endc
.end
