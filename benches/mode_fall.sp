jinsupply mode_fall: the end of a burst, the load falling from 10 to 1 mA in 1 us and MODE falling 2 us later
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
Vmode mode_src 0 PWL(0 {vdig} 32u {vdig} 32.01u 0)
Rmode mode_src mode 1k
Xdut vin 0 vout vdig en mode 0 0 0 vdig pgood ldo
Cpgood pgood 0 20f
Vstep prog 0 PWL(0 10m 29u 10m 30u 1m)
Bload vout 0 I = v(prog) * min(1, max(v(vout), 0) / 0.3)

.control
set num_threads=1
save v(vout)
tran 10n 90u 0 50n

* what the MODE fall adds to the release's own excursion
meas tran before avg v(vout) from=25u to=29u
meas tran peak max v(vout) from=29u to=32u
meas tran high max v(vout) from=32u to=90u
meas tran low min v(vout) from=32u to=90u
let mode_fall_dev_mv = 1000 * max(high - max(peak, before), before - low)
print mode_fall_dev_mv

.endc
.end
