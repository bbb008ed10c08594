jinsupply curve: wake-up from EN rising with VIN up, slow mode at 0.1 mA, with PGOOD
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
* EN rises at 200 us, once VIN and VDIG are up
.param ton=200u

Vdig vdig 0 PWL(0 0 100u {vdig})
Vmode mode 0 dc 0
Vin vin_src 0 PWL(0 0 100u {vdd})
Rin vin_src vin 50m
Ven en_src 0 PWL(0 0 {ton} 0 {ton + 10n} {vdig})
Ren en_src en 1k
X1 vin 0 vout vdig en mode 0 0 0 vdig pgood ldo
Cpgood pgood 0 20f
Bload vout 0 I = 0.1m * min(1, max(v(vout), 0) / 0.3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(pgood)
tran 0.5u 800u uic
wrdata wake_curve.txt v(en) v(vout) v(pgood)
meas tran wake_end_v find v(vout) at=800u
.endc
.end
