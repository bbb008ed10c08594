| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bandgap loop phase margin | at least 45 | 74.001 | deg | ss_rc_low_hot | 74.001 | 88.74 | met on the schematic |
| VREF, within 2.5 % of 0.6 V (our own bound: half the output's 5 %) | at least 0.585, at most 0.615 | 0.59768 | V | ff_rc_high_cold | 0.59768 | 0.60225 | met on the schematic |
| Bandgap op-amp systematic offset (our own bound: 3 sigma of the specification's 0.5 mV) | at least -1.5, at most 1.5 | 0.27606 | mV | ff_rc_high_hot | 0.17461 | 0.27606 | met |
| Regulation loop phase margin, fast mode, worst over 1 to 10 mA | at least 45 | 59.132 | deg | ss_rc_low_cold | 59.132 | 69.812 | met on the schematic |
| Regulation loop phase margin, slow mode, worst over 0 to 1 mA | at least 45 | 91.236 | deg | ff_rc_high_cold | 91.236 | 103.39 | met on the schematic |
| Output voltage, lowest over 2.1-4.5 V input and the loads of both modes | at least 1.71 | 1.7944 | V | ff_rc_high_cold | 1.7944 | 1.8012 | met on the schematic |
| Output voltage, highest over 2.1-4.5 V input and the loads of both modes | at most 1.89 | 1.8114 | V | ss_cold_low | 1.7967 | 1.8114 | met on the schematic |
| MODE to FAST rising (our own bound: a quarter of the 2 us from MODE to the burst) | at most 500 | 4.689 | ns | ss_cold_low | 1.564 | 4.689 | met on the schematic |
| MODE to FAST falling (our own bound) | at most 500 | 7.447 | ns | ss_cold_low | 2.971 | 7.447 | met on the schematic |
| Output at the end of the start-up window | at least 1.71, at most 1.89 | 1.8114 | V | ss_cold_high | 1.7958 | 1.8114 | met on the schematic |
| Highest output during start-up | at most 1.89 | 1.8114 | V | ss_cold_high | 1.7958 | 1.8114 | met on the schematic |
| Highest output after a brown-out to 0, 0.5, 1.0, 1.5 or 1.84 V for 10 or 100 us | at most 1.89 | 2.1266 | V | ss_cold_high hold=10u vlow=1.84 | 1.7959 | 2.1266 | missed on the schematic |
| Input at which the brown-out lockout lets the regulator run (ours) | at most 1.95 | 1.9213 | V | ss_rc_low_cold | 1.5269 | 1.9213 | met on the schematic |
| Lockout trip above the input at which the core's current halves (ours) | at least 50 | 59.836 | mV | ff_rc_high_cold | 59.836 | 198.41 | met on the schematic |
