jinsupply linestep: slow mode at no load, input moved by 1 V in 20 us and back
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/bgr_startup.spice
.include ../build/netlists/bgr_core.spice
.include ../build/netlists/bgr_opamp.spice
.include ../build/netlists/r3_trim.spice
.include ../build/netlists/ea.spice
.include ../build/netlists/divider.spice
.include ../build/netlists/mode_ls.spice
.include ../spice/bgr.spice
.include ../spice/ldo.spice
.param vdd=3.3 vdig=1.8
* up by 1 V where the range allows it, else down
.param vstep={vdd + 1 > 4.5 ? vdd - 1 : vdd + 1}

Vin vin_src 0 PWL(0 {vdd} 100u {vdd} 120u {vstep} 500u {vstep} 520u {vdd})
Rin vin_src vin 50m
Vdig vdig 0 dc {vdig}
Xdut vin 0 vout vdig 0 ldo

.control
set num_threads=1
tran 50n 900u
meas tran before avg v(vout) from=80u to=100u
let deviation = abs(v(vout) - before)
meas tran dev_max max deviation from=100u to=900u
let vout_dev_mv = 1000 * dev_max
print vout_dev_mv
.endc
.end
