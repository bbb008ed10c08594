# jinsupply model

The model is the regulator's DC behaviour written as its equations, with every parameter taken
from block benches that run at the corner it is given. It is compared with the transistor
regulator by the `model` bench, and it is what the mismatch yield record draws.

## Equations

The op-amp holds VA and VB together, the three core legs carry equal currents, and the pnp
current IQ is found first from the 1:8 pair and RPTAT:

```
dVBE(IQ, T) = VEB1(IQ, T) - VEB8(IQ, T) = IQ * RPTAT
I           = VEB1(IQ, T) / R1 + IQ
VREF        = (R3 + Rtrim) * I * (1 + lambda * (VA - VREF)) + k * Vos
VOUT        = (1 + Rtop/Rbot) * (VREF + Vos_EA) - I_load / (beta * A * gmp)
```

VEB of one unit and of the eight-unit array is n·VT·ln(I/IS), with n and IS fitted at 0.3 and
0.7 uA at each temperature, because the core's pnp current is PTAT (0.35 to 0.65 uA over the
corners and -40 to 85 C) and VEB at a fixed current would be several millivolts off at the ends.
The term with lambda is the reference leg's own current error: its drain sits at VREF while the
VA leg's sits at VEB, and at 2.1 V and -40 C the cascoded mirror gives the reference leg 0.27 %
more current than the VA leg. Without it the model was 4.8 mV low at the slow corner and -40 C.

R1 is 22 strips of 114 um, RPTAT two of 118 um, R3 ten of 114 um and one of 26.5 um, and the trim
at code 8 is eight 5 um strips in series with the other three groups, each shorted by its switch:

```
Rtrim(8) = 8u + (u || Ron) + (2u || Ron) + (4u || Ron)
```

Rtop is three strips of 200 um and a fourth unit split at the power good's tap into strips
of 190.4 and 9.6 um, and Rbot two strips of 200 um. The strips are measured one length at a time,
because the kit's head resistance has no temperature coefficient and so the short strips have a
different one from the long ones.

## Parameters and their benches

The bench writes its decks into its own folder, each including the sign-off's header and netlist
of the cells, so the drawn core and loop are simulated as extracted. Five temperatures are used, from -40 to
85 C in equal steps, at the corner's process and input.

| parameter | bench |
|---|---|
| n and IS of one pnp unit and of eight | the kit's pnp at 0.3 and 0.7 uA, swept over temperature |
| strips of 114, 118, 26.5, 5, 200, 190.4 and 9.6 um, fitted as R27 (1 + tc1 ΔT + tc2 ΔT²) | 1 uA into one strip of each length |
| trim switch on-resistance Ron | the r3_trim cell at code 0 with 1 uA, solved for Ron |
| offset gain k and mirror conductance lambda | the bandgap (core, start-up, trim at code 8, op-amp) with ±1 mV in series with the op-amp's INP, and two bias legs held at 0.5 and 0.8 V |
| op-amp systematic offset Vos (INN - INP at balance) | bgr_opamp at the model's VA and leg current, its output held 1.2 V under VIN by a servo on INP |
| EA offset Vos_EA, DC gain A, pass gm and gds | the ea cell driving the pass cell, loading the divider cell, FB held by a servo at REF plus the output's distance from 1.8 V, at no load, 1 mA and 1 mA with the output 20 mV higher, in each mode |

The op-amp and EA benches run after the first fit, since they take their input level and bias
current from it. gm is the secant from no load to 1 mA, which is what the load term needs.

## Comparison with the transistors

The bench then runs the whole regulator at 1 mA in both modes at the same five temperatures and
prints the worst |model - transistors| as `vout_err_mv` (limit 3 mV), with the table of every
point in its log. It also prints the reference drift, k, Vos, the switch resistance, and for each
mode Vos_EA, the EA gain, gm, gds, and the line and load regulation that the model gives.

| corner | vout_err_mv | worst point |
|---|---|---|
| tt (3.3 V) | 0.0759 | 22.5 C, fast mode |
| slow (2.1 V) | 0.8205 | -40 C, slow mode |
| fast (4.5 V) | 0.0749 | -40 C, slow mode |

These come from the model bench of the CI sign-off run at commit cf97409, on the extracted core
with the other blocks from their schematics. The table below is from the earlier
`signoff sim signoff/jinsupply.toml model --corner CORNER` runs made before the enable and the
wider slow folding bias of the error amplifier were added. A corner takes 20 to 30 s with two ngspice runs at
a time. The other figures of the same runs:

| figure | tt | slow | fast |
|---|---|---|---|
| reference drift, -40 to 85 C (mV) | 1.99 | 1.33 | 1.90 |
| op-amp systematic offset at 22.5 C (mV) | 0.19 | 0.21 | 0.23 |
| offset gain k | -6.14 | -6.11 | -6.14 |
| trim switch Ron (Ω) | 96 | 123 | 80 |
| EA offset, slow / fast mode (mV) | 0.58 / 0.30 | 0.26 / 0.06 | 0.80 / 0.65 |
| EA DC gain, slow / fast mode (dB) | 68.8 / 73.0 | 66.3 / 73.0 | 66.4 / 65.3 |
| line regulation, slow / fast mode (mV/V) | 0.70 / 0.39 | 2.35 / 1.67 | -0.62 / -0.39 |
| load regulation, slow / fast mode (mV/mA) | 0.24 / 0.15 | 0.33 / 0.15 | 0.31 / 0.35 |

The line term takes the op-amp's and the EA's offsets against the input, from each bench at the
middle temperature with VIN 0.2 V higher; the core's mirror legs move together and are left out.

## Budget of the 3 mV

The allocation is ours. Where a figure was seen, it comes from the runs above or from a
diagnostic run of the bandgap at the slow corner.

| term | allocated (mV at VOUT) | seen |
|---|---|---|
| VEB(I, T) from two currents against the PTAT current | 0.3 | the whole reference chain agrees to 0.08 mV at tt and fast |
| strips and their temperature fit (exact for the kit's model) | 0.1 | |
| trim switches at code 8, Ron from code 0 | 0.2 | Ron is 80 to 123 Ω |
| op-amp offset bench against the core (output level, bias) | 0.3 | 0.1948 mV in the bench, 0.1954 mV in the core (slow, -40 C), 0.01 mV at VOUT |
| offset gain k | 0.1 | k = -6.10 to -6.14, against -5.6 from the resistor ratios alone |
| mirror legs, lambda taken as a straight line between 0.5 and 0.8 V | 1.2 | 0.82 at slow, -40 C (whole model) |
| EA offset, gain and pass device from the servo bench | 0.5 | |
| divider ratio from the strips | 0.1 | |
| print resolution and solvers | 0.05 | |
| reserve | 0.15 | |
| total | 3.0 | |

## Records

`make records` runs `python3 -m model.records`, which uses the configuration `model/records.toml`
(the three corners of the specification) and writes two records with their commands and commit.

- `records/model-yield.md`: the model of each corner drawn 100,000 times with the sigmas of 30
  fixed-seed mismatch samples (`signoff sim model/records.toml mismatch --samples 30`) of the
  op-amp offset, the EA offset in each mode, the core's resistor strings and trim units, the
  divider's strings, the pnp pair and the core's mirror legs. A draw counts when VOUT at 1 mA stays
  within 1.71 to 1.89 V at all five temperatures in both modes, at the corner's input. Before
  drawing, the script checks that the draws with every spread at zero give the bench's own output.
- `records/model-noise.md`: the output noise of the regulator from `.noise`, 10 Hz to 1 MHz, in
  each mode at its two loads, integrated by the model's code and by ngspice.

At every corner all 100,000 draws stayed within the window (VOUT from 1.733 to 1.867 V, sigma
14 to 15 mV), and the integrated noise is 276 to 289 uV rms, most of it below 1 kHz.

## Tests

`make unit` (part of `make test`) runs `tests/test_model.py`: the junction fit, the pnp current
of an ideal pair, the strips' temperature fit, the trim and its switches, the output equation,
the worst difference in both orders, the noise integration of white and 1/f spectra, the yield
share, and inputs that must fail (a missing or garbled figure, an ngspice error, a bad spectrum).

## Planted fault

`tests/faults/trim_group_short.patch` wires the last strip of the trim's eight-unit group from
the wrong node, so code 8 puts in seven units. The model builds the trim from its strips and the
switch resistance at code 0, where that group is shorted, so it still expects eight units while
the regulator runs with seven. At tt the bench prints 9.06 mV against 3 mV. The fault reruns the
model bench at every corner.
