jinsupply linestep: slow mode at no load and at 1 mA, input stepped with 20 or 5 us edges and back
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
.param vdd=3.3 vdig=1.8 edge=20u
* 20 us edges: up by 1 V where the range allows it, else down
* 5 us edges: down to 2.2 V from above 2.7 V, else up by 1 V, with a shorter run
.param slow_edge={edge > 10u}
.param vstep={slow_edge ? (vdd + 1 > 4.5 ? vdd - 1 : vdd + 1) : (vdd > 2.7 ? 2.2 : vdd + 1)}
.param tback={slow_edge ? 500u : 200u}
.param tend={slow_edge ? 900u : 320u}
.csparam tend_s={tend}

Vin vin_src 0 PWL(0 {vdd} 100u {vdd} {100u + edge} {vstep} {tback} {vstep} {tback + edge} {vdd})
Rin vin_src vin 50m
Vdig vdig 0 dc {vdig}
Ren vdig en 1k
Xdut vin 0 vout vdig en 0 0 0 0 vdig pgood ldo
Cpgood pgood 0 20f

* 1 mA as a resistor
Xdut2 vin 0 vout2 vdig en 0 0 0 0 vdig pgood2 ldo
Cpgood2 pgood2 0 20f
Rload2 vout2 0 1.8k

.control
set num_threads=1
tran 50n $&tend_s
meas tran before avg v(vout) from=80u to=100u
meas tran before2 avg v(vout2) from=80u to=100u
let deviation = abs(v(vout) - before)
let deviation2 = abs(v(vout2) - before2)
meas tran dev_max max deviation from=100u to=$&tend_s
meas tran dev_max2 max deviation2 from=100u to=$&tend_s
let vout_dev_mv = 1000 * dev_max
print vout_dev_mv
let vout_dev_mv = 1000 * dev_max2
print vout_dev_mv
.endc
.end
