jinsupply curve: 1 to 10 to 1 mA load step with 1 us edges, fast mode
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

Vin vin_src 0 dc {vdd}
Rin vin_src vin 50m
Vdig vdig 0 dc {vdig}
Ren vdig en 1k
Vmode mode_src 0 dc {vdig}
Rmode mode_src mode 1k
X1 vin 0 vout vdig en mode 0 0 0 vdig pgood_x1 ldo
Cpgood_x1 pgood_x1 0 20f
Vstep prog 0 PWL(0 1m 30u 1m 31u 10m 60u 10m 61u 1m)
Bload vout 0 I = v(prog) * min(1, max(v(vout), 0) / 0.3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(prog)
tran 10n 90u
let iload_ma = 1000 * v(prog)
wrdata loadstep_wave.txt v(vout) iload_ma
meas tran step_low_v min v(vout) from=30u to=60u
.endc
.end
