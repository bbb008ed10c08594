jinsupply ooc: outside the stated conditions, printed and not gated
.lib ../build/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/bgr_startup.spice
.include ../build/netlists/bgr_core.spice
.include ../build/netlists/bgr_opamp.spice
.include ../build/netlists/r3_trim.spice
.include ../build/netlists/ea.spice
.include ../build/netlists/divider.spice
.include ../build/netlists/mode_ls.spice
.include ../build/netlists/bgr_switch.spice
.include ../build/netlists/pgood.spice
.include ../build/netlists/slope.spice
.include ../spice/bgr.spice
.include ../spice/ldo.spice
.param vdd=3.3 vdig=1.8

Vdig vdig 0 dc {vdig}
Ren vdig en 1k

* fast mode, load released from 1 mA to nothing
Vin1 vin1_src 0 dc {vdd}
Rin1 vin1_src vin1 50m
Vmode1 mode1_src 0 dc {vdig}
Rmode1 mode1_src mode1 1k
X1 vin1 0 vout1 vdig en mode1 0 0 0 vdig pgood1 ldo
Cpgood1 pgood1 0 20f
Vstep1 prog1 0 PWL(0 1m 20u 1m 21u 0)
Bload1 vout1 0 I = v(prog1) * min(1, max(v(vout1), 0) / 0.3)

* slow mode, 1 mA steps with 1 us edges
Vin2 vin2_src 0 dc {vdd}
Rin2 vin2_src vin2 50m
X2 vin2 0 vout2 vdig en 0 0 0 0 vdig pgood2 ldo
Cpgood2 pgood2 0 20f
Vstep2 prog2 0 PWL(0 0 20u 0 21u 1m 200u 1m 201u 0)
Bload2 vout2 0 I = v(prog2) * min(1, max(v(vout2), 0) / 0.3)

.control
set num_threads=1
tran 20n 400u
let dev1 = abs(v(vout1) - 1.8)
meas tran dev1_max max dev1 from=20u to=400u
let noload_fast_dev_mv = 1000 * dev1_max
print noload_fast_dev_mv
meas tran before2 avg v(vout2) from=10u to=20u
meas tran low2 min v(vout2) from=20u to=200u
meas tran high2 max v(vout2) from=200u to=400u
let slow_step_dip_mv = 1000 * (before2 - low2)
let slow_step_overshoot_mv = 1000 * (high2 - before2)
print slow_step_dip_mv
print slow_step_overshoot_mv
meas tran settled_low2 min v(vout2) from=320u to=400u
meas tran settled_high2 max v(vout2) from=320u to=400u
let slow_settle_pp_mv = 1000 * (settled_high2 - settled_low2)
print slow_settle_pp_mv
.endc
.end
