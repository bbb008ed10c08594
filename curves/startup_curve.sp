jinsupply curve: start-up from every node at 0, input ramped in 100 us, slow mode at 1 mA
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

Vdig vdig 0 PWL(0 0 100u {vdig})
Ren vdig en 1k
Vmode mode 0 dc 0
Vin vin_src 0 PWL(0 0 100u {vdd})
Rin vin_src vin 50m
X1 vin 0 vout vdig en mode 0 0 0 vdig pgood_x1 ldo
Cpgood_x1 pgood_x1 0 20f
Rload vout 0 1.8k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(vin)
tran 0.5u 1.1m uic
wrdata startup_curve.txt v(vin) v(vout)
meas tran startup_end_v find v(vout) at=1.1m
.endc
.end
