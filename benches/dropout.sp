jinsupply dropout: fast mode at 10 mA, input swept down from 2.5 V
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
.param vdd=2.5 vdig=1.8

* supplies
Vin vin_src 0 dc 2.5
Rin vin_src vin 50m
Vdig vdig 0 dc {vdig}
Ren vdig en 1k
Vmode mode_src 0 dc {vdig}
Rmode mode_src mode 1k

* 10 mA load, falling to zero below 0.3 V
Bload vout 0 I = 10m * min(1, max(v(vout), 0) / 0.3)

Xdut vin 0 vout vdig en mode 0 0 0 vdig pgood ldo
Cpgood pgood 0 20f

.control
set num_threads=1
* Every point of a sweep needs gmin stepping, so a coarse sweep finds the crossing and a fine
* one reads it. The figures pass between the two sweeps' plots as variables.
dc vin 2.5 1.7 -0.05
meas dc vout_ref find v(vout) at=2.5
let target = 0.98 * vout_ref
meas dc vin_coarse find v(vin) when v(vout)=$&target cross=1
set vout_ref_v = "$&vout_ref"
set target_v = "$&target"
let fine_from = vin_coarse + 0.05
let fine_to = vin_coarse - 0.05
dc vin $&fine_from $&fine_to -0.005
meas dc vin_drop find v(vin) when v(vout)=$target_v cross=1
let vout_ref = $vout_ref_v
let dropout_mv = 1000 * (vin_drop - $target_v)
print vout_ref
print dropout_mv
.endc
.end
