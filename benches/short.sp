jinsupply short: fast mode at 1 mA (1.8 kOhm), VOUT shorted through 1 Ohm, then the short removed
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
Rload vout 0 1.8k

* the short as a conductance that moves between 0 and 1 S in 100 ns
Vshort gshort 0 PWL(0 0 30u 0 30.1u 1 90u 1 90.1u 0)
Bshort vout 0 I = v(vout) * v(gshort)

.control
set num_threads=1
save v(vout) i(vin)
tran 20n 300u 0 0.1u
meas tran before avg v(vout) from=25u to=30u
meas tran iin find i(vin) at=80u
let iin_short_ma = -1000 * iin
print iin_short_ma
let back = 0.95 * before
meas tran tback when v(vout)=$&back rise=1 from=90u
let recovery_us = 1e6 * (tback - 90u)
print recovery_us
meas tran recovery_peak_v max v(vout) from=90u to=300u
print recovery_peak_v
.endc
.end
