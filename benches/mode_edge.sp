jinsupply mode_edge: the MODE level shifter alone, a MODE pulse from VDIG levels
.lib ../build/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/mode_ls.spice
.param vdd=3.3 vdig=1.8
.csparam mode_half={vdig / 2}
.csparam fast_half={vdd / 2}

Vin vin_src 0 dc {vdd}
Rin vin_src vin 50m
Vdig vdig 0 dc {vdig}
Vmode mode_src 0 PWL(0 0 1u 0 1.01u {vdig} 3u {vdig} 3.01u 0)
Rmode mode_src mode 1k
Ren vdig en 1k

Xls vin vdig 0 mode en fast fastb on off mode_ls

* the EA's switch gates and their route
XCfast fast 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCfastb fastb 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCon on 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCoff off 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1

.control
set num_threads=1
save v(mode) v(fast) v(fastb) vin#branch
tran 1n 5u
meas tran mode_up when v(mode)=$&mode_half rise=1
meas tran fast_up when v(fast)=$&fast_half rise=1
meas tran mode_down when v(mode)=$&mode_half fall=1
meas tran fast_down when v(fast)=$&fast_half fall=1
meas tran fast_high_v find v(fast) at=2.9u
meas tran fast_low_v find v(fast) at=4.9u
meas tran supply_ua avg vin#branch from=4.5u to=4.9u
let mode_rise_ns = 1e9 * (fast_up - mode_up)
let mode_fall_ns = 1e9 * (fast_down - mode_down)
let static_ua = -1e6 * supply_ua
print mode_rise_ns mode_fall_ns fast_high_v fast_low_v static_ua
.endc
.end
