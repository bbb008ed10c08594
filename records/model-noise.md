# Integrated output noise

Output noise of the whole regulator from `.noise`, integrated from 10 Hz to 1 MHz (20 points a decade), in each mode at its two loads. The rms is integrated by the model's own code and by ngspice (onoise_total).

Made by `make records` (`python3 -m model.records`) at commit a7f4762-dirty.

| corner | mode | load (mA) | rms (uV) | ngspice rms (uV) | density at 100 kHz (nV/rtHz) |
|---|---|---|---|---|---|
| tt | slow | 0 | 281.2 | 280.8 | 67.5 |
| tt | slow | 1 | 279.8 | 279.4 | 46.0 |
| tt | fast | 1 | 280.0 | 279.6 | 35.1 |
| tt | fast | 10 | 280.0 | 279.6 | 35.0 |
| slow | slow | 0 | 277.1 | 276.7 | 51.2 |
| slow | slow | 1 | 276.2 | 275.7 | 34.8 |
| slow | fast | 1 | 276.6 | 276.2 | 26.6 |
| slow | fast | 10 | 276.6 | 276.2 | 26.6 |
| fast | slow | 0 | 289.4 | 289.0 | 82.7 |
| fast | slow | 1 | 287.3 | 286.9 | 56.9 |
| fast | fast | 1 | 287.3 | 286.9 | 45.2 |
| fast | fast | 10 | 287.3 | 286.9 | 45.2 |

```
# command: signoff sim model/records.toml noise --corner tt --samples 0 -j 2
noise tt: noise_slow_0ma_uv=281.24, noise_slow_1ma_uv=279.82, noise_fast_1ma_uv=280, noise_fast_10ma_uv=280
Not a sign-off. Schematic of r3_trim, ea, divider, mode_ls; runs in build/signoff/model-records.sim.noise/spec
# exit status: 0
# command: signoff sim model/records.toml noise --corner slow --samples 0 -j 2
noise slow: noise_slow_0ma_uv=277.07, noise_slow_1ma_uv=276.16, noise_fast_1ma_uv=276.6, noise_fast_10ma_uv=276.59
Not a sign-off. Schematic of r3_trim, ea, divider, mode_ls; runs in build/signoff/model-records.sim.noise/spec
# exit status: 0
# command: signoff sim model/records.toml noise --corner fast --samples 0 -j 2
noise fast: noise_slow_0ma_uv=289.41, noise_slow_1ma_uv=287.34, noise_fast_1ma_uv=287.34, noise_fast_10ma_uv=287.34
Not a sign-off. Schematic of r3_trim, ea, divider, mode_ls; runs in build/signoff/model-records.sim.noise/spec
# exit status: 0
```
