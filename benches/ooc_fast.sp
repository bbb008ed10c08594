jinsupply ooc_fast: fast mode with the load released from 1 mA to none, outside the stated conditions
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
Vmode mode_src 0 dc {vdig}
Rmode mode_src mode 1k
Xdut vin 0 vout vdig en mode 0 0 0 vdig pgood ldo
Cpgood pgood 0 20f
Vstep prog 0 PWL(0 1m 20u 1m 21u 0)
Bload vout 0 I = v(prog) * min(1, max(v(vout), 0) / 0.3)

.control
set num_threads=1
save v(vout)
* With no load the fast loop settles into a slow relaxation cycle of about 200 us, so the
* window holds two of them.
tran 20n 400u 0 0.5u
let deviation = abs(v(vout) - 1.8)
meas tran deviation_max max deviation from=20u to=400u
let noload_fast_dev_mv = 1000 * deviation_max
print noload_fast_dev_mv
.endc
.end
