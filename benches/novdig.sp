jinsupply novdig: VDIG missing with the input up, so EN and MODE read low and the regulator is off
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

* the radio's logic supply is absent: VDIG, and the logic pins driven from it, sit at 0
Vdig vdig 0 dc 0
Ren vdig en 1k
Rmode vdig mode 1k

Vin vin_src 0 dc {vdd}
Rin vin_src vin 50m
X1 vin 0 vout vdig en mode vdig vdig vdig vdig pgood ldo
Cpgood pgood 0 20f
* 1 mA if the output were up
Bload vout 0 I = 1m * min(1, max(v(vout), 0) / 0.3)

.control
set num_threads=1
tran 0.5u 400u
meas tran vout_v max v(vout) from=100u to=400u
meas tran iin avg i(vin) from=300u to=400u
let iin_na = -1e9 * iin
print iin_na
.endc
.end
