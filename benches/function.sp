jinsupply function: start-up, sleep, wake, burst and sleep again
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/bgr_startup.spice
.include ../build/netlists/bgr_core.spice
.include ../build/netlists/bgr_opamp.spice
.include ../build/netlists/r3_trim.spice
.include ../build/netlists/ea.spice
.include ../build/netlists/divider.spice
.include ../build/netlists/mode_ls.spice
.include ../build/netlists/bgr_switch.spice
.include ../build/netlists/pgood.spice
.include ../spice/bgr.spice
.include ../spice/ldo.spice
.param vdd=3.3 vdig=1.8
* the burst starts tready after MODE rises
.param tready=2u

* supplies from 0, every node at 0
Vin vin_src 0 PWL(0 0 100u {vdd})
Rin vin_src vin 50m
Vdig vdig 0 PWL(0 0 100u {vdig})
Ren vdig en 1k

* MODE high from 1.75 ms to 1.82 ms
Vmode mode_src 0 PWL(0 0 1.75m 0 1.75001m {vdig} 1.82m {vdig} 1.82001m 0)
Rmode mode_src mode 1k

* load: 0.1 mA, up to 1 mA over 500 us, the 10 mA burst, and back down to 0.1 mA over 500 us
Vprog prog 0 PWL(0 0.1m 1.2m 0.1m 1.7m 1m {1.75m + tready} 1m {1.751m + tready} 10m
+ 1.78m 10m 1.781m 1m 1.85m 1m 2.35m 0.1m)
Bload vout 0 I = v(prog) * min(1, max(v(vout), 0) / 0.3)

Xdut vin 0 vout vdig en mode 0 0 0 vdig pgood ldo
Cpgood pgood 0 20f

.control
set num_threads=1
tran 0.1u 2.5m uic
* start-up is over 1 ms after the input ramp
let error_pct = 100 * abs(v(vout) - 1.8) / 1.8
meas tran vout_err_pct max error_pct from=1.1m to=2.5m
meas tran vout_min min v(vout) from=1.1m to=2.5m
meas tran vout_max max v(vout) from=1.1m to=2.5m
meas tran vout_sleep avg v(vout) from=1.6m to=1.7m
meas tran vout_burst avg v(vout) from=1.77m to=1.78m
.endc
.end
