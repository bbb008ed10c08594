# Mismatch yield of the model

The model of each corner, fitted by its bench, is drawn 100,000 times (seed 1) with the sigmas of 30 fixed-seed mismatch samples of its blocks (op-amp and EA offset, core and divider resistor strings, the pnp pair and the core's mirror legs). A draw counts when its output at 1 mA stays within 1.71 to 1.89 V at every one of the five temperatures from -40 to 85 C and in both modes, at the corner's input.

Made by `make records` (`python3 -m model.records`) at commit 434dcd2-dirty: the working tree differed from that commit only in the curve pictures under doc/curves, which `make curves` was redrawing at the same time.

| corner | samples | largest sigma of VOUT (mV) | lowest VOUT (V) | highest VOUT (V) | share within (%) |
|---|---|---|---|---|---|
| tt | 30 | 15.92 | 1.7280 | 1.8706 | 100.000 |
| slow | 30 | 17.32 | 1.7266 | 1.8780 | 100.000 |
| fast | 30 | 15.18 | 1.7301 | 1.8666 | 100.000 |

```
# command: signoff sim model/records.toml model --corner tt --samples 0 -j 2
model tt: vref_drift_mv=1.9907, opamp_vos_mv=0.1905, offset_gain=-6.1359, mirror_conductance_pct_per_v=0.0065, r114_tc1_ppm=503.63, trim_switch_ohm=96.11, ea_vos_slow_mv=0.7896, ea_gain_slow_db=65.78, pass_gm_slow_ms=4.4856, pass_gds_slow_us=100.84, line_slow_mv_per_v=0.9662, load_slow_mv_per_ma=0.34424, ea_vos_fast_mv=0.2992, ea_gain_fast_db=72.96, pass_gm_fast_ms=4.4855, pass_gds_fast_us=100.83, line_fast_mv_per_v=0.3958, load_fast_mv_per_ma=0.15048, model_seconds=19.9, vout_err_mv=0.0759
Not a sign-off. Schematic of bgr_switch, r3_trim, ea, divider, mode_ls and 1 more; runs in build/signoff/model-records.sim.model/spec
# exit status: 0
# command: signoff sim model/records.toml mismatch --corner tt --samples 30 -j 2
mismatch tt mismatch: vos=-0.00040809..0.00057191(sigma 0.000241), x_slow=-0.0034509..0.0042418(sigma 0.00174), x_fast=-0.0016125..0.0022191(sigma 0.00108), r1a=1.1916e+06..1.194e+06(sigma 603), r1b=1.1912e+06..1.1944e+06(sigma 704), rptat=1.1195e+05..1.1264e+05(sigma 182), r3=5.5417e+05..5.5646e+05(sigma 437), trim8=22738..23223(sigma 114), top=3.7872e+05..3.8027e+05(sigma 339), bottom=1.8893e+05..1.9004e+05(sigma 244), veb1=0.65855..0.65882(sigma 7.79e-05), veb8=0.60419..0.60427(sigma 2.15e-05), mirror_b=0.99198..1.0098(sigma 0.00395), mirror_r=0.99017..1.0093(sigma 0.0048)
Not a sign-off. Schematic of bgr_switch, r3_trim, ea, divider, mode_ls and 1 more; runs in build/signoff/model-records.sim.mismatch/spec
# exit status: 0
# tt sigmas: vos 0.0002414, x_slow 0.001737, x_fast 0.001083, veb1 7.789e-05, veb8 2.15e-05, r1a 0.0005054, r1b 0.0005903, rptat 0.001625, r3 0.0007876, trim8 0.004951, top 0.0008925, bottom 0.001286, mirror_b 0.003943, mirror_r 0.0048
# command: signoff sim model/records.toml model --corner slow --samples 0 -j 2
model slow: vref_drift_mv=1.3267, opamp_vos_mv=0.2055, offset_gain=-6.1058, mirror_conductance_pct_per_v=1.6846, r114_tc1_ppm=503.66, trim_switch_ohm=122.77, ea_vos_slow_mv=0.3326, ea_gain_slow_db=63.85, pass_gm_slow_ms=4.404, pass_gds_slow_us=181.6, line_slow_mv_per_v=2.7541, load_slow_mv_per_ma=0.43789, ea_vos_fast_mv=0.0618, ea_gain_fast_db=72.97, pass_gm_fast_ms=4.4039, pass_gds_fast_us=181.54, line_fast_mv_per_v=1.6823, load_fast_mv_per_ma=0.15309, model_seconds=14.6, vout_err_mv=0.8205
Not a sign-off. Schematic of bgr_switch, r3_trim, ea, divider, mode_ls and 1 more; runs in build/signoff/model-records.sim.model/spec
# exit status: 0
# command: signoff sim model/records.toml mismatch --corner slow --samples 30 -j 2
mismatch slow mismatch: vos=-0.00037329..0.00054005(sigma 0.000228), x_slow=-0.0030549..0.0033097(sigma 0.00152), x_fast=-0.0019424..0.0018551(sigma 0.00101), r1a=1.2973e+06..1.3e+06(sigma 657), r1b=1.2969e+06..1.3004e+06(sigma 767), rptat=1.2189e+05..1.2264e+05(sigma 199), r3=6.0338e+05..6.0588e+05(sigma 476), trim8=24824..25355(sigma 125), top=4.1233e+05..4.1401e+05(sigma 369), bottom=2.0569e+05..2.069e+05(sigma 265), veb1=0.79098..0.79142(sigma 0.000102), veb8=0.74886..0.74895(sigma 2.52e-05), mirror_b=0.99087..1.0109(sigma 0.00449), mirror_r=0.98887..1.0105(sigma 0.00543)
Not a sign-off. Schematic of bgr_switch, r3_trim, ea, divider, mode_ls and 1 more; runs in build/signoff/model-records.sim.mismatch/spec
# exit status: 0
# slow sigmas: vos 0.0002277, x_slow 0.001519, x_fast 0.001009, veb1 0.0001021, veb8 2.521e-05, r1a 0.0005056, r1b 0.0005909, rptat 0.001627, r3 0.0007876, trim8 0.004975, top 0.0008929, bottom 0.001287, mirror_b 0.004482, mirror_r 0.005425
# command: signoff sim model/records.toml model --corner fast --samples 0 -j 2
model fast: vref_drift_mv=1.8983, opamp_vos_mv=0.2274, offset_gain=-6.1387, mirror_conductance_pct_per_v=0.0053, r114_tc1_ppm=503.54, trim_switch_ohm=79.9, ea_vos_slow_mv=1.1495, ea_gain_slow_db=62.96, pass_gm_slow_ms=4.6015, pass_gds_slow_us=97.554, line_slow_mv_per_v=-0.1643, load_slow_mv_per_ma=0.46421, ea_vos_fast_mv=0.654, ea_gain_fast_db=65.26, pass_gm_fast_ms=4.6014, pass_gds_fast_us=97.55, line_fast_mv_per_v=-0.3857, load_fast_mv_per_ma=0.35617, model_seconds=18.4, vout_err_mv=0.0749
Not a sign-off. Schematic of bgr_switch, r3_trim, ea, divider, mode_ls and 1 more; runs in build/signoff/model-records.sim.model/spec
# exit status: 0
# command: signoff sim model/records.toml mismatch --corner fast --samples 30 -j 2
mismatch fast mismatch: vos=-0.00037252..0.0006682(sigma 0.000253), x_slow=-0.0032509..0.005156(sigma 0.00186), x_fast=-0.0011308..0.0027004(sigma 0.00114), r1a=1.0666e+06..1.0687e+06(sigma 540), r1b=1.0662e+06..1.0691e+06(sigma 630), rptat=1.0021e+05..1.0083e+05(sigma 163), r3=4.9605e+05..4.981e+05(sigma 391), trim8=20327..20760(sigma 102), top=3.3901e+05..3.4039e+05(sigma 303), bottom=1.6912e+05..1.7011e+05(sigma 218), veb1=0.53505..0.53543(sigma 9.57e-05), veb8=0.47017..0.4703(sigma 3.24e-05), mirror_b=0.99262..1.009(sigma 0.00363), mirror_r=0.99093..1.0085(sigma 0.00442)
Not a sign-off. Schematic of bgr_switch, r3_trim, ea, divider, mode_ls and 1 more; runs in build/signoff/model-records.sim.mismatch/spec
# exit status: 0
# fast sigmas: vos 0.0002528, x_slow 0.001864, x_fast 0.001141, veb1 9.57e-05, veb8 3.243e-05, r1a 0.0005054, r1b 0.00059, rptat 0.001624, r3 0.0007876, trim8 0.00494, top 0.0008923, bottom 0.001286, mirror_b 0.003632, mirror_r 0.004421
```
