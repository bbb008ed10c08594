jinsupply startup: every node at 0, input ramped from 0 in 100 us (or ramp), slow mode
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
* the window ends 1 ms after the ramp
.param ramp=100u
.csparam tend={ramp + 1m}
.csparam tstop={ramp + 1.02m}

* VDIG comes up with the input, or 200 us late in the third case
Vdig vdig 0 PWL(0 0 100u {vdig})
Vdig_late vdig_late 0 PWL(0 0 200u 0 300u {vdig})
Ren vdig en 1k
Ren_late vdig_late en_late 1k
Vmode mode 0 dc 0

* no load
Vin1 vin1_src 0 PWL(0 0 {ramp} {vdd})
Rin1 vin1_src vin1 50m
X1 vin1 0 vout1 vdig en mode 0 0 0 vdig pgood1 ldo
Cpgood1 pgood1 0 20f

* 1 mA as a resistor
Vin2 vin2_src 0 PWL(0 0 {ramp} {vdd})
Rin2 vin2_src vin2 50m
X2 vin2 0 vout2 vdig en mode 0 0 0 vdig pgood2 ldo
Cpgood2 pgood2 0 20f
Rload2 vout2 0 1.8k

* 1 mA as a resistor, VDIG late
Vin3 vin3_src 0 PWL(0 0 {ramp} {vdd})
Rin3 vin3_src vin3 50m
X3 vin3 0 vout3 vdig_late en_late mode 0 0 0 vdig_late pgood3 ldo
Cpgood3 pgood3 0 20f
Rload3 vout3 0 1.8k

.control
set num_threads=1
save v(vout1) v(vout2) v(vout3)
tran 1u $&tstop 0 10u uic
meas tran end1 find v(vout1) at=$&tend
meas tran end2 find v(vout2) at=$&tend
meas tran end3 find v(vout3) at=$&tend
meas tran peak1 max v(vout1) from=0 to=$&tend
meas tran peak2 max v(vout2) from=0 to=$&tend
meas tran peak3 max v(vout3) from=0 to=$&tend
let vout_end_v = end1
print vout_end_v
let vout_end_v = end2
print vout_end_v
let vout_end_v = end3
print vout_end_v
let vout_peak_v = peak1
print vout_peak_v
let vout_peak_v = peak2
print vout_peak_v
let vout_peak_v = peak3
print vout_peak_v
.endc
.end
