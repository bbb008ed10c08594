jinsupply psrr: supply rejection at 10 mA in fast mode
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

* supplies
Vin vin_src 0 dc {vdd} ac 1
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
op
print v(vout)
ac dec 40 1k 100meg
let rejection = -db(v(vout) / v(vin))
meas ac psrr_100k_db find rejection at=100k
meas ac psrr_1meg_db find rejection at=1meg
meas ac psrr_min_db min rejection from=1k to=10meg
.endc
.end
