jinsupply noise: output noise density, each mode at its two loads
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
Vin vin_src 0 dc {vdd} ac 1
Rin vin_src vin 50m
Vdig vdig 0 dc {vdig}
Ren vdig en 1k
Bmode mode_src 0 V = {vdig} * v(fast_sel)
Rmode mode_src mode 1k
Vsel fast_sel 0 dc 0

* load: vprog volts give as many amps (a noiseless sink)
Vprog prog 0 dc 0
Bload vout 0 I = v(prog) * min(1, max(v(vout), 0) / 0.3)

Xdut vin 0 vout vdig en mode 0 0 0 vdig pgood ldo
Cpgood pgood 0 20f

.control
set num_threads=1
set worst = 0

* slow mode (0) at 0 and 1 mA, fast mode (1) at 1 and 10 mA; point 10 of the sweep is 100 kHz
foreach fast 0 1
  alter vsel dc = $fast
  if $fast = 0
    set loads = ( 0 1e-3 )
  else
    set loads = ( 1e-3 10e-3 )
  end
  foreach load $loads
    alter vprog dc = $load
    noise v(vout) vin dec 10 10k 1meg
    let frequency = noise1.frequency[10]
    let vn_case = noise1.onoise_spectrum[10] * 1e9
    echo "mode $fast load $load A: $&vn_case nV/rtHz at $&frequency Hz"
    if vn_case > $worst
      set worst = "$&vn_case"
    end
    destroy all
  end
end

echo "vn_100k_nv = $worst"
.endc
.end
