jinsupply dc: output over the input range, slow mode at 0 and 1 mA, fast mode at 1 and 10 mA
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

* supplies
Vin vin_src 0 dc {vdd}
Rin vin_src vin 50m
Vdig vdig 0 dc {vdig}
Ren vdig en 1k
Bmode mode_src 0 V = {vdig} * v(fast_sel)
Rmode mode_src mode 1k
Vsel fast_sel 0 dc 0

* load: vprog volts give as many amps, falling to zero below 0.3 V
Vprog prog 0 dc 0
Vsense vout vload 0
Bload vload 0 I = v(prog) * min(1, max(v(vload), 0) / 0.3)

Xdut vin 0 vout vdig en mode 0 0 0 vdig pgood ldo
Cpgood pgood 0 20f

.control
set num_threads=1
set lowest = 100
set highest = 0

* operating points rather than a .dc sweep, because under the sign-off's simulator settings
* every sweep point falls back to gmin stepping and a sweep takes many minutes
let case = 0
foreach load 0 1e-3 1e-3 10e-3
  if case < 2
    alter vsel dc = 0
    set mode = slow
  else
    alter vsel dc = 1
    set mode = fast
  end
  alter vprog dc = $load
  foreach level 2.1 3.3 4.5
    alter vin dc = $level
    op
    let here = v(vout)
    echo "$mode at $load A, $level V in: $&here V"
    if here < $lowest
      set lowest = "$&here"
    end
    if here > $highest
      set highest = "$&here"
    end
  end
  let case = case + 1
end

echo "vout_min_v = $lowest"
echo "vout_max_v = $highest"
.endc
.end
