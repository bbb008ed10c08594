pnp_05v5_W3p40L3p40: VEB at the core's unit current, and dVBE of 1 against 8 units
.lib ../build/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param iunit=0.5u

* one unit
Ie1 0 e1 {iunit}
XQ1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* eight units at the same total current
Ie8 0 e8 {iunit}
XQ8a 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8b 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8c 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8d 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8e 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8f 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8g 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8h 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
set num_threads=1
dc temp -40 85 1
let dvbe = v(e1) - v(e8)
meas dc veb_m40 find v(e1) at=-40
meas dc veb_27 find v(e1) at=27
meas dc veb_85 find v(e1) at=85
meas dc dvbe_m40 find dvbe at=-40
meas dc dvbe_27 find dvbe at=27
meas dc dvbe_85 find dvbe at=85
let dveb_dt_mv = 1000 * (veb_85 - veb_m40) / 125
let ddvbe_dt_uv = 1e6 * (dvbe_85 - dvbe_m40) / 125
let vt_ln8_mv = 1000 * 8.617e-5 * 300.15 * ln(8)
let zero_tc_ratio = -dveb_dt_mv / (ddvbe_dt_uv / 1000)
print dveb_dt_mv ddvbe_dt_uv vt_ln8_mv zero_tc_ratio
.endc
.end
