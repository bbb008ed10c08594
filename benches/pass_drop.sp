jinsupply pass_drop: pass device with its gate at VSS, drop at 10 mA
.lib ../build/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/pass.spice
.param vdd=3.3

Vsupply supply 0 {vdd}
Rsupply supply vin 50m

* gate held low through the EA's pull-down impedance
Rgate pg 0 10k

X1 vin vout pg pass
Iload vout 0 10m

.control
set num_threads=1
op
let drop_mv = 1000 * (v(supply) - v(vout))
print drop_mv
.endc
.end
