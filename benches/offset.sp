bgr_opamp offset as a follower at the core's common mode
.lib ../build/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/bgr_opamp.spice
.param vdd=3.3 vdig=1.8

* supply and bias
Vsupply supply 0 {vdd}
Rsupply supply vin 0.05
Ibias vin ibias 1u

* input at the pnp's VEB, through the core's node impedance
Vcommon common 0 0.65
Rsource common inp 30k

* follower loaded with the mirror gates
Xamp vin 0 inp out out ibias bgr_opamp
Cmirror out 0 10p

.control
set num_threads=1
op
let vos_mv = (v(out) - v(inp)) * 1000
print vos_mv
.endc
.end
