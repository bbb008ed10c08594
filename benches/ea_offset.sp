jinsupply ea_offset: EA input offset in fast mode, gate held 1.2 V under the input
.lib ../build/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/ea.spice
.include ../build/netlists/pass.spice
.param vdd=3.3

Vsupply supply 0 {vdd}
Rsupply supply vin 50m
Iflat vin iflat 1u

* reference through the bandgap filter's resistance
Vref vref 0 0.6
Rref vref ref 100k

* the servo moves FB until the gate sits at its level for 1 mA
Vgate target vin -1.2
Bservo fbs 0 V = v(ref) - (v(pg) - v(target))
Rfb fbs fb 133k

X1 vin 0 ref fb iflat vin 0 vin 0 pg ea
X2 vin vout pg pass
Rout vout 0 1.8k

.control
set num_threads=1
op
let vos_mv = 1000 * (v(fb) - v(ref))
print vos_mv
.endc
.end
