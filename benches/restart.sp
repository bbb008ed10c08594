jinsupply restart: the rail up, EN low for offclocks periods of 32.768 kHz, then high again, 0.1 mA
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
.param vdd=3.3 vdig=1.8 offclocks=3
* EN falls at tfall, once the rail is up, and rises offclocks periods later; the window ends 1 ms after
.param tfall=1.2m
.param offtime={offclocks / 32768}
.param trise={tfall + offtime}
.csparam tfall={tfall}
.csparam trise={trise}
.csparam tend={trise + 1m}

Vdig vdig 0 dc {vdig}
Ven en_src 0 PWL(0 {vdig} {tfall} {vdig} {tfall + 10n} 0 {trise} 0 {trise + 10n} {vdig})
Ren en_src en 1k

* every node at 0, input ramped in 100 us
Vin vin_src 0 PWL(0 0 100u {vdd})
Rin vin_src vin 50m
Xdut vin 0 vout vdig en 0 0 0 0 vdig pgood ldo
Cpgood pgood 0 20f
Bload vout 0 I = 0.1m * min(1, max(v(vout), 0) / 0.3)

.control
set num_threads=1
save v(vout)
tran 1u $&tend 0 10u uic
meas tran vout_before_v find v(vout) at=$&tfall
meas tran vout_off_v min v(vout) from=$&tfall to=$&trise
meas tran vout_peak_v max v(vout) from=$&trise to=$&tend
meas tran vout_end_v find v(vout) at=$&tend
.endc
.end
