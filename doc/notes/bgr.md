# Bandgap reference

The reference is a current-mode (Banba) bandgap. Two equal PMOS legs feed VA and VB. VA carries
one pnp_05v5_W3p40L3p40 unit in parallel with R1, and VB carries eight units behind RPTAT, in
parallel with a second R1. The op-amp holds VA = VB, so each leg carries VEB/R1 + ΔVBE/RPTAT. A
third leg mirrors that current into R3 and gives VREF = 0.600 V. Three more legs give the bias
currents IPTAT, IBLEED and IBIAS of about 1 uA each. VREF reaches the error amplifier as REF
through a 2 MΩ, 25 pF filter.

## Transistor data

`benches/pnp_vbe.sp` drives one unit with 0.5 uA and eight parallel units with 0.5 uA in all, and
sweeps the temperature (tt).

| temperature | VEB, 1 unit | ΔVBE, 1 against 8 units |
|---|---|---|
| -40 C | 790.0 mV | 42.29 mV |
| 27 C | 661.5 mV | 54.43 mV |
| 85 C | 544.2 mV | 64.98 mV |
| slope | -1.967 mV/K | +0.1815 mV/K |

ΔVBE at 27 C is 1.2 % above VT ln 8 = 53.8 mV.

## Sizing

Every resistor is built from res_high_po_0p69 units (L = 114 um, 54.2 kΩ at tt), so the ratios
hold over process and temperature.

- We chose a pnp current of about 0.5 uA, so RPTAT = ΔVBE/IQ = 54.4 mV / 0.485 uA = 112 kΩ, made
  of two units of L = 118 um.
- For zero TC, (1/R1)·dVEB/dT + (1/RPTAT)·dΔVBE/dT = 0. At constant current this gives R1/RPTAT =
  1.967/0.1815 = 10.8. In the core, Q1 runs at a PTAT current, which makes its VEB fall a little
  more slowly. The temperature sweep of the whole bandgap is flattest at 10.5 (tt) and at about 11
  (ff), and we use R1 = 22 units = 1.193 MΩ, a ratio of 10.6.
- The leg current is I = VEB/R1 + ΔVBE/RPTAT = 0.661 V / 1.193 MΩ + 54.4 mV / 112 kΩ = 0.555 +
  0.485 = 1.04 uA (1.037 uA simulated).
- R3 sets VREF = I·R3 = 1.04 uA × 578.5 kΩ = 0.600 V. It is ten units and one short unit of
  L = 76 um (36.3 kΩ), so R3/R1 = 0.485.
- An op-amp offset reaches VREF multiplied by R3·(1/RPTAT + 1/R1) = 5.6. A 2 mV offset moved VREF by
  12 mV in simulation, a gain of 6.1.

The mirrors are stacks of two W = 16 um, L = 20 um devices (L = 40 um, 640 um² a leg). The long
channel keeps gm/I low, which helps their matching and lowers the loop gain. Single devices of
the same area (W = 32 um, L = 20 um) doubled the crossover frequency and cost 13° of phase margin
(ff, 2.1 V, 85 C). The cascodes (W = 8 um, L = 2 um) take their gate from a tap of R3 at 0.29 V, so they cost no
current and need no start-up of their own. At 2.1 V, ss and -40 C, the lower mirror device still
has 0.34 V across it against a VDSAT of 0.21 V.

## Loop

The op-amp's INP is VB and its INN is VA. When VG rises, both legs lose current. VB sees
R1 ‖ (RPTAT + re8) ≈ 145 kΩ and VA sees R1 ‖ re1 ≈ 51 kΩ, so VB falls further than VA. The op-amp
output moves with INP, so it then pulls VG back down, and the loop is negative.

`benches/bgr_loop.sp` breaks the loop between VGO and VG with a Tian probe and prints the worst
phase margin over every 0 dB crossing.

| corner | supply, temperature | phase margin | unity-gain frequency |
|---|---|---|---|
| tt | 3.3 V, 27 C (by hand) | 81.2° | 101 kHz |
| tt | 2.1 and 4.5 V, -40 and 85 C | 76.9° to 85.9° | 74 to 171 kHz |
| slow | 2.1 and 4.5 V, -40 and 85 C | 79.3° to 90.0° | 63 to 154 kHz |
| fast | 2.1 and 4.5 V, -40 and 85 C | 74.1° to 81.1° | 88 to 192 kHz |

The lowest margin is at 85 C in every corner.

## Start-up

With no current in the core, nothing else defines the op-amp's bias, so the start-up circuit
must get both going. A native-NMOS comparator (tail of 0.05 uA, copied from the core) compares
VREF with VTAP, a tap at 14/22 of the R1 on VA. While VREF < VTAP its output DONE is low, and two
PMOS switches feed current through 2 MΩ resistors into VA and into the op-amp's bias input
(0.6 to 1.9 uA each, depending on VIN). The op-amp, now biased and seeing VA above VB, pulls VG
down itself, so the start-up never fights the loop.

VREF > VTAP means that the R1 share of the leg current has fallen below R3/(0.636·R1) = 0.76,
which only happens once the pnp carry their proper share. The injection into VA raises VTAP, so
the comparator has hysteresis, and after release VTAP drops and leaves a margin of about
100 mV at -40 C. DONE rests low on a 0.2 pF MIM capacitor and a native NMOS held at VGS = 0,
which is what selects the injecting state when every node starts at 0 V.

The release level was measured with the mirror gates forced from a source and is given as a
fraction of the closed-loop leg current.

| case | release at |
|---|---|
| tt, 3.3 V, 27 C | 73 % |
| tt, 3.3 V, -40 C | 86 % |
| tt, 3.3 V, 85 C | 61 % |
| ss, 2.1 V, -40 C | 85 % |
| ss, 4.5 V, -40 C | 87 % |
| ff, 2.1 V, 85 C | 60 % |
| ff, 4.5 V, 85 C | 62 % |

The release level follows temperature, because it is set by the pnp share of the current.
After release the start-up draws 0.16 to 0.19 uA (the sense leg and the comparator tail).

A transient with every node at 0 V and VIN ramped from 0 in 100 us (1 ms in all) started the
reference in each of these cases: tt at 3.3 V and -40, 27 and 85 C; ss at -40 C with 2.1 and
4.5 V; ss at 85 C with 2.1 V; ff at 85 C with 2.1 and 4.5 V. It also started with a 10 ms ramp
(ss, 2.1 V, -40 C), with a 1 us ramp (ff, 4.5 V, 85 C), and with an op-amp offset of ±2 mV and
±10 mV added in series with INP.

| case | DONE rises | REF within 1 % | REF at the end | start-up current |
|---|---|---|---|---|
| tt, 3.3 V, 27 C | 57 us | 355 us | 0.5999 V | 0.17 uA |
| ss, 2.1 V, -40 C | 103 us | 392 us | 0.5980 V | 0.19 uA |
| ff, 4.5 V, 85 C | 44 us | 401 us | 0.5973 V | 0.16 uA |

Times are from the start of the ramp. VREF itself overshoots to between 0.72 and 0.87 V for a few
microseconds at release at 3.3 and 4.5 V, but REF does not overshoot.

## Reference and filter

| corner | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt, 3.3 V | 0.5979 V | 0.5999 V | 0.5993 V |
| ss, 2.1 V | 0.5980 V | 0.6002 V | 0.5996 V |
| ff, 4.5 V | 0.6026 V | 0.6008 V | 0.5972 V |

The filter is four res_high_po_0p35 units (1.99 MΩ) and fourteen 30 × 30 um cap_mim_m3_1 (25 pF),
a corner of 3.2 kHz. With the source impedance of VREF it is nearer 2.5 kHz.

| corner | REF/VIN at 100 kHz | VREF/VIN at 100 kHz | REF/VIN, worst from 10 Hz to 10 MHz | REF noise at 100 kHz |
|---|---|---|---|---|
| tt, 3.3 V, 27 C | -78 dB | -48 dB | -70 dB (at 0.9 MHz) | 13 nV/√Hz |
| ss, 2.1 V, -40 C | -72 dB | -42 dB | -50 dB (at 10 Hz) | 12 nV/√Hz |
| ff, 4.5 V, 85 C | -77 dB | -46 dB | -60 dB (at 10 Hz) | 13 nV/√Hz |

The filter resistor alone would give 180 nV/√Hz, which the filter cuts to about 5 nV/√Hz at 100 kHz.
Below a few kilohertz the op-amp and mirror noise dominates (1.2 uV/√Hz at 1 kHz at tt).

## Currents

At tt, 3.3 V and 27 C, the bandgap takes 6.9 uA: three core legs of 1.04 uA, the op-amp bias leg
of 1.04 uA, the op-amp (about 2.6 uA) and the start-up (0.17 uA). IPTAT and IBLEED add 1.04 uA
each. Despite its name, IPTAT is a copy of the leg current and is nearly flat (1.064, 1.037 and
1.003 uA at -40, 27 and 85 C, tt).
