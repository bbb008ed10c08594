jinsupply ldo_ctrl in ngspice: its RTL in Icarus through d_cosim, with bridges at VDIG levels
* Run from the project's root after `make cosim`, which compiles build/cosim/ldo_ctrl.vvp.
.param vdig=1.8
.param tclk={1 / 32768}
.param tedge=20n

Vdig vdig 0 {vdig}

* 32.768 kHz clock through the radio's driver
Vclk clk_src 0 PULSE(0 {vdig} {tclk / 2} {tedge} {tedge} {tclk / 2 - tedge} {tclk})
Rclk clk_src clk 2k
Cclk clk 0 50f

* radio's requests
* reset to 100 us, a trim write of 11 around the edge at 183 us, a second write of 2 around
* 275 us that must be ignored, en_req at 350 us, mode_req at 400 us
Vrst rst_src 0 PWL(0 0 100u 0 {100u + tedge} {vdig})
Rrst rst_src rst_n 2k
Vwe we_src 0 PWL(0 0 160u 0 {160u + tedge} {vdig} 190u {vdig} {190u + tedge} 0
+ 260u 0 {260u + tedge} {vdig} 290u {vdig} {290u + tedge} 0)
Rwe we_src trim_we 2k
Vd3 d3_src 0 PWL(0 0 150u 0 {150u + tedge} {vdig} 200u {vdig} {200u + tedge} 0)
Rd3 d3_src trim_d3 2k
Vd2 trim_d2 0 0
Vd1 d1_src 0 PWL(0 0 150u 0 {150u + tedge} {vdig} 300u {vdig} {300u + tedge} 0)
Rd1 d1_src trim_d1 2k
Vd0 d0_src 0 PWL(0 0 150u 0 {150u + tedge} {vdig} 200u {vdig} {200u + tedge} 0)
Rd0 d0_src trim_d0 2k
Ven en_src 0 PWL(0 0 350u 0 {350u + tedge} {vdig})
Ren en_src en_req 2k
Vmode mode_src 0 PWL(0 0 400u 0 {400u + tedge} {vdig})
Rmode mode_src mode_req 2k

* stand-in power good: en through an RC of 430 us crosses VDIG/2 about 300 us after en rises
Rpg en pgood_rc 4.3meg
Cpg pgood_rc 0 100p

* logic
.model to_digital adc_bridge in_low={vdig / 2} in_high={vdig / 2}
.model to_analog dac_bridge out_low=0 out_high={vdig} out_undef={vdig / 2} t_rise=1n t_fall=1n
.model ctrl d_cosim simulation="ivlng" sim_args=["build/cosim/ldo_ctrl.vvp"]

Ain [clk rst_n en_req mode_req trim_we trim_d3 trim_d2 trim_d1 trim_d0 pgood_rc]
+ [clk_d rst_n_d en_req_d mode_req_d trim_we_d trim_d3_d trim_d2_d trim_d1_d trim_d0_d pgood_d]
+ to_digital
Actrl [clk_d rst_n_d en_req_d mode_req_d trim_we_d trim_d3_d trim_d2_d trim_d1_d trim_d0_d pgood_d]
+ [en_d mode_d trim3_d trim2_d trim1_d trim0_d ready_d] ctrl
Aout [en_d mode_d trim3_d trim2_d trim1_d trim0_d ready_d]
+ [en mode trim3 trim2 trim1 trim0 ready] to_analog

* loads of the level shifters and the trim switches' gates
Cen en 0 20f
Cmode mode 0 20f
Ctrim3 trim3 0 20f
Ctrim2 trim2 0 20f
Ctrim1 trim1 0 20f
Ctrim0 trim0 0 20f
Cready ready 0 20f

.control
set num_threads=1
save v(vdig) v(clk) v(en) v(mode) v(trim3) v(trim2) v(trim1) v(trim0) v(ready) v(pgood_rc)
tran 100n 1.3m
meas tran first3_v find v(trim3) at=250u
meas tran first2_v find v(trim2) at=250u
meas tran first1_v find v(trim1) at=250u
meas tran first0_v find v(trim0) at=250u
meas tran trim3_v find v(trim3) at=1.3m
meas tran trim2_v find v(trim2) at=1.3m
meas tran trim1_v find v(trim1) at=1.3m
meas tran trim0_v find v(trim0) at=1.3m
meas tran vdig_v find v(vdig) at=1.3m
let half = vdig_v / 2
meas tran en_rise when v(en)=$&half rise=1
meas tran ready_rise when v(ready)=$&half rise=1
meas tran ready_v find v(ready) at=1.3m
meas tran mode_v find v(mode) at=1.3m

* trim codes read at VDIG/2, after the first write and after the ignored second one
let first_code = 8 * (first3_v gt half) + 4 * (first2_v gt half) + 2 * (first1_v gt half) + (first0_v gt half)
let trim_code = 8 * (trim3_v gt half) + 4 * (trim2_v gt half) + 2 * (trim1_v gt half) + (trim0_v gt half)
let en_rise_us = en_rise * 1e6
let ready_rise_us = ready_rise * 1e6
echo "trim_code_first = $&first_code"
echo "trim_code = $&trim_code"
echo "en_rise_us = $&en_rise_us"
echo "ready_rise_us = $&ready_rise_us"
.endc
.end
