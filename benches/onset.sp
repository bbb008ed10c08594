jinsupply onset: fast mode, the load ramped from 10 to 80 mA in 100 us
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
.include ../build/netlists/ilimit.spice
.include ../spice/bgr.spice
.include ../spice/ldo.spice
.param vdd=3.3 vdig=1.8

Vdig vdig 0 dc {vdig}
Ren vdig en 1k
Vmode mode_src 0 dc {vdig}
Rmode mode_src mode 1k

Vin vin_src 0 dc {vdd}
Rin vin_src vin 50m
X1 vin 0 vout vdig en mode 0 0 0 vdig pgood ldo
Cpgood pgood 0 20f
Vprog prog 0 PWL(0 10m 20u 10m 120u 80m)
Bload vout 0 I = v(prog) * min(1, max(v(vout), 0) / 0.3)

.control
set num_threads=1
save v(vout) v(prog)
tran 20n 120u 0 0.2u
meas tran at10 avg v(vout) from=15u to=20u
let edge = 0.98 * at10
meas tran onset find v(prog) when v(vout)=$&edge fall=1 from=20u
let onset_ma = 1000 * onset
print onset_ma
.endc
.end
