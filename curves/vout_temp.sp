jinsupply curve: output over temperature, slow mode at 1 mA and fast mode at 10 mA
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
Vslow slow_src 0 dc 0
Rslow slow_src mode_slow 1k
Vfast fast_src 0 dc {vdig}
Rfast fast_src mode_fast 1k

X1 vin 0 vout_slow vdig en mode_slow 0 0 0 vdig pgood_x1 ldo
Cpgood_x1 pgood_x1 0 20f
Bload1 vout_slow 0 I = 1m * min(1, max(v(vout_slow), 0) / 0.3)
X2 vin 0 vout_fast vdig en mode_fast 0 0 0 vdig pgood_x2 ldo
Cpgood_x2 pgood_x2 0 20f
Bload2 vout_fast 0 I = 10m * min(1, max(v(vout_fast), 0) / 0.3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout_slow) v(vout_fast)
dc temp -40 85 12.5
wrdata vout_temp.txt v(vout_slow) v(vout_fast)
meas dc vout_temp_min_v min v(vout_slow)
.endc
.end
