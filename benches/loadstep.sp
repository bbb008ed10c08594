jinsupply loadstep: 1 to 10 to 1 mA with 1 us edges in fast mode, settled and just after wake-up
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
* MODE rises at 20 us and the wake case steps the load tready later
.param tready=2u

Vdig vdig 0 dc {vdig}
Ren vdig en 1k

* settled in fast mode
Vin1 vin1_src 0 dc {vdd}
Rin1 vin1_src vin1 50m
Vmode1 mode1_src 0 dc {vdig}
Rmode1 mode1_src mode1 1k
X1 vin1 0 vout1 vdig en mode1 0 0 0 vdig pgood1 ldo
Cpgood1 pgood1 0 20f
Vstep1 prog1 0 PWL(0 1m 30u 1m 31u 10m 60u 10m 61u 1m)
Bload1 vout1 0 I = v(prog1) * min(1, max(v(vout1), 0) / 0.3)

* slow mode at 1 mA, MODE rises, the step follows tready later
Vin2 vin2_src 0 dc {vdd}
Rin2 vin2_src vin2 50m
Vmode2 mode2_src 0 PWL(0 0 20u 0 20.01u {vdig})
Rmode2 mode2_src mode2 1k
X2 vin2 0 vout2 vdig en mode2 0 0 0 vdig pgood2 ldo
Cpgood2 pgood2 0 20f
Vstep2 prog2 0 PWL(0 1m {20u + tready} 1m {21u + tready} 10m 60u 10m 61u 1m)
Bload2 vout2 0 I = v(prog2) * min(1, max(v(vout2), 0) / 0.3)

.control
set num_threads=1
save v(vout1) v(vout2)
tran 10n 90u 0 50n
meas tran before1 avg v(vout1) from=25u to=30u
meas tran low1 min v(vout1) from=30u to=60u
meas tran high1 max v(vout1) from=61u to=90u
let dip_mv = 1000 * (before1 - low1)
let overshoot_mv = 1000 * (high1 - before1)
print dip_mv
print overshoot_mv
meas tran before2 avg v(vout2) from=15u to=20u
meas tran low2 min v(vout2) from=20u to=60u
let wake_dip_mv = 1000 * (before2 - low2)
print wake_dip_mv
.endc
.end
