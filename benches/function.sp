jinsupply function: ldo_ctrl and the regulator from reset through trim, wake-up, sleep, burst and sleep
.lib ../build/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/bgr_startup.spice
.include ../build/netlists/bgr_core.spice
.include ../build/netlists/bgr_opamp.spice
.include ../build/netlists/bgr_switch.spice
.include ../build/netlists/r3_trim.spice
.include ../build/netlists/ea.spice
.include ../build/netlists/pass.spice
.include ../build/netlists/divider.spice
.include ../build/netlists/mode_ls.spice
.include ../build/netlists/pgood.spice
.include ../build/netlists/lockout.spice
.include ../build/netlists/slope.spice
.include ../spice/bgr.spice
.include ../spice/ldo.spice
.param vdd=3.3 vdig=1.8
.param tclk={1 / 32768}
.param tedge=20n
* the radio raises mode_req at tmode and starts the burst tready later
.param tmode=1.85m tready=2u
.csparam half={vdig / 2}

* supplies from 0, every node at 0
Vin vin_src 0 PWL(0 0 100u {vdd})
Rin vin_src vin 50m
Vdig vdig 0 PWL(0 0 100u {vdig})

* the radio's 32.768 kHz clock and requests, each through its driver's resistance
Vclk clk_src 0 PULSE(0 {vdig} {tclk / 2} {tedge} {tedge} {tclk / 2 - tedge} {tclk})
Rclk clk_src clk 2k
Cclk clk 0 50f
* reset until 150 us; the trim word 8 (the trim search's code at the nominal sample) written
* around the edges at 260 and 290 us, and a second word, 2, around 412 us that must be ignored:
* taken, it would pull VOUT 3 % low
Vrst rst_src 0 PWL(0 0 150u 0 {150u + tedge} {vdig})
Rrst rst_src rst_n 2k
Vwe we_src 0 PWL(0 0 250u 0 {250u + tedge} {vdig} 300u {vdig} {300u + tedge} 0
+ 400u 0 {400u + tedge} {vdig} 430u {vdig} {430u + tedge} 0)
Rwe we_src trim_we 2k
Vd3 d3_src 0 PWL(0 0 240u 0 {240u + tedge} {vdig} 350u {vdig} {350u + tedge} 0)
Rd3 d3_src trim_d3 2k
Vd2 trim_d2 0 0
Vd1 d1_src 0 PWL(0 0 350u 0 {350u + tedge} {vdig})
Rd1 d1_src trim_d1 2k
Vd0 trim_d0 0 0
* the rail asked for at 500 us, the burst's mode_req from tmode to 1.92 ms
Ven en_src 0 PWL(0 0 500u 0 {500u + tedge} {vdig})
Ren en_src en_req 2k
Vmode mode_src 0 PWL(0 0 {tmode} 0 {tmode + tedge} {vdig} 1.92m {vdig} {1.92m + tedge} 0)
Rmode mode_src mode_req 2k

* ldo_ctrl's RTL in Icarus; the bridges read and drive at VDIG levels, and 1 kOhm stands for
* the output resistance of a sky130hd buffer
.model to_digital adc_bridge in_low={vdig / 2} in_high={vdig / 2}
.model to_analog dac_bridge out_low=0 out_high={vdig} out_undef={vdig / 2} t_rise=1n t_fall=1n
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ldo_ctrl.vvp"]
Ain [clk rst_n en_req mode_req trim_we trim_d3 trim_d2 trim_d1 trim_d0 pgood]
+ [clk_d rst_n_d en_req_d mode_req_d trim_we_d trim_d3_d trim_d2_d trim_d1_d trim_d0_d pgood_d]
+ to_digital
Actrl [clk_d rst_n_d en_req_d mode_req_d trim_we_d trim_d3_d trim_d2_d trim_d1_d trim_d0_d pgood_d]
+ [en_d mode_d trim3_d trim2_d trim1_d trim0_d ready_d] ctrl
Aout [en_d mode_d trim3_d trim2_d trim1_d trim0_d ready_d]
+ [en_o mode_o trim3_o trim2_o trim1_o trim0_o ready] to_analog
Ren_o en_o en 1k
Rmode_o mode_o mode 1k
Rtrim3 trim3_o trim3 1k
Rtrim2 trim2_o trim2 1k
Rtrim1 trim1_o trim1 1k
Rtrim0 trim0_o trim0 1k
Cready ready 0 20f

* load: 0.1 mA, up to 1 mA over 500 us from 1.3 ms, the 10 mA burst tready after mode_req,
* back to 1 mA and down to 0.1 mA over 500 us
Vprog prog 0 PWL(0 0.1m 1.3m 0.1m 1.8m 1m {tmode + tready} 1m {tmode + tready + 1u} 10m
+ 1.88m 10m 1.881m 1m 1.95m 1m 2.45m 0.1m)
Bload vout 0 I = v(prog) * min(1, max(v(vout), 0) / 0.3)

Xdut vin 0 vout vdig en mode trim0 trim1 trim2 trim3 pgood ldo

.control
set num_threads=1
save v(vout) v(en) v(mode) v(ready) v(pgood) v(trim3) v(trim2) v(trim1) v(trim0) v(prog)
tran 0.1u 2.6m 0 2u uic
* the regulator's promise starts where ldo_ctrl raises ready
meas tran ready_at when v(ready)=$&half rise=1
let error_pct = 100 * abs(v(vout) - 1.8) / 1.8
meas tran vout_err_pct max error_pct from=$&ready_at to=2.6m
meas tran vout_min min v(vout) from=$&ready_at to=2.6m
meas tran vout_max max v(vout) from=$&ready_at to=2.6m
meas tran en_at when v(en)=$&half rise=1
meas tran mode_at when v(mode)=$&half rise=1
meas tran vout_sleep avg v(vout) from=1.7m to=1.8m
meas tran vout_burst avg v(vout) from=1.87m to=1.88m
meas tran vout_at_ready find v(vout) at=$&ready_at
* the trim code at the end, read at VDIG/2: the first write, and not the second
meas tran t3 find v(trim3) at=2.6m
meas tran t2 find v(trim2) at=2.6m
meas tran t1 find v(trim1) at=2.6m
meas tran t0 find v(trim0) at=2.6m
let trim_code = 8 * (t3 gt half) + 4 * (t2 gt half) + 2 * (t1 gt half) + (t0 gt half)
let ready_after_en_us = 1e6 * (ready_at - en_at)
print trim_code
print ready_after_en_us
.endc
.end
