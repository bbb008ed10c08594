jinsupply trim: output at each of the 16 codes of the R3 trim, slow mode at 1 mA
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
.param code=8

Vin vin_src 0 dc {vdd}
Rin vin_src vin 50m
Vdig vdig 0 dc {vdig}
Ren vdig en 1k

* the trim word from VDIG levels
Vbit0 bit0_src 0 dc {vdig * (code - 2 * floor(code / 2))}
Vbit1 bit1_src 0 dc {vdig * (floor(code / 2) - 2 * floor(code / 4))}
Vbit2 bit2_src 0 dc {vdig * (floor(code / 4) - 2 * floor(code / 8))}
Vbit3 bit3_src 0 dc {vdig * floor(code / 8)}
Rbit0 bit0_src trim0 1k
Rbit1 bit1_src trim1 1k
Rbit2 bit2_src trim2 1k
Rbit3 bit3_src trim3 1k

Xdut vin 0 vout vdig en 0 trim0 trim1 trim2 trim3 pgood ldo
Cpgood pgood 0 20f
Rload vout 0 1.8k

.control
set num_threads=1
save v(vout)
let vout_code = vector(16)
let k = 0
while k < 16
  alterparam code = $&k
  reset
  op
  let vout_code[k] = v(vout)
  let k = k + 1
end

* steps and range against code 8, in % of the code 8 output
let middle = vout_code[8]
let steps = 100 * (vout_code[1,15] - vout_code[0,14]) / middle
let trim_step_min_pct = vecmin(steps)
let trim_step_max_pct = vecmax(steps)
let trim_low_pct = 100 * (vout_code[0] - middle) / middle
let trim_high_pct = 100 * (vout_code[15] - middle) / middle
let vout_code8_v = middle
print vout_code
print vout_code8_v trim_step_min_pct trim_step_max_pct trim_low_pct trim_high_pct
.endc
.end
