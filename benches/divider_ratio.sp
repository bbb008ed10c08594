jinsupply divider_ratio: FB/VOUT against 1/3 at 1.8 V
.lib ../build/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/divider.spice
.param vdd=3.3

* output held at 1.8 V through the pass device's impedance
Vout vsrc 0 1.8
Rout vsrc vout 10

* bleeder bias as the core gives it
Vsupply vin 0 {vdd}
Ibleed vin iflat 1u

X1 vout fb 0 iflat 0 tap divider

.control
set num_threads=1
op
let ratio_err_pct = 100 * (3 * v(fb) / v(vout) - 1)
print ratio_err_pct
.endc
.end
