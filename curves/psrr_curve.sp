jinsupply curve: supply rejection over frequency at 10 mA, fast mode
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

Vin vin_src 0 dc {vdd} ac 1
Rin vin_src vin 50m
Vdig vdig 0 dc {vdig}
Ren vdig en 1k
Vmode mode_src 0 dc {vdig}
Rmode mode_src mode 1k
Bload vout 0 I = 10m * min(1, max(v(vout), 0) / 0.3)
X1 vin 0 vout vdig en mode 0 0 0 vdig pgood_x1 ldo
Cpgood_x1 pgood_x1 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 100 100meg
let rejection_db = -db(v(vout) / v(vin))
wrdata psrr_curve.txt rejection_db
meas ac psrr_curve_100k_db find rejection_db at=100k
.endc
.end
