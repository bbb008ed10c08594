# Mismatch yield of the model

The model of each corner, fitted by its bench, is drawn 100,000 times (seed 1) with the sigmas of 30 fixed-seed mismatch samples of its blocks (op-amp and EA offset, core and divider resistor strings, the pnp pair and the core's mirror legs). A draw counts when its output at 1 mA stays within 1.71 to 1.89 V at every one of the five temperatures from -40 to 85 C and in both modes, at the corner's input.

Made by `make records` (`python3 -m model.records`) at commit a7f4762-dirty.

| corner | samples | largest sigma of VOUT (mV) | lowest VOUT (V) | highest VOUT (V) | share within (%) |
|---|---|---|---|---|---|
| tt | 30 | 14.07 | 1.7339 | 1.8617 | 100.000 |
| slow | 30 | 15.28 | 1.7328 | 1.8672 | 100.000 |
| fast | 30 | 13.48 | 1.7353 | 1.8574 | 100.000 |

```
# command: signoff sim model/records.toml model --corner tt --samples 0 -j 2
model tt: vref_drift_mv=1.9907, opamp_vos_mv=0.1905, offset_gain=-6.1359, mirror_conductance_pct_per_v=0.0065, r114_tc1_ppm=503.63, trim_switch_ohm=96.11, ea_vos_slow_mv=0.577, ea_gain_slow_db=68.8, pass_gm_slow_ms=4.4858, pass_gds_slow_us=100.84, line_slow_mv_per_v=0.7008, load_slow_mv_per_ma=0.24277, ea_vos_fast_mv=0.2981, ea_gain_fast_db=73, pass_gm_fast_ms=4.4857, pass_gds_fast_us=100.84, line_fast_mv_per_v=0.3938, load_fast_mv_per_ma=0.14978, model_seconds=19.6, vout_err_mv=0.0758
Not a sign-off. Schematic of r3_trim, ea, divider, mode_ls; runs in build/signoff/model-records.sim.model/spec
# exit status: 0
# command: signoff sim model/records.toml mismatch --corner tt --samples 30 -j 2
mismatch tt mismatch: vos=-0.00040809..0.00057191(sigma 0.000241), x_slow=-0.0030065..0.0040134(sigma 0.0016), x_fast=-0.0023193..0.0036816(sigma 0.00137), r1a=1.1914e+06..1.194e+06(sigma 611), r1b=1.1914e+06..1.1937e+06(sigma 647), rptat=1.1192e+05..1.1258e+05(sigma 165), r3=5.5452e+05..5.5593e+05(sigma 373), trim8=22851..23261(sigma 106), top=3.7805e+05..3.7964e+05(sigma 351), bottom=1.8886e+05..1.9003e+05(sigma 293), veb1=0.65853..0.65882(sigma 7.09e-05), veb8=0.60416..0.60427(sigma 2.95e-05), mirror_b=0.99453..1.0094(sigma 0.00343), mirror_r=0.99289..1.0075(sigma 0.00405)
Not a sign-off. Schematic of r3_trim, ea, divider, mode_ls; runs in build/signoff/model-records.sim.mismatch/spec
# exit status: 0
# tt sigmas: vos 0.0002414, x_slow 0.001602, x_fast 0.001366, veb1 7.085e-05, veb8 2.948e-05, r1a 0.0005127, r1b 0.0005427, rptat 0.00147, r3 0.0006724, trim8 0.004587, top 0.0009267, bottom 0.001548, mirror_b 0.003435, mirror_r 0.004046
# command: signoff sim model/records.toml model --corner slow --samples 0 -j 2
model slow: vref_drift_mv=1.327, opamp_vos_mv=0.2055, offset_gain=-6.1058, mirror_conductance_pct_per_v=1.6846, r114_tc1_ppm=503.66, trim_switch_ohm=122.77, ea_vos_slow_mv=0.2586, ea_gain_slow_db=66.29, pass_gm_slow_ms=4.4042, pass_gds_slow_us=181.6, line_slow_mv_per_v=2.3473, load_slow_mv_per_ma=0.33029, ea_vos_fast_mv=0.0617, ea_gain_fast_db=73.01, pass_gm_fast_ms=4.4041, pass_gds_fast_us=181.55, line_fast_mv_per_v=1.6743, load_fast_mv_per_ma=0.15223, model_seconds=19, vout_err_mv=0.7734
Not a sign-off. Schematic of r3_trim, ea, divider, mode_ls; runs in build/signoff/model-records.sim.model/spec
# exit status: 0
# command: signoff sim model/records.toml mismatch --corner slow --samples 30 -j 2
mismatch slow mismatch: vos=-0.00037329..0.00054005(sigma 0.000228), x_slow=-0.0027907..0.003283(sigma 0.00146), x_fast=-0.0024188..0.0030252(sigma 0.00126), r1a=1.2972e+06..1.3e+06(sigma 666), r1b=1.2972e+06..1.2997e+06(sigma 706), rptat=1.2186e+05..1.2257e+05(sigma 180), r3=6.0375e+05..6.0529e+05(sigma 407), trim8=24946..25397(sigma 117), top=4.1159e+05..4.1332e+05(sigma 382), bottom=2.0562e+05..2.0688e+05(sigma 319), veb1=0.79112..0.79145(sigma 7.88e-05), veb8=0.74884..0.74896(sigma 2.76e-05), mirror_b=0.99347..1.0107(sigma 0.00392), mirror_r=0.99189..1.0087(sigma 0.00458)
Not a sign-off. Schematic of r3_trim, ea, divider, mode_ls; runs in build/signoff/model-records.sim.mismatch/spec
# exit status: 0
# slow sigmas: vos 0.0002277, x_slow 0.001458, x_fast 0.001264, veb1 7.878e-05, veb8 2.761e-05, r1a 0.0005131, r1b 0.0005436, rptat 0.001472, r3 0.0006736, trim8 0.004635, top 0.0009272, bottom 0.001549, mirror_b 0.003924, mirror_r 0.004581
# command: signoff sim model/records.toml model --corner fast --samples 0 -j 2
model fast: vref_drift_mv=1.8983, opamp_vos_mv=0.2274, offset_gain=-6.1387, mirror_conductance_pct_per_v=0.0053, r114_tc1_ppm=503.54, trim_switch_ohm=79.9, ea_vos_slow_mv=0.8026, ea_gain_slow_db=66.35, pass_gm_slow_ms=4.6017, pass_gds_slow_us=97.557, line_slow_mv_per_v=-0.6177, load_slow_mv_per_ma=0.31381, ea_vos_fast_mv=0.6515, ea_gain_fast_db=65.29, pass_gm_fast_ms=4.6016, pass_gds_fast_us=97.555, line_fast_mv_per_v=-0.3903, load_fast_mv_per_ma=0.35438, model_seconds=27.2, vout_err_mv=0.0772
Not a sign-off. Schematic of r3_trim, ea, divider, mode_ls; runs in build/signoff/model-records.sim.model/spec
# exit status: 0
# command: signoff sim model/records.toml mismatch --corner fast --samples 30 -j 2
mismatch fast mismatch: vos=-0.00037252..0.0006682(sigma 0.000253), x_slow=-0.0028175..0.004694(sigma 0.00169), x_fast=-0.0019725..0.0044438(sigma 0.00144), r1a=1.0664e+06..1.0688e+06(sigma 547), r1b=1.0665e+06..1.0685e+06(sigma 579), rptat=1.0019e+05..1.0077e+05(sigma 148), r3=4.9636e+05..4.9763e+05(sigma 334), trim8=20428..20793(sigma 94), top=3.3841e+05..3.3984e+05(sigma 314), bottom=1.6906e+05..1.701e+05(sigma 262), veb1=0.53497..0.53542(sigma 9.79e-05), veb8=0.47014..0.4703(sigma 4.03e-05), mirror_b=0.99494..1.0086(sigma 0.00316), mirror_r=0.99345..1.0069(sigma 0.00372)
Not a sign-off. Schematic of r3_trim, ea, divider, mode_ls; runs in build/signoff/model-records.sim.mismatch/spec
# exit status: 0
# fast sigmas: vos 0.0002528, x_slow 0.001686, x_fast 0.001445, veb1 9.789e-05, veb8 4.033e-05, r1a 0.0005125, r1b 0.0005423, rptat 0.001469, r3 0.0006718, trim8 0.004564, top 0.0009264, bottom 0.001548, mirror_b 0.003163, mirror_r 0.003723
```
