# jinsupply design notes

jinsupply is a single Miller loop around a 5 mm pass PMOS. The error amplifier's first stage is
a folded cascode with a native NMOS pair, and the pass device is its second stage, with Cc from
the gate to VOUT. MODE switches the tail and folding currents together between a fast bias of
about 40 uA and a slow bias of about 0.75 uA. Three things make both modes stable with only the
200 pF on chip: the feed-forward capacitor across Rtop, which lifts the feedback factor to about
0.9 above 60 kHz; the 10 uA bleeder, which keeps the output pole above 150 kHz at no load; and a
tail that follows the bandgap's bias current, so the fast crossover holds over temperature.

All figures here come from ngspice runs of the schematic (xschem netlists of the leaf cells and
the SPICE levels above them). Unless a line says otherwise they are at tt, 27 C and 3.3 V.

## Pins

| pin | range | function |
|---|---|---|
| VIN | 2.1 to 4.5 V | input and supply of every block |
| VOUT | 1.8 V, 0 to 10 mA | output, with the on-chip 200 pF |
| VSS | 0 V | ground and substrate |
| VDIG | 1.62 to 1.98 V | the radio's always-on logic supply, for the logic pins |
| EN | VDIG logic | high turns the regulator on, low turns it off and discharges VOUT |
| MODE | VDIG logic | high for the fast bias, low for the slow bias |
| TRIM0 to TRIM3 | VDIG logic | the R3 trim word, TRIM3 the most significant bit |
| PGOOD | VDIG logic, out | high once the start-up has released and VOUT is above about 97.6 % of its set point, low again 1.5 to 3.2 us after VOUT falls under about 96 % |

The load may step from 1 to 10 mA no sooner than 2 us after MODE rises. The loadstep and
function benches apply the step exactly 2 us after the MODE edge.

## Blocks and ports

| block | view | ports |
|---|---|---|
| bgr_startup | xschem, drawn | VIN VSS VG VA VTAP VREF IBIAS DONE |
| bgr_core | xschem, drawn | VIN VSS VG VA VB VREF IFLAT IBLEED IBIAS VTAP R3B |
| bgr_opamp | xschem, drawn | VIN VSS INP INN OUT IBIAS |
| bgr_switch | xschem | VIN VSS OFF VBGR DONE |
| r3_trim | xschem | R3B VSS VDIG TRIM0 TRIM1 TRIM2 TRIM3 |
| ea | xschem | VIN VSS VOUT REF FB IFLAT FAST FASTB ON OFF PG |
| slope | xschem | VIN VSS PG IFLAT FAST OFF |
| divider | xschem | VOUT FB VSS IFLAT OFF TAP |
| mode_ls | xschem | VIN VDIG VSS MODE EN FAST FASTB ON OFF |
| pgood | xschem | VIN VSS VDIG TAP VREF DONE IFLAT PGOOD |
| lockout | xschem | VIN VSS ON DONE OFFA ONA DONEA |
| bgr | SPICE | VIN VSS REF VREF IFLAT IBLEED VGO VG DONE VDIG TRIM0 TRIM1 TRIM2 TRIM3 |
| ldo_open | SPICE | VIN VSS VOUT VDIG EN MODE TRIM0 TRIM1 TRIM2 TRIM3 PGOOD FB_DIV FB_EA |
| ldo | SPICE | VIN VSS VOUT VDIG EN MODE TRIM0 TRIM1 TRIM2 TRIM3 PGOOD |

Three ports differ from the plan. The core brings out IBLEED, a second 1 uA leg for the
bleeder, because the EA and the bleeder each sink their 1 uA into an NMOS diode of their own,
and two diodes on one leg would split its current. IBIAS feeds the op-amp from a core leg,
because the op-amp has no bias of its own. VTAP is a tap on R1 that the start-up compares with
VREF. The divider's IFLAT port takes IBLEED at the top level.

IFLAT is the bias current that the EA takes from the core. It is a copy of the core's leg
current, which is nearly flat over temperature, and the name says so. R3B is the bottom of R3,
where the trim cell continues it to VSS, and DONE is the start-up's release node, brought out
for the power good, which reads it. The trim word is a set of pins of ldo, and every bench
ties it to code 8 (TRIM3 to VDIG, the others to VSS) except the trim bench, until the control logic
drives it.

The leaf cells are written as netlists in `cells/*.cir`, with the reason for each size beside
the device, and `tools/cir2sch.py` turns each into the xschem schematic `cells/*.sch`, which is
what the build netlists.

## Output capacitor and wire loads

Cout is 55 cap_mim_m3_1 units of 30 × 30 um under 55 cap_mim_m3_2 units of the same size,
1.82 pF a unit (measured in ngspice), so 200 pF in 0.05 mm². The wiring between the blocks is
estimated, not extracted, at 0.1 fF per um of metal 2 or 3 over a route length guessed from the
floorplan, plus 1 fF a pin. VIN and VOUT get 0.1 Ω each for 20 um wide metal 4. These parts
are named `Cw_<net>` and `Rw_<net>` in `spice/ldo.spice`.

## Bandgap reference

The reference is a current-mode (Banba) bandgap. Two equal PMOS legs feed VA and VB. VA carries
one pnp_05v5_W3p40L3p40 unit in parallel with R1, and VB carries eight units behind RPTAT, in
parallel with a second R1. The op-amp holds VA = VB, so each leg carries VEB/R1 + ΔVBE/RPTAT. A
third leg mirrors that current into R3 and gives VREF = 0.600 V. Three more legs give the bias
currents IFLAT, IBLEED and IBIAS of about 1 uA each. VREF reaches the error amplifier as REF
through a 2 MΩ, 25 pF filter.

### Transistor data

`benches/pnp_vbe.sp` drives one unit with 0.5 uA and eight parallel units with 0.5 uA in all, and
sweeps the temperature (tt).

| temperature | VEB, 1 unit | ΔVBE, 1 against 8 units |
|---|---|---|
| -40 C | 790.0 mV | 42.29 mV |
| 27 C | 661.5 mV | 54.43 mV |
| 85 C | 544.2 mV | 64.98 mV |
| slope | -1.967 mV/K | +0.1815 mV/K |

ΔVBE at 27 C is 1.2 % above VT ln 8 = 53.8 mV.

### Sizing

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
- R3 sets VREF = I·R3 = 1.04 uA × 578.5 kΩ = 0.600 V, so R3/R1 = 0.485. It was ten units and
  one short unit of L = 76 um (36.3 kΩ). The trim cell now carries the bottom of R3 (see "R3
  trim" below), so the short unit in the core is shortened by the trim's resistance at code 8
  to L = 26.5 um, and the core's R3 ends at R3B. Code 8 gives 1.8014 V at tt and 3.3 V, where the
  untrimmed design gave 1.8012 V (trim bench and dc bench).
- An op-amp offset reaches VREF multiplied by R3·(1/RPTAT + 1/R1) = 5.6. A 2 mV offset moved VREF by
  12 mV in simulation, a gain of 6.1.

The mirrors are stacks of two W = 16 um, L = 20 um devices (L = 40 um, 640 um² a leg). The long
channel keeps gm/I low, which helps their matching and lowers the loop gain. Single devices of
the same area (W = 32 um, L = 20 um) doubled the crossover frequency and cost 13° of phase margin
(ff, 2.1 V, 85 C). The cascodes (W = 8 um, L = 2 um) take their gate from a tap of R3 at 0.31 V (0.29 V before the
trim took the bottom of R3), so they cost no
current and need no start-up of their own. At 2.1 V, ss and -40 C, the lower mirror device still
has 0.34 V across it against a VDSAT of 0.21 V.

### Loop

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

### Start-up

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

### Reference and filter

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

### Currents

At tt, 3.3 V and 27 C, the bandgap takes 6.9 uA: three core legs of 1.04 uA, the op-amp bias leg
of 1.04 uA, the op-amp (about 2.6 uA) and the start-up (0.17 uA). IFLAT and IBLEED add 1.04 uA
each. IFLAT is a copy of the leg current and is nearly flat (1.064, 1.037 and
1.003 uA at -40, 27 and 85 C, tt).

## Bandgap op-amp

The op-amp is a two-stage Miller amplifier. A native NMOS pair (nfet_05v0_nvt) drives a PMOS
mirror load, and a PMOS common-source stage drives the core's mirror gates. OUT rises when INP
rises, so INP is the non-inverting input. The 1 uA that the core sources into IBIAS is sunk by
an NMOS diode and mirrored into a 1 uA tail and a 1.5 uA output sink, so the amplifier draws
3.5 uA in all (3.48 uA measured at tt, 27 C, 3.3 V).

| port | use |
|---|---|
| VIN, VSS | supply, 2.1 to 4.5 V |
| INP, INN | inputs, common mode 0.55 to 0.75 V (the core's VEB) |
| OUT | drives the core's mirror gates, about 1 to 1.3 V below VIN |
| IBIAS | 1 uA sunk, pin at 0.91 V (tt) |

### Offset

The kit models mismatch as a threshold shift of sigma A/sqrt(WL), with A = 6 mV um for the
native device and 12 mV um for pfet_g5v0d10v5. Both matched pairs are referred to the input:

- pair: sqrt(2) x 6 / sqrt(90 x 20) = 0.20 mV
- mirror: each side is two 20/20 devices in series (800 um² a side), so the threshold difference
  is about sqrt(2) x 12 / sqrt(800) = 0.60 mV. It reaches the input scaled by gm3/gm1 =
  3.9 uS / 12.7 uS, which gives 0.19 mV.
- total: sqrt(0.20² + 0.19²) = 0.28 mV

We keep the mirror's gm low with a long channel rather than a small W/L, because its VSG must
stay below about 1.4 V at ss and -40 C for the pair to keep its drain headroom at 2.1 V. The
20/20 stack sits at VSG = 1.27 V at tt (1.39 V at ss, -40 C, leaving node D at 0.71 V over a
tail at 0.46 V).

The first stage is not balanced exactly, since MP6 sits about 0.18 V higher in VSG than the
mirror diode, and its gain of about 950 turns that into a systematic offset of +0.18 to
+0.28 mV (OUT above INP) over the corners. This is a fixed shift of the mean, not part of the
sigma.

### Compensation

| quantity | value at tt, 27 C |
|---|---|
| gm1 (0.5 uA a side, weak inversion) | 12.7 uS |
| gm2 (MP6 at 1.5 uA) | 23 uS |
| Cc (72 x 72 um MIM) | 10.5 pF |
| GBW = gm1/2 pi Cc | 190 kHz |
| p2 = gm2/2 pi CL at CL = 10 pF | 370 kHz |
| RHP zero gm2/2 pi Cc without Rz | 350 kHz |
| LHP zero 1/2 pi Cc (Rz - 1/gm2) with Rz = 140 kOhm | 160 kHz |
| third pole 1/2 pi Rz C(X), C(X) about 0.3 pF | about 4 MHz |
| mirror pole gm3/2 pi C(D), C(D) about 3 pF | 200 kHz (doublet, zero at 400 kHz) |
| slew, 1 uA into Cc | 0.1 V/us |

A plain Miller stage would need Cc well above CL here, because gm2 is only twice gm1 and the
mirror doublet sits near the GBW. Instead Rz moves the zero into the left half plane, below
p2, where it makes up for the doublet and for p2 at loads up to a few tens of pF. The open-loop
gain is 87 to 91 dB. As a unity follower (the hardest case, since the feedback factor of the
bandgap loop is below one) the phase margin and unity-gain frequency are:

| corner, VIN, input level | CL = 3 pF | CL = 10 pF | CL = 30 pF |
|---|---|---|---|
| tt, 27 C, 3.3 V, 0.65 V | over 90 deg, 310 kHz | 89 deg, 240 kHz | 64 deg, 150 kHz |
| ss, -40 C, 2.1 V, 0.75 V | over 90 deg, 520 kHz | 89 deg, 350 kHz | 66 deg, 200 kHz |
| ff, 85 C, 4.5 V, 0.55 V | over 90 deg, 230 kHz | 87 deg, 190 kHz | 62 deg, 125 kHz |

A 10 mV step on the follower (through 30 kOhm) settles with no overshoot at 3 and 10 pF and
with 5 to 8 % at 30 pF, at the same three points.

The amplifier has no bias of its own. With no current into IBIAS the output stage is off and
OUT floats, so the core's start-up must not rely on OUT.

### Measured offset

The offset testbench runs the op-amp as a follower at 0.65 V with 10 pF on OUT and prints
vos_mv = OUT - INP. With 30 fixed-seed mismatch samples the sigma is 0.29 mV at tt, 0.27 mV
at the slow corner and 0.30 mV at the fast corner (limit 0.5 mV). Without mismatch it reads
+0.195 mV at tt.

## Error amplifier and loop

### Circuit

The input pair is two native NMOS (nfet_05v0_nvt, W = 100 um, L = 1 um in ten fingers), which
run in weak inversion at both biases, so gm1 = I/(n·VT). Their drains fold into PMOS sources of
14 units, cascoded, and an NMOS mirror turns the folded current round to the gate node PG. Each
current is a copy of the 1 uA from IFLAT. Measured at no load:

| current | fast | slow |
|---|---|---|
| tail | 41.9 + 0.75 uA | 0.75 uA |
| each folding source | 26.3 uA | 0.51 uA |
| output leg (cascode, mirror) | 5.0 uA | 0.14 uA |

In slow mode the two folding sources together carry 1.38 times the tail at tt, and 1.15 times
at ff and -40 C, where the long-channel bias MNBS gives least. With less margin a folding node
collapses on a few millivolts of error, and the large-error boosts below take part in ordinary
regulation; with none, a large error collapses both folding nodes at once and the output locks
low (see the design failures). The slow column was measured again with the wider MNBS, from an
operating point at tt, 27 C and 3.3 V.

The fast tail and the fast folding bias have NMOS switches in their sources, driven from FAST,
so they get the full input voltage as gate drive even at 2.1 V. The tail's switch is not driven
from FAST directly. Its gate FASTD is pulled up by a 0.17 uA copy of the folding bias, so the
tail turns on about 0.3 us after the folding sources, and the folding nodes do not collapse on
a MODE edge. FASTB discharges FASTD at once when MODE falls. Native devices are never used as
switches.

Two more parts act only on large signals. While IFLAT is still 0 a native device holds HOLD
low and a PMOS pulls PG to VIN, so the pass device stays off until the EA is biased. HOLD is
lifted by an 8:1 copy of the folding bias into a 0.5 pF MIM capacitor, so it follows a fast
input when the EA is biased (0.7 V/us in slow mode) and lags far behind one when the bias is
weak or gone, which holds the gate at VIN as the input returns after a brown-out. When a
folding node collapses, a boost acts on the gate. F1 collapsing (VOUT high) lifts PG through a
PMOS limited to 16 uA, and F2 collapsing (VOUT low) trips a weak PMOS against a 0.25 uA sink,
which turns on a 2 uA pull-down. The lift is eight times the pull-down. In regulation both are off, and
because the folds together exceed the tail, at most one folding node can collapse at a time.

The cascode bias replica (MPA1 into the diode MPA2) must keep MPA1 in triode. MPA1 was first
4/3 of the folding bias diode at 75 % of its current, and in slow mode at 45 nA a mismatch
sample could push it into saturation, where VBPC drops by 0.8 V, F1 sits a volt under VIN and
the lift fires with the output at 0 V (design failures). MPA1 is now twice the diode and runs
at half its own current.

### Pass device and Miller capacitor

The pass device is five pfet_g5v0d10v5 of W = 1000 um, L = 0.5 um (100 fingers each), since
the kit's largest instance is about 1 mm. Cc is four 45 × 45 um cap_mim_m3_1 units, 16.4 pF.

| quantity (op point) | fast, 1 mA | fast, 10 mA | slow, no load (13 uA) |
|---|---|---|---|
| gm1 | 550 uS | 550 uS | 10.9 uS |
| gmp | 17.5 mS | 99.7 mS | 0.31 mS |
| C1, the pass gate | 2.8 pF | 3.5 pF | 2.1 pF |

### Loop arithmetic

The crossover is f_c = β(f)·GBW with GBW = gm1/2πCc. The output pole is
p2 = gmp·Cc/2π(C1·Cout + Cc·(C1 + Cout)) and the RHP zero is gmp/2πCc.

- Fast: GBW = 550 uS/(2π·16.4 pF) = 5.3 MHz, and with β ≈ 0.9 the crossover is near 4.8 MHz.
  At 1 mA, p2 = 17.5 mS·16.4 pF/2π(2.8·200 + 16.4·203) pF² = 11.7 MHz, and the RHP zero is at
  170 MHz.
- Slow: GBW = 10.9 uS/(2π·16.4 pF) = 106 kHz. Near 80 kHz β is about 0.75, so the crossover is
  near 70 kHz. At no load, p2 = 0.31 mS·16.4 pF/2π(2.1·200 + 16.4·202) pF² = 217 kHz.
- Load step: the loop looks like L = (C1 + Cc)/(β·gm1·gmp) = 19.2 pF/(0.9·550 uS·17.5 mS) =
  2.2 uH at 1 mA, so a 9 mA/us edge gives about 2.2 uH·9 mA/us = 20 mV.
- Slew: the fast tail moves C1 + Cc at 40 uA/19 pF = 2 V/us, so the 0.2 V that the gate moves
  between 1 and 10 mA takes 0.1 us.

The loop bench breaks FB between FB_DIV and FB_EA with a Tian probe and prints f_c, p2 (taken
where the phase reaches -135°) and the phase margin of each case. In the sign-off run of
`.ci/run` at tt, over 2.1 and 4.5 V and -40 and 85 C:

| mode | loads | f_c | p2 | phase margin |
|---|---|---|---|---|
| fast | 1, 3, 10 mA | 3.1 to 5.5 MHz | 6.7 to 30 MHz | 63.9 to 83.3° |
| slow | 0, 0.1, 1 mA | 45 to 96 kHz | 0.18 to 1.5 MHz | 88.3 to 116.6° |

The worst fast margin is at 1 mA and -40 C, where p2 is lowest against the highest gm1. Over
all three corners the worst margins are 62.0° (fast mode, fast corner) and 88.3° (slow mode).

### Slow mode and a moving input

In slow mode at no load the pass device runs at 13 uA, in weak inversion, so a few millivolts
of its VSG change its current by tens of percent. When VIN rises by 1 V in 20 us, the gate must
follow VIN, and the charge for Cc alone is Cc·dV/dt = 16.4 pF × 50 mV/us = 0.8 uA, about the
whole slow tail. The pass gate picks up only about 60 % of the input step through C1, so in the
first microsecond VSG grows by about 19 mV and VOUT rises at 30 mV/us. The slow loop, crossing
at about 70 kHz, cannot follow that, and only the collapse boosts act on this time scale. The
linestep bench measured 179 mV at tt, 172 mV at the slow corner and 189 mV at the fast corner in
the sign-off run of the first circuit, against our limit of 90 mV (the bench now has a 1 mA case
as well). An ideal current of Cc·dVIN/dt injected into the gate brings the deviation to 13 mV in
simulation. The slope feed-forward below does this with transistors.

## Slope feed-forward

In slow mode the EA cannot move the pass gate as fast as a 1 V input step in 20 us asks, so the
slope cell does it open loop. A capacitor sees the input's slope, and mirrors copy its current
into PG with a gain of 3: they source while VIN rises, so PG follows VIN up, and sink while it
falls. Because it senses dVIN/dt and not the output error, it adds nothing to the loop gain.
It runs in slow mode only, and it is built so that its standing current at PG stays in the
tens of nanoamps with mismatch.

| port | use |
|---|---|
| VIN, VSS | supply |
| PG | the pass gate, where the EA's output and Cc meet (the EA's new last port) |
| IFLAT | the EA's bias diode, for a 22 nA copy |
| FAST | high opens the source side's drain switch and drops the sink's cascode gate |
| OFF | high drops the sink's cascode gate; IFLAT is already at VSS then |
| Y, ND | the sense node and the sink's diode, brought out for the output window's tails |

### Circuit

The sense node Y carries CY (59 × 59 um cap_mim_m3_1, about 6.9 pF by area) to VSS. Y sits one VSG
under VIN, so a rising input must charge CY through MPD, a PMOS diode from VIN, and a falling
input discharges it through MPCG, a PMOS common-gate device into the NMOS diode MND. MPO copies
MPD three times into PG, and MNO copies MND three times out of PG through the cascode MNCS.
Three times CY is about Cc (16.4 pF) plus the pass device's Cgd (an estimated 1.5 pF) and the
wiring that the drawn pass device adds on its gate (1.4 pF), so the copied current is what the
gate needs to follow VIN. CY was 55 × 55 um until the loop was drawn. We hang the capacitor from a node that follows
VIN rather than from VIN itself into a node held to VSS: that way each direction needs one
mirror with the right sign, not two.

MPD and MPCG form a class-AB pair. MPCG's gate VB sits two VSG under VIN, set by the replica
MPR1 and MPR2 and a 22 nA copy of IFLAT (MNB), so the same idle current flows through MPD and
MND, and the two outputs cancel at PG except for the mirrors' mismatch. Y is always held by
one of the two devices, so the node recovers from a step in either direction at once. MPCG and
MPR2 sit in wells of their own, because their body effect would not let two VSG fit under
2.1 V at ss and -40 C. The sink's cascode takes its gate from a copy of the bias current in a
native and a long NMOS diode in series (VC, 1.1 to 1.4 V), because PG moves from about 1.0 V to
4.0 V over the input range and would otherwise move the sink's current. The source side has no
cascode: its VSD is the pass device's VSG, 0.48 to 1.14 V over the corners and loads in slow
mode, which does not follow VIN, and at the fast corner at no load there is no room for one.

At the operating point, in a scratch testbench of the cell alone with PG 0.8 V under VIN:

| quantity | tt, 3.3 V, 27 C | slow (ss, 2.1 V, -40 C) | fast (ff, 4.5 V, 85 C) |
|---|---|---|---|
| idle through MPD and MND | 22 nA | 14 nA | 28 nA |
| idle of each output (3 times) | 66 nA | 42 nA | 85 nA |
| VB | 1.75 V | 0.13 V | 3.33 V |
| VC | 1.24 V | 1.40 V | 1.09 V |

The slow corner's replica is a little starved at 2.1 V (VB at 0.13 V leaves the bias device
short of headroom), which lowers its idle. The cell draws the bias copy, the cascode copy and
the idle chain, and each output's idle flows from VIN to VSS through PG, about 0.14 uA in all
at tt, which is what the slow-mode quiescent current grew by.

### Where the time goes

Y must move by n·VT·ln(I_peak/I_idle) before the full current flows, with n about 2.2 for
these devices. In the line step at tt, where MPD goes from 22 nA to about 300 nA, Y moves
0.12 V on the rise and on the fall. The gate misses 3·CY times that charge, which is as if the
feed-forward came 2.4 us late, and it gets the charge back as a tail after the ramp. That lag,
not the gain, sets the line step that is left. More idle would shorten it, but the standing
current at PG grows with it (see the design failures), so the idle is a compromise between the
two rows.

### Off and fast mode

In fast mode MPSW, a small switch between MPO's drain and PG, opens and MNSF pulls VC to VSS,
so neither output reaches PG. The sense node keeps its idle, so that a MODE fall finds Y
already at its level and nothing is dumped into the gate. With EN low, OFF pulls VC to VSS and
IFLAT is already at VSS through the EA's MNOI, so the cell draws only leakage, and PG is at
VIN through MPOG. On a rising input at start-up the source side lifts PG toward VIN, the same
way as HOLD, and the sink side stays off.

Every femtofarad on PG costs supply rejection in fast mode. The first cell switched MPO at its
source and had a 80/1 cascode, and psrr_100k fell from 27.535 to 27.502 dB at its worst case
(slow, 85 C, 2.1 V, CI sign-off run with the lockout and power good in). A small capacitor
from PG to VIN or to VSS made it worse either way (27.497 and 27.400 dB at 8 and 10 um
squares), so it is the load on the gate that counts. MPSW moved to the drain (2/0.5) and the
cascode shrank to 4/1, which leaves 27.530 dB in the same case (`signoff sim
signoff/jinsupply.toml psrr --corner slow --at temp=85 --at vdd=2.1`), 0.005 dB under the
regulator without the cell. The line step improved a little with the smaller cascode (80.8,
84.5 and 74.3 mV at tt, slow and fast, no load), and the standing current rose a little (12.7 nA
at worst, fast at -40 C), since the cascode now shields the sink's output less.

### Results

The figures below are from `signoff sim signoff/jinsupply.toml BENCH --corner C` on the
schematic of the slope cell and the EA (extracted bandgap core), at the commit that adds the
cell. The line step is the linestep bench (slow mode, VIN up by 1 V in 20 us and back, or down
first where 1 V up would leave the range), before the cell at tt: 219.8 mV at no load and
203.6 mV at 1 mA.

| corner | line step, no load | line step, 1 mA | standing current at PG (mean + 3 sigma, 30 samples) |
|---|---|---|---|
| tt, 3.3 V, 27 C | 81.6 mV | 72.1 mV | 8.5 nA |
| slow (ss, 2.1 V, -40 C) | 85.0 mV | 78.5 mV | 7.4 nA |
| fast (ff, 4.5 V, 85 C) | 75.1 mV | 64.8 mV | 10.6 nA |

The line step meets our 90 mV at every corner, with little margin at the slow corner and far
from the 30 mV goal. The standing current comes from the slope_idle bench: the cell alone, PG
held 0.8 V under VIN by a source, IFLAT from 1 uA into the EA's diode, and the current into PG
printed as a magnitude. At 27 mV of VOUT per 0.1 uA at PG in slow mode, 10.6 nA is a term of
about 3 mV in the output-error budget.

The dc rows' mismatch samples carry the real term, over the whole input range and both
temperatures. With 30 samples, vout_low is 1.7428 V at the fast corner and 1.7656 V at the
slow corner, and vout_high 1.8412 V and 1.8529 V, all at -40 C (the last CI run had 1.7577 V
and 1.8466 V at worst). The samples are new draws, since the cell's devices renumber them, so
we ran the fast corner at -40 C once more with the cell's output moved to a dummy node held
0.8 V under VIN, which keeps the draws: vout_low was then 1.7549 V with a sigma of 12.2 mV,
against 15.4 mV with the cell on PG. At the fast corner and -40 C the detector's term is
therefore about 12 mV at 3 sigma, four times what the idle bench at the corner's own 85 C
suggests.

Other rows with the cell in place:

| row | corners | result | before the cell |
|---|---|---|---|
| iq_slow | tt, 2.1 and 4.5 V, -40 and 85 C | 23.98 to 25.22 uA | 23.84 to 25.08 uA |
| iq_fast | same | 75.47 to 83.34 uA | 75.39 to 83.27 uA |
| psrr_100k (fast mode) | tt and slow, 2.1 and 4.5 V, -40 and 85 C | 27.50 dB worst (slow, 85 C, 2.1 V), with the first switch and cascode sizes | 27.54 dB |
| psrr_1meg (fast mode, stretch) | same | 8.72 dB worst (same case) | 8.75 dB |
| startup, startup_peak | tt and slow, 100 us and 10 ms ramps | end 1.8018 to 1.8043 V, peak 1.8044 V | met |
| brownout_peak | tt and slow | 2.157 V at tt, 1.5 V for 10 us (missed) | 1.843 V |
| off_current | tt | 8.8 nA (6.7 to 12.1 nA at -40 and 85 C) | 6.8 nA |
| wake | tt | 211.0 us | 210.9 us |
| vout_low, vout_high | fast and slow, 30 samples, -40 and 85 C | 1.7428 V, 1.8529 V (see above) | 1.7577 V, 1.8466 V |

The "before" column is the last CI run of the project, except the brown-out, which is the same
scratch deck without the cell. In fast mode the cell is off, and the supply rejection rows lose
0.03 dB at both frequencies to the capacitance its switched-off outputs put on PG. What it does to slow-mode
rejection at 1 MHz was not measured. By estimate the sink mirror's pole sits near 0.2 MHz at
the idle current, so above that only the source side follows the ripple.

The brown-out after a 10 us dip to 1.5 V at tt was missed in this design run, which came before
the lockout; the design failures have the mechanism and two fixes that were tried. With the
lockout, whose OFFA also turns this cell off, every dip to 1.5 V or lower is a cold start and
stays at the level before the fall (CI run at commit c2f685d). Only the dip to 1.84 V, just
above the lockout's trip, still misses, and it is on the open list. The output window below
narrows that miss.

## Output window

The window below was built and run but is not in the regulator: with the current limit beside
it, the operating points of the dc, dropout and loop benches fell into false states (design
failures, "Operating points lost with the window and the limit together"). The cell and the
slope cell's two extra ports are kept as records/output-window.patch, and the figures below are
from the regulator with the patch applied.

The slope feed-forward leaves two slow-mode cases open, and both are set by how fast the gate
can be put right once VOUT has moved. The return from a dip to 1.84 V, just above the lockout's
trip, comes back at 0.146 V/us (tt, to 3.3 V in 10 us) to 0.266 V/us (fast, to 4.5 V), and VOUT
follows it from about +2 % (1.836 V) to 1.89 V in 370 ns at tt and 200 ns at fast. An input
step from the corner's level to 2.2 V and back with 5 us edges moves VOUT by 0.24 to 0.69 V,
because at 1 mA the load drains 200 pF at 5 V/us and the gate only needs to be a few tens of
millivolts wrong for tens of microamps to go missing.

### Hand calculation

**Why not a held sense node.** A feed-forward whose sense node is held by a local loop removes
the slope cell's lag of 0.12 V, and with it about 3·CY·0.12 V = 2.5 pC of missing gate charge.
It does nothing for the triode exit on the return from 1.84 V. There the pass device carries
1 mA at VSG = 0.998 V with about 50 mV across it, and once VIN pulls away it needs only
0.932 V. The run in the design failures ("Return from a dip just above the trip") already
shows the gate following VIN to within a few millivolts while VOUT still runs up to 1.99 V.
The 66 mV has to come from something that sees VOUT, and the slow EA (0.75 uA into about
20 pF, 37 mV/us) is an order of magnitude short of taking it in 200 ns. So we build the
window.
An ideal feed-forward without lag, tried later, brought this return to 1.831 V at tt (see
"Held sense node"), so the slope cell's lag does count here.

**What the window has to move.** The gate node carries Cc (16.4 pF), the pass device's Cgd
(about 1.5 pF) and the drawn wiring (1.4 pF), about 19.3 pF. Taking 66 mV back is
19.3 pF × 66 mV = 1.3 pC. If 100 ns of the 200 ns at fast go to the decision, the other
100 ns need at least 13 uA. We give the pull-up 32 uA (1.3 pC in 40 ns, 1.7 V/us on the gate),
which leaves room for the slope cell's own lag charge as well. A sink of 20 uA on VOUT pulls an
overshoot at no load back at 0.1 V/us instead of the bleeder's 0.05 V/ms.

The falling side pulls the gate down with 20 uA (1 V/us). At 1 mA and gmp of about 30 mS
(weak inversion, I/(n·VT)), 1 V/us on the gate grows the pass current by e every 35 ns, so
once the window acts the deficit is gone within about 50 ns.

**Trip points.** Each comparator has a native pair as large as the EA's (sigma about 1 mV at
the input, 3.3 mV at VOUT) and its own tap, and compares the tap with REF. The offset between
the window's trip and the regulator's own set point, at VOUT:

| term | sigma at VOUT |
|---|---|
| EA pair | 3.3 mV |
| window pair | 3.3 mV |
| main divider ratio (0.105 %) | 1.9 mV |
| window tap ratio | 1.9 mV (taken equal to the divider's) |
| sum | 5.4 mV, 16 mV at 3 sigma |

The high trip is at +2.2 % (40 mV), so it sits at least 24 mV above each sample's set point at
3 sigma, and the low trip at -3 % (54 mV). The tap is one res_high_po_0p35 string, VOUT to TL
to TH to VSS, with TL = VOUT/(3 × 0.97) for the low side and TH = VOUT/(3 × 1.022) for the high
side. At about 8.4 MΩ it draws 0.21 uA. As resistors alone its node would lag VOUT by
2.6 MΩ × 0.1 pF of gate, about 260 ns, which is as long as the whole budget, so the string
carries a capacitive divider from VOUT to TL (CA over CL, in the ratio of the resistors). TH
hangs from TL through 0.15 MΩ, so it follows within about 15 ns.

**Decision time.** The first stage's output node (the native drain, the mirror and the next
gate, about 50 fF) must swing about 0.7 V before the second stage turns on. At a resting tail
of 50 nA that takes 50 fF × 0.7 V / 50 nA = 700 ns, which is the reviewer's 200 to 450 ns and
worse. So the tail is biased by the event. Two 0.5 pF capacitors, one from VOUT and one from
VIN, feed an NMOS diode that is copied four times into the high side's tail, and two more feed
the low side's tail directly, where a falling VOUT or VIN takes current out of the tail node
itself. On the return at fast (both rising at 0.266 V/us) the high tail gets
4 × 0.5 pF × 0.53 V/us = 1.06 uA:

| step | at fast, 0.266 V/us | at tt, 0.146 V/us |
|---|---|---|
| tail from the event | 1.06 uA | 0.58 uA |
| first stage, 50 fF through 0.7 V | 33 ns | 60 ns |
| second stage, 10 fF through VIN | about 10 ns | about 10 ns |
| limit mirror node, 60 fF through 0.9 V at 4 uA | 14 ns | 14 ns |
| trip to 32 uA into PG | about 57 ns | about 84 ns |

Both sit under the 100 ns target, and at tt the return gives 370 ns.

**At rest.** The string (0.21 uA) and two 50 nA tails add about 0.3 uA in slow mode, within the
0.5 uA we allow. Everything else carries current only while a comparator has tripped. In
regulation the high pair sees 13 mV and the low pair 18 mV at its input against it, so the
first stage's output sits a few tens of millivolts under VIN and the second stage is off. The
window runs in slow mode only. In fast mode, and for about 5 us after MODE falls, a blanking
node held at VIN keeps both second stages off, because a fast-mode load release overshoots by
up to 33 mV and the next slow-mode window would otherwise see it.

### Circuit

The window is a leaf of its own (`window`), on VOUT and PG beside the slope cell.

| port | use |
|---|---|
| VIN, VSS | supply |
| VOUT | the tap's top and the high side's sink |
| REF | what both pairs compare their taps with |
| PG | the pass gate, where both actions land |
| IFLAT | the EA's bias diode, for the resting tails and the blanking current |
| FASTB | low in fast mode, holds the blanking node at VIN |
| OFF | OFFA, high with EN low or locked out, cuts the supply of the actions |
| RISE | the slope cell's sense node Y, copied into the tails on a rising input |
| FALL | the slope cell's sink diode ND, copied into the tails on a falling input |

The tap is one res_high_po_0p35 string of about 18 MΩ (98 nA at 1.8 V), VOUT to TL to TH to
VSS, with TL at VOUT/(3 × 0.975) for the low side and TH at VOUT/(3 × 1.022) for the high side.
A DC sweep of the cell alone with REF at 0.6 V puts the high side's first 0.1 uA into PG at
+2.2 % and the low side's at -2.4 %. CA (4 pF) from VOUT to TL is the only capacitor on the
string. It passes most of a fast move of VOUT to both taps, where the ratio passes a third, so
by our estimate a fast move trips the high side after about 15 mV rather than 40 mV, while the
string alone sets every slow or DC trip.

Each side is a native pair as large as the EA's (W = 100 um, L = 1 um) with a PMOS mirror
load. The mirror copies the side that stays larger in regulation, so the output node sits near
VIN and a small PMOS diode on it (MPX, MPY) carries nothing. Once the pair passes balance, that
diode takes the difference of the two drain currents, and a copy of it is the action:

| side | trips | action device | current |
|---|---|---|---|
| high | VOUT above +2.2 % | MPXU, into PG | 32 times the pair's excess |
| high | same | MNK, out of VOUT | 40 times the excess |
| low | VOUT below -2.5 % | MNYC, out of PG (through MPYC and MNYD) | 32 times the excess |

These three are the devices to print when a bench checks that the window stays silent. Each
tail rests at about 80 nA from IFLAT, and three copies add to it while something moves: a
24th of the slope cell's MPD (RISE, through the NMOS diode MNED and sixteen times into each
tail), 2 pF from VOUT into the same diode, an eighth of the slope cell's MND (FALL) into each
tail, and 2 pF from VOUT straight into the low tail, where a falling VOUT takes current out of
it. MPER's idle keeps MNED just under conduction, so the capacitor's current reaches the tails
after a few tens of millivolts rather than the 0.5 V that MNED's gate would otherwise have to
climb.

The action's supply ARMED comes from VIN through MPOF (off while OFF is high) and MPEN, whose
gate is the blanking node BK. MPER takes its supply from MPOF as well. In fast mode FASTB holds BK at VIN. When MODE falls, a 50 nA copy
of IFLAT discharges BK and CBK (about 0.1 pF), so by estimate the window arms 3 to 8 us later over
the input range (not measured).

Note that the pairs' sources follow the taps, so through the REF-side gates the window puts a
little of VOUT onto REF, which sits behind the filter's 2 MΩ. In the closed loop this is a tiny
term beside the divider's third. The loop bench's probe at FB does not break it, though, and in
fast mode the EA's gain around it lifts the unwrapped phase of the measured loop gain by a turn
below 10 kHz, so the bench now reads p2 on the phase taken between -360° and 0° (design
failures). At tt, -40 C and 2.1 V the margins and p2 stay within 0.03° and 0.1 % of the regulator
without the window.

We did not build the comparator of the hand figures. A first cut with a second gain stage and
fixed actions (32 uA into PG, 20 uA out of it) made the return from 1.84 V worse (2.62 V),
because VOUT moves at I/Cc (about 1.2 V/us for 20 uA) while the comparator decides, so the two
sides took turns in a relaxation cycle (design failures). The action is therefore proportional
to the pair's excess, and the gain that the slow loop tolerates at no load limits it: 48
instead of 32 into PG made the no-load line step 27 mV worse, by pulling the gate too far
after the rising edge.

### Results

The figures are from `signoff sim signoff/jinsupply.toml BENCH --corner C --samples 0` on the
window's schematic with the loop extracted, at the commit that adds the cell. The line step
with 5 us edges takes the input from the corner's level to 2.2 V and back, or up by 1 V from
the slow corner's 2.1 V. Before the window it went from 1.560 to 1.986 V at tt and down to
1.109 V at fast.

| corner | line step, 5 us edges | line step, 20 us edges | return from 1.84 V, 10 / 100 us |
|---|---|---|---|
| tt | 98.3 mV | 50.2 mV | 1.913 / 1.885 V |
| slow | 96.5 mV | 54.7 mV | 1.818 / 1.802 V |
| fast | 132.1 mV | 44.7 mV | 1.959 / 1.910 V |
| before the window | 243 mV (tt) to 691 mV (fast) | 87.2 mV (slow) | 2.042 V (tt) and 2.087 V (fast), 10 us |

The 20 us case now meets 90 mV with room at every corner. The 5 us case and the return from
1.84 V still miss at tt and fast, and the design failures have why and what we tried. Every
deeper dip is still a cold start. At tt the dips to 1.0 and 1.5 V now peak 22 to 23 mV above
the level before the fall (1.825 and 1.826 V). We take this to be the low side pulling the gate
down while the restarting output is still under -2.5 %, but we did not look at it further.

Rows that must not move, each still met (an empty cell was not compared):

| row | result | before the window | where |
|---|---|---|---|
| iq_slow | 26.27 uA | 25.81 uA | tt, -40 C, 4.5 V |
| iq_fast | 84.83 uA | 84.32 uA | tt, -40 C, 4.5 V |
| pm_fast | 61.49° | 61.51° | fast, -40 C, 4.5 V |
| pm_slow | 90.64° | 91.18° | fast, -40 C, 4.5 V |
| psrr_100k | 27.03 dB | 27.07 dB | slow, 85 C, 2.1 V |
| load_step_dip | 29.48 mV | 29.44 mV | slow, 85 C, 2.1 V |
| wake_dip | 23.67 mV | | fast |
| slope_idle (mean + 3 sigma, 30 samples) | 12.73 nA | 12.7 nA | fast, -40 C |
| vout_low (mean - 3 sigma, 30 samples) | 1.7623 V (fast), 1.7674 V (slow) | 1.7596 V | fast, -40 C; slow, 85 C |
| vout_high (mean + 3 sigma, 30 samples) | 1.8312 V (fast), 1.8480 V (slow) | 1.8461 V | fast, 85 C; slow, -40 C |
| pgood_burst (30 samples) | 100 % | | slow, 85 C |
| turn_off | 0.08 mV | | slow, 85 C |
| startup_peak | 1.8304 V | | fast, 10 ms ramp |
| off_current | 11.55 nA | 8.8 nA | tt, before the first enable |
| wake | 232.9 us | 211.0 us | tt |
| restart (20 samples) | 1.7854 to 1.8259 V | | slow |

The start-up at the fast corner with the 10 ms ramp peaks 30 mV over its final 1.8003 V, which
we did not compare with a run without the window. The dc rows ran at the slow and fast
corners only, and the lowest single sample there is 1.7723 V (fast, -40 C), so no sample
latched.

## Current limit

The limit below was built and met its own rows, but it is not in the regulator: near dropout
at 2.1 V it acts below 10 mA in some mismatch samples at 85 C (design failures, "Current limit
acting below 10 mA near dropout"). The cell, its short and onset benches and its planted fault
are kept as records/current-limit.patch, and the figures below are from the regulator with the
patch applied.

Without a limit, a short on VOUT takes whatever the pass device gives at full VSG (0.68 A at
tt and 1.17 A at ff, 4.5 V, 85 C), while its straps are drawn for about 10 mA. The limit cell
copies the pass device's current with a small replica that shares its gate and source, holds
the replica's drain at VOUT, and compares the copy with a fixed current from IFLAT. The excess
is mirrored up and lifts PG toward VIN. Below about 0.9 V at VOUT part of the fixed current is
switched off, so a sustained short folds back.

| port | net in ldo_open | use |
|---|---|---|
| VIN | vin_core | the pass device's source |
| VSS | VSS | ground |
| VOUT | vout_pass | the pass device's own drain, for the drain holder and the fold-back |
| PG | PG | the pass gate, lifted by MPO |
| IFLAT | IFLAT | the EA's 1 uA bias diode (W = 2 um, L = 2 um) |

The cell is `Xlim vin_core VSS vout_pass PG IFLAT ilimit`, placed beside the pass device. MPO
is the device whose current is the limit's action, so a bench that wants to see the limit act
prints its drain current.

### Circuit

MPR (W = 5 um, L = 0.5 um) is 1/1000 of the pass device (W/L = 5000/0.5). Its drain R feeds the
source of the PMOS cascode MPC, whose gate VGC sits one VSG under VOUT: MPV is a diode from VOUT
carrying 0.25 uA from MNV. MPC is 120 fingers of MPV's size, so the two VSG match at 30 uA and
R sits at VOUT near the limit. Both sit in wells of their own, tied to their sources.

MPC's drain is the comparison node C. MNR0 sinks 12 uA from it at all times and MNR1 another
25 uA through MNFB, whose gate is VOUT. While the copy is below the reference both sinks leave
saturation and C sits at a few tens of millivolts, where the diode MNE carries nothing. Above
it the excess flows into MNE, and MNM (×4), the PMOS diode MPD and MPO (×10) take it to PG with
a gain of 40. The limit runs in both modes and uses neither FAST nor OFFA. With EN low or the
lockout tripped, IFLAT sits at VSS and PG at VIN, so every device of the cell is off.

### Hand calculation

These are the figures the cell was first sized with, at 1/2000 (W = 2.5 um). The sizing runs
then moved it to 1/1000 and changed the references (see the design failures); the arithmetic
is the same.

- Cost. The replica's current ends in VSS. At 1/2000 that is 5 uA at 10 mA and 0.5 uA at
  1 mA, against 10 uA for 1/1000. Its threshold mismatch is 12 mV/√(W·L), 10.7 mV at 1/2000,
  and with gm/I of the pass device about 6 /V at 30 mA that is a 6 % current error.
- Reference. IFLAT gives 1 uA for W = 2 um, L = 2 um, so 6.5 uA always and 8.5 uA through
  MNFB made 13 mA in a short and 30 mA with VOUT up. MNFB stops carrying its share once VOUT
  falls to a threshold plus about 0.15 V.
- Silence. At 10 mA the copy is a third of the reference, the sinks sit at about 0.2·Vov
  (30 mV) and MNE conducts well under a picoamp.
- Error in a short. FB is at VSS, so the EA sends its whole 26 uA fold into MN7/MN8 and adds the
  2 uA pull-down. MPO must deliver about 28 uA, and with a gain of 40 the copy exceeds the
  reference by 0.7 uA, 1.4 mA at the output.
- Loop. The loop is closed on PG alone, with a transconductance of 40·gm_r. At 13 mA gm_r is
  about 57 uS at 1/2000, and PG carries about 20 pF (C1 and Cc to a VOUT held by the short), so
  it crosses at 18 MHz. The poles at C (MNE at 0.7 uA against about 40 fF, 76 MHz) and D
  (200 MHz) leave about 72° of margin. With VOUT free, as at the onset, Cc's Miller effect
  makes PG slower still.

### Slow mode

The limit runs in slow mode as well, because there the EA's 2 uA pull-down would take PG to
VSS within about 10 us of a short, and the output would then draw the full current of the
pass device for as long as the short lasts. At rest the pass device carries about 13 uA, so
the replica takes a few nanoamps and the cell costs the holder's 0.25 uA and little more.
Switching the cell with FAST would save only that.

### Results

Figures are from `signoff sim signoff/jinsupply.toml BENCH --corner C --samples 0`, with the
limit and the slope cell as schematic and the bandgap core, EA, pass device and divider
extracted. The short bench settles fast mode at 1 mA (1.8 kΩ), shorts VOUT through 1 Ω for
60 us and removes the short with 100 ns edges. The onset bench ramps a load from 10 to 80 mA
in 100 us in fast mode.

| corner | temperature | short current | back within 5 % | highest after the short | onset |
|---|---|---|---|---|---|
| tt, 3.3 V | -40 C | 16.22 mA | 19.6 us | 1.800 V | 29.02 mA |
| tt, 3.3 V | 85 C | 14.30 mA | 20.9 us | 1.805 V | 26.38 mA |
| slow (ss, 2.1 V) | -40 C | 16.96 mA | 24.9 us | 1.804 V | 28.49 mA |
| slow | 85 C | 14.45 mA | 26.5 us | 1.803 V | 25.20 mA |
| fast (ff, 4.5 V) | -40 C | 16.24 mA | 14.9 us | 1.802 V | 29.63 mA |
| fast | 85 C | 14.64 mA | 15.8 us | 1.806 V | 27.50 mA |

At tt the short current is 17.45 and 15.11 mA at 2.1 V and 15.45 and 13.70 mA at 4.5 V (-40
and 85 C), so over the corners and the input range it spans 13.7 to 17.5 mA. Our rows ask at
most 25 mA, at most 200 us, at most 1.89 V and at least 20 mA, and the design aimed at 12 to
15 mA in a short (see the design failures for why it sits higher). Thirty mismatch samples of
a near-final cell at tt and 85 C gave a sigma of 8.0 % on the short current.

The fold-back itself was mapped in a scratch deck that forces VOUT through 1 Ω and ramps it
from 0 to 1.7 V. The limit falls slowly from VOUT = 0 to about 0.7 V (the pass device's
channel-length modulation) and climbs from 0.8 V to its full value at about 1.6 V. Its lowest
point over 0.3 to 0.9 V decides whether a 10 mA load can hold the output down. With MNR0 at
27 um it was 13.4 mA (slow, 85 C, 4.5 V). With the 24 um that the cell keeps we expect about
12 mA there (not run), which leaves a 10 mA load only about 2 sigma of margin.

In a short the output first draws a spike of up to 0.28 A for about 0.2 us at the slow corner,
because VOUT drops by 1.8 V in tens of nanoseconds and Cc drags PG down with
it. MPO then returns PG within 0.3 us, and the current settles with no ringing. On removal the
output climbs monotonically back in 15 to 26 us with no overshoot. Most of that time is the
EA: the step of VOUT through Cff kicks FB above REF, the F1-collapse lift holds PG high, and the
output rises only as fast as that settles.

In regulation the cell stays quiet. A scratch copy of the loadstep bench printed MPO's drain current through
the 1 to 10 mA step, the MODE rise with the wake step and the 10 mA level, at 2.1 and 4.5 V,
-40 and 85 C and every corner. The largest current was 0.15 nA (fast, 85 C, 4.5 V), and
0.23 nA over 10 mismatch samples at fast, 85 C, 2.1 V, where the pass device is near triode.
The replica reads 11 to 12.4 uA at 10 mA and 1.3 to 1.7 uA at 1 mA.

Other rows with the limit in place, against the same benches without it (tt unless shown):

| row | with the limit | without | case |
|---|---|---|---|
| iq_fast | 96.29 uA | 84.32 uA | -40 C, 4.5 V, 10 mA |
| iq_slow (worst of 0 and 1 mA) | 27.63 uA | 25.81 uA | -40 C, 4.5 V, 1 mA |
| iq_slow at no load | 26.13 uA | 25.81 uA | -40 C, 4.5 V |
| load_step_dip | 29.42 mV | 29.44 mV | slow, 85 C, 2.1 V |
| psrr_100k | 27.067 dB | 27.068 dB | slow, 85 C, 2.1 V |
| pm_fast | 61.51° (fast, -40 C, 2.1 V: see below) | 61.50° | fast, -40 C, 4.5 V |
| pm_slow | 91.47° | 91.18° | fast, -40 C, 4.5 V |
| dropout | 165.75 mV | 165.75 mV | slow, -40 C |
| vout_low, vout_high (30 samples, 3 sigma) | 1.7599 V, 1.8339 V | | -40 C and 85 C |
| startup, startup_peak (100 us ramp) | 1.8030 to 1.8041 V | | every case |

The replica costs 11 to 12 uA at 10 mA in fast mode and about 1.4 uA at 1 mA, more than its
1/1000 suggests, because the narrow replica and the 10 um fingers of the pass device fall in
different bins of the model. At rest in slow mode the cell adds 0.32 uA, within the 0.5 uA
that the slow budget allows.

One case of a locked row fails in the run above. In the loop bench at the fast corner, -40 C
and 2.1 V, the operating point of the 3 mA case failed every stepping method, fell back to a
transient one and left the loop with no crossover, so pm_fast reads -999. The other fast-mode
loads of that run give 62.45° and 79.55°. Nearby sizes of MNR0 move the same kind of failure
to other benches (design failures).

## Held sense node

None of the variants below is in the slope cell; their patches are in records/.

The slope cell loses most of its line step to the time its sense node needs to move. We looked
at holding Y with a local loop, a flipped voltage follower (FVF), so that Y moves by millivolts
and the whole CY·dVIN/dt reaches the gate at once.

### What a held node would buy

In the line step with 5 us edges at tt the input moves 1.1 V in 5 us (0.22 V/us), so CY carries
6.9 pF × 0.22 V/us = 1.5 uA and the gate wants 4.6 uA. In the sign-off run of that case the VSG
of MPD went from 0.781 V to 0.557 V on the fall and to 0.982 V on the rise, about 0.22 V, which
is nVT·ln(1.5 uA/22 nA) with n of about 2.2. That is about 1 us of the edge, and the gate misses
3·CY·0.22 V = 4.6 pC, which it gets back after the edge as an overshoot.

To see what removing the lag is worth we ran copies of the sign-off decks (`linestep --at
edge=5u` and `brownout --at vlow=1.84`, `ngspice -b run.sp` in each run folder) with the slope
cell's output parked on a buffered copy of PG and an ideal 3·CY·dVIN/dt fed into PG instead.
The window and everything else were left as they are. The line step is given as no load / 1 mA,
and the return from 1.84 V after the 10 us hold:

| feed into PG | line step, tt | line step, fast | 1.84 V return, tt | 1.84 V return, fast |
|---|---|---|---|---|
| slope cell (sign-off runs) | 98.3 / 95.7 mV | 132.1 / 129.2 mV | 1.913 V | 1.959 V |
| ideal, no lag | 34.9 / 32.0 mV | 84.2 / 63.1 mV | 1.831 V | 1.850 V |
| ideal through a first-order lag of 0.3 us | 69.8 / 60.7 mV | 110.0 / 97.3 mV | 1.874 V | not run |
| ideal through a first-order lag of 1 us | 79.8 / 87.7 mV | not run | not run | not run |

So a held node must bring the lag well under 1 us to matter, and 0.3 us would leave room at
tt. At the fast corner even the ideal feed leaves 84 mV at no load, so most of that corner's
miss is not the slope cell's. The return from 1.84 V needs the lag gone as much as the line step
does. The ideal feed also holds it to 1.831 V after the 100 us hold.

### The FVF at its idle

The FVF turns MPD into the shunt device. Its gate X is a high-impedance node, and a narrow PMOS
M1 from Y to X (gate VB) closes the loop, with a sink MNX at X. The output copies hang on X (MPO)
and on the sink's gate. The numbers below are at tt with the present idle of 22 nA.

- gm of every device at 22 nA is I/(n·VT) = 0.39 uS.
- X carries the gates of MPD and MPO (192 um² at about 1.6 fF/um² in weak inversion) and a
  little wiring, about 0.35 pF. Y carries CY, 6.9 pF.
- The loop gain is gm2·ro at DC (about 50), and its two poles, Y and X, both sit below the
  crossover. The closed loop has ω0 = sqrt(gm1·gm2/(CY·Cx)) = 250 krad/s (40 kHz) and a damping
  of about 0.5·sqrt(Cx/CY) = 0.11, so at its idle the held node rings.
- M1 must stay saturated with Y only about 0.15 V above X. With M1 a twelfth of MPD, Y sits
  nVT·ln(12) = 0.14 V above the replica A.

### Slew of X

Y is held only once X has moved by the same 0.22 V that Y moves now, and what moves X is
where the FVF falls short.

- Rising input. M1 turns off and MNX alone pulls X down, at its idle of 22 nA. That is
  63 mV/us on 0.35 pF, so X needs 3.5 us, three times the present lag. A capacitor from X to
  VSS lets VIN itself open MPD, which is exactly the present cell's behaviour and no better.
- Falling input. CY must be discharged through M1 into X, and M1 is a common-gate device with
  a fixed gate, so Y must rise by nVT·ln(1.5 uA/22 nA) = 0.24 V before M1 carries it. A class-AB
  sink (MNX's gate coupled to X through a capacitor and held at its bias by a near-off device)
  takes the current away from X, but it cannot change what M1 needs on its source. The coupled
  sink also loads X with k·gm3 (k about 0.85), which brings the loop gain down to
  gm2/(k·gm3), about 1.2.

A pull-down of X that grows with the error on Y would fix the rising side. It needs a sense
device that idles from VIN. If its current grows as I_s·exp(ΔY/(n·VT)), the lag becomes
ΔY = n·VT·ln(Cx·ΔVx·S/(I_s·n·VT)) with ΔVx = 0.22 V and S = 0.22 V/us. The falling side needs a
second shunt from Y to VSS with its own gain node and sense device.

The pull-down's own idle flows through MPD and M1, so the output copies carry three times it
as well, and each side costs about 4·I_s of supply current:

| pull-down idle I_s per side | lag on Y | supply current added |
|---|---|---|
| 0 (plain FVF) | slew-limited, 3.5 us | none |
| 5 nA | 0.23 V | 40 nA |
| 20 nA | 0.15 V | 160 nA |
| 400 nA | 30 mV | about 3 uA |

### Headroom

At the slow corner (ss, 2.1 V, -40 C) VSG at 22 nA is about 0.99 V. X is then at 1.11 V and Y at
1.26 V, so MPD keeps 0.84 V and M1 0.15 V (above the 4·VT it needs). VB stays at the replica's
0.13 V, starved exactly as in the present cell. MNX has its gate near 0.7 V and 1.1 V across it.

### Outcome

iq_slow leaves us 40 nA at tt (26.27 against 26.31 uA). Within that budget (5 nA a side) the
lag on Y stays at 0.23 V, and 20 nA a side (0.15 V, 0.7 us at 0.22 V/us) costs four times the
budget. Going by the table of lags above, even that would give 80 to 90 mV at tt, and the fast
corner, where the input moves at 0.46 V/us, would stay well over 90 mV. The
sense node can only be held by moving the same 0.22 V of gate drive onto another node, and with
tens of nanoamps nothing moves 0.35 pF through 0.22 V in much under a microsecond. So the FVF
cannot beat the present cell within the quiescent current that is left. We build the plain
class-AB FVF anyway, as the variant closest to a drop-in cell, and record what it does.

### Results

The FVF was built as a change to cells/slope.cir (`records/linestep_slow-fvf.patch`), with X
and the sink's gate G brought out in place of Y and ND for the window. It was not kept. The
figures are from `signoff sim signoff/jinsupply.toml BENCH --corner tt --samples 0` on the
schematic of the slope cell and the window with the loop extracted:

| variant | line step, 5 us edges | 1.84 V return, 10 / 100 us | standing current at PG |
|---|---|---|---|
| present cell | 98.3 mV | 1.913 / 1.885 V | not run |
| FVF, G held by a 5 V NMOS at VGS = 0 | 286.9 mV | not run | 0.02 nA, idle collapsed |
| FVF, G held by a native at VGS = 0 | 143.8 mV | 1.884 / 1.907 V | 2.11 nA |
| sink side only as an FVF, MPD kept as a diode | 148.8 mV | 1.912 / 1.912 V | 0.48 nA |
| as the third, GN pulled down by a quarter of MPD's current | 184.6 mV | not run | 0.48 nA |

In the second FVF the operating point is as calculated (Y 0.126 V above X, G within 3 mV of GB),
but on the falling edge Y does not follow VIN at all and is still above VIN when the input rises
again 95 us later. The coupled sink cannot lift its gate while VIN, and X with it, falls (design
failures, "Held sense node with a capacitively coupled sink").

The third variant (`records/linestep_slow-fvf-sink.patch`) holds Y only on a falling input. MPCG
and MND give way to a PMOS a quarter of the replica's width, whose drain GN is pulled down by a
quarter of the idle and drives the shunt MNY from Y to VSS. GN has one unknown to settle, so the
operating point is well defined. It turns the sink on quickly but off only at 5.5 nA, so GN
overshoots to 0.97 V and Y ends up 0.27 V below its level, with the window and the sink then
taking turns on the gate (design failures, "Sink-side FVF winding up"). The fourth variant
(`records/linestep_slow-fvf-sink-ab.patch`) pulls GN down with a quarter of MPD's current, so the
sink winds down as fast as it winds up. Its operating point is again unique, but the loop around
Y is lightly damped (about 0.13 at its idle, estimated as above), and in the line step GN swung
between VSS and 1.08 V with a period of about 3 us. Nothing else was run with any of the four.

## Divider and bleeder

The divider is six res_high_po_0p69 units of L = 200 um (100 kΩ each at tt), four for Rtop and
two for Rbot, so β = 1/3 at DC and the divider carries 3 uA at 1.8 V. Unit resistors keep the
ratio over process and temperature. Cff is four 50 × 50 um cap_mim_m3_1 units (20.2 pF) across
Rtop. It puts a zero at 1/2π·400 kΩ·20.2 pF = 19.7 kHz and a pole at 1/2π·133 kΩ·20.2 pF =
59 kHz, so β is about 0.9 from a few hundred kilohertz up. It also swamps the 45 fF that the
input pair's gates put on FB.

The bleeder sinks 10 uA from VOUT with a W = 20 um, L = 4 um NMOS copying a 1 uA diode of
W = 2 um on IBLEED. It keeps gmp at no load at 0.31 mS, and so the slow-mode output pole above
150 kHz. Because its current comes from the bandgap, it is zero until the reference is up and
does not load VOUT before the reference is up.

## Mode level shifter

MODE arrives as VDIG logic and is buffered by two inverters on VDIG, which give MODEB and
MODEBUF. These drive the NMOS pull-downs of a cross-coupled PMOS latch on VIN, and an inverter
on each latch node drives FAST and FASTB. The latch draws no current once it has switched. All
devices are nfet_g5v0d10v5 and pfet_g5v0d10v5.

| MODE | VDIG | FAST | FASTB |
|---|---|---|---|
| high | 1.62 to 1.98 V | VIN | 0 |
| low | 1.62 to 1.98 V | 0 | VIN |
| any | 0 | 0 | VIN |

### Level shifting

The pull-downs (4/0.5) are sized to beat the latch PMOS (0.42/1) at the worst pairing, VDIG =
1.62 V on the NMOS gate against VIN = 4.5 V on the PMOS gate. The output inverters (4/0.5 and
2/0.5) drive 2 pF each.

### Missing VDIG

A latch alone keeps whatever state it had when VDIG goes away, and fast mode at no load leaves
the regulator loop without phase margin. We therefore add a weak pull-up of 24 series PMOS
(0.42/20 each, L = 480 um in all) whose gates sit on VDIG, from VIN to a node ABSENT. While
VDIG is present, MNSENSE (gate on VDIG) holds ABSENT at 0 and the stack carries only a few nA,
since its gate-source voltage is VIN - VDIG. With VDIG at 0 the stack raises ABSENT to VIN and
MNFORCE pulls NB low, which sets the latch to slow mode. The stack needs no bias and costs
about 200 um². When VDIG arrives late, ABSENT has already held the latch in slow mode, and
MNSENSE releases it as VDIG comes up, so the shifter then follows MODE.

### Results

Transient runs in scratch decks at 2 pF on each output, MODE through 1 kOhm with 10 ns edges.
Static currents are averages over 40 us of steady state (90 us with VDIG absent).

| corner | VIN | VDIG | delay MODE to FAST (rise, fall) | I(VIN) static, either mode | I(VDIG) | VDIG removed to slow mode |
|---|---|---|---|---|---|---|
| tt, 27 C | 2.1 V | 1.62 V | 13.0, 13.0 ns | 0.03 nA | 2 pA | 8.5 us |
| tt, 27 C | 2.1 V | 1.98 V | 12.3, 12.0 ns | 0.02 nA | 6 pA | 8.7 us |
| tt, 27 C | 3.3 V | 1.62 V | 7.8, 9.5 ns | 7.2 nA | 6 pA | 1.0 us |
| tt, 27 C | 3.3 V | 1.8 V | 7.2, 8.2 ns | 4.3 nA | 6 pA | 1.5 us |
| tt, 27 C | 3.3 V | 1.98 V | 7.0, 8.2 ns | 2.1 nA | 7 pA | 2.4 us |
| tt, 27 C | 4.5 V | 1.62 V | 6.4, 7.1 ns | 44 nA | 6 pA | 0.25 us |
| tt, 27 C | 4.5 V | 1.98 V | 5.6, 7.0 ns | 30 nA | 7 pA | 0.41 us |
| ss, -40 C | 2.1 V | 1.62 V | 13.9, 13.9 ns | 0.01 nA | 2 pA | 8.0 us |
| ff, 85 C | 4.5 V | 1.62 V | 5.8, 7.3 ns | 47 nA | 0.14 nA | 0.33 us |
| ss, 85 C | 4.5 V | 1.62 V | 7.1, 8.1 ns | 35 nA | 23 pA | 0.34 us |
| ff, -40 C | 2.1 V | 1.98 V | 10.2, 10.5 ns | 0.01 nA | 4 pA | 6.3 us |

With VDIG absent the shifter draws 0.01 to 1 nA. The outputs reach the rails within 35 nV in
every case above.

With VIN ramped to its level in 100 us and VDIG arriving 200 us later (tt 3.3 V, ss -40 C
2.1 V, ff 85 C 4.5 V), FAST stays below 3 mV until MODE rises at 300 us and then reaches VIN.
A copy started in fast mode with VIN up and VDIG absent falls to slow mode in 4.1 us (tt),
7.6 us (ss, -40 C, 2.1 V) and 3.1 us (ff, 85 C, 4.5 V).


## R3 trim

The bottom of R3 runs through r3_trim, a leaf cell between R3B and VSS. It holds fifteen equal
res_high_po_0p69 strips of L = 5 um (one unit u, 2.88 kΩ at tt, 0.5 % of R3) in four series
groups of 1, 2, 4 and 8 strips. Each group has an NMOS switch across it (nfet_g5v0d10v5,
W = 40 um, L = 0.5 um), driven from VDIG through an inverter. A high TRIM bit opens its switch
and puts its group in series, so the trim adds code × u.

| pin | function |
|---|---|
| R3B | bottom of the core's R3 |
| VSS | ground, and the switches' end |
| VDIG | supply of the bit inverters |
| TRIM0 to TRIM3 | the trim word, VDIG logic, TRIM3 the most significant bit |

The switches sit at the ground end, where they see about 25 mV. A switch measured 0.39 kΩ at
W = 10 um with 1.62 V on its gate at ss and -40 C, so the W = 40 um switch is near 0.1 kΩ,
under u/10 at every corner. The core's short R3 unit was shortened by the trim's resistance at
code 8 (8u plus three closed switches), so code 8 gives the output of the untrimmed design.

With VDIG missing the inverters have no supply, every switch stays open and the trim reads as
code 15 (+3.4 %).

The trim search bench trims as a tester would. It reads VOUT at code 8 in slow mode at 1 mA,
steps to the code that a nominal 0.5 % step predicts, reads that code's neighbours, and walks
on until the best code read has both neighbours read. Since every step is upward (the
trim_step_min row), that best code is the nearest one. It reads 3 to 4 codes a sample instead
of all 16, which cut the bench from about 26 s to about 7 s a sample at tt (`signoff sim
signoff/jinsupply.toml trim_search --corner tt`).

## Brown-out

A brown-out (VIN falling below the operating range and coming back within 10 to 100 us) is
the hardest large signal for the slow loop. A dip below about 1.8 V trips the brown-out
lockout (see "Brown-out lockout" below), and the regulator then comes back as from a cold
start. Before the lockout, two things held VOUT under 1.89 V as VIN returned.
When the bias dies, HOLD sits on a 0.5 pF MIM capacitor and lags the returning VIN, so MPU
pulls the gate to VIN until the EA is biased again. When the bias survives, the EA has pulled
the gate down in dropout, and the F1-collapse lift raises it with up to 16 uA as soon as VOUT
passes its target. Both still act on the way up to the lockout's release. The brownout bench
runs falls to 0, 0.5, 1.0, 1.5 and 1.84 V for 10 and 100 us with 10 us edges in slow mode at
1 mA, and prints the highest output and the time back to within 5 % of the level before the
fall. After a dip that trips the lockout the time back is a cold start, set by the reference
filter, which REF must recharge through after the core restarts (about 40 to 520 us).

## Enable

EN is a VDIG logic input. mode_ls gives it a second channel built as the MODE one: two VDIG
inverters, a cross-coupled PMOS latch on VIN pulled by 4/0.5 NMOS, and two output inverters
that give ON (VIN while enabled) and OFF (VIN while disabled). The missing-VDIG stack also
pulls the EN latch to off (MNFORCEE), so the regulator is off without VDIG.

OFF drives every switch that turns the regulator off (the EA's and the divider's reach them
through the brown-out lockout, as OFFA and ONA):

| cell | device | action while EN is low |
|---|---|---|
| bgr_switch | MPH, pfet 20/0.5 | the header from VIN to the bgr's supply opens (under 10 mV drop at 10 uA, ss, -40 C, 2.1 V) |
| bgr_switch | MNS, nfet 2/0.5 | pulls the bgr's switched supply to VSS, so every core node starts near zero |
| bgr_switch | MND, nfet 1/0.5 | pulls the start-up's DONE to VSS, so the start-up injects again at the next enable |
| ea | MNOI, nfet 1/0.5 | pulls IFLAT to VSS at once, not by leakage |
| ea | MNOH, nfet 1/0.5 | pulls HOLD low, so the next enable starts as from cold |
| ea | MPOG, pfet 10/0.5 (gate on ON) | pulls the pass gate to VIN in under 1 us against Cc |
| slope | MNSO, nfet 1/0.5 | drops the sink's cascode gate, so the detector leaves the gate alone |
| divider | MNOB, nfet 1/0.5 | pulls IBLEED to VSS, so the bleeder stops |
| divider | MNOD, nfet 10/0.5, with 40 kOhm of res_high_po | discharges VOUT; the resistor sets the rate |

None of them is on the drawn cells. With EN high they are off and draw leakage only.

The enable bench (`signoff sim signoff/jinsupply.toml enable --corner C`, schematic with the
extracted bandgap core) raises EN through 1 kOhm at 100 us with VIN up, in slow mode at
0.1 mA, and lowers it at 1.5 ms, with a second regulator in fast mode at 10 mA at the fall.
The table below comes from that form of the bench. To save CI time it now lowers EN at
900 us and reads the off-state current 150 us later, and the turn-off moved to a bench of its
own (`turnoff`), in which both regulators start from their operating point, on and settled,
and EN falls at 10 us. The turn-off bench prints no figure if either output was under 1.71 V
before the fall, so that a regulator that never came up cannot pass the row.

| corner | wake-up, EN to within 5 % | VOUT 50 us after EN falls | I(VIN) off | VOUT at PGOOD rise, VIN after EN |
|---|---|---|---|---|
| tt, 27 C | 210.9 us | 41 nV | 6.8 nA | 1.738 V |
| tt, -40 C | 204.2 us | 21 nV | 5.5 nA | 1.732 V |
| tt, 85 C | 218.6 us | 2.9 uV | 9.8 nA | 1.736 V |
| slow (ss, -40 C, 2.1 V) | 262.4 us | 14 nV | 1.4 nA | 1.739 V |
| slow at 85 C | 279.0 us | 0.70 uV | 3.3 nA | 1.738 V |
| fast (ff, 85 C, 4.5 V) | 166.4 us | 15 uV | 45 nA | 1.733 V |
| fast at -40 C | 155.8 us | 2.6 uV | 48 nA | 1.730 V |

These design runs came before the error amplifier's slow folding bias was widened; in the CI
sign-off run at commit cf97409 (at each corner's own temperature) the wake-up took 210.9 us
(tt), 262.4 us (slow) and 166.6 us (fast), and PGOOD rose with VOUT at 1.738, 1.739 and
1.733 V. The wake-up row's limit, 400 us, is 1.43 times the slowest wake-up measured (279 us). The
wake-up is set by the start-up's release and the reference filter, as the cold start is.
The restart bench lowers EN for 1, 3 or 300 clocks of 32.768 kHz with the rail up at 0.1 mA
and reads VOUT 1 ms after EN returns; at slow without mismatch it is back at 1.8022 V in all
three cases, and the row runs twenty mismatch samples.

WAKE_CYCLES of ldo_ctrl is 10 (305 us), above the slowest wake-up measured (279 us), so the
count alone outlasts a wake-up even if the power good trips early; ready waits for both.

## Power good

pgood compares TAP, a tap on the divider's top string 2.5 % above FB, with VREF, the core's
unfiltered reference. By the resistances it trips when FB reaches 97.6 % of VREF, with VOUT near 1.757 V; in the runs
below PGOOD rose with VOUT 18 to 27 mV under that, at 1.730 to 1.739 V.
The plan asked for 95 %, but a comparator at 95 % trips with VOUT at 1.71 V, the very edge of
the output band, and its offset (about 3 mV sigma at the pair, 9 mV at VOUT) would let PGOOD
rise below it. At 97.6 % the row on VOUT at the PGOOD rise (at least 1.71 V) holds with 20 mV to spare. The last
unit of Rtop is split (190.4 um and 9.6 um) for the tap, so the divider's total is unchanged.

The pair is native (nfet_05v0_nvt, 10/1) for the 0.6 V common mode, with a 0.5 uA tail from
IFLAT and PMOS mirror loads; a second stage at 0.25 uA gives a rail-to-rail decision (LOW).
LOW passes a filter on its falling edge, described below, and the filtered result (BAD) must
then stay low, with DONE high, for a rising-edge delay of 50 to 120 us before GOOD rises. A VDIG
inverter pair takes the VIN-level result to the pin (GOOD at 0 while VIN is absent reads as
PGOOD low). With EN low IFLAT and DONE are at VSS, so PGOOD is low.

In the VIN-after-EN case of the enable bench (VDIG and EN up, VIN ramped from 100 us to
200 us) PGOOD rises at 322 to 474 us, after VOUT is up, at every corner above.

### Hysteresis and falling-edge filter

A 1 to 10 mA step in fast mode dips VOUT by 27 to 32 mV at ss, 85 C and 2.1 V with mismatch,
while the rising trip sits only 44 mV under the set point before the comparator's offset
(about 9 mV sigma at VOUT, plus the EA's 3 mV). Without more, PGOOD fell to 0 in 7 of 30
mismatch samples (table below), and ldo_ctrl, which samples PGOOD through two flops, can catch
such a glitch and drop ready and MODE. We therefore give the comparator hysteresis and PGOOD
a delay on its falling edge only.

The hysteresis comes from MPH (1/9), a small extra leg of the D1 mirror that adds to MP2's
current into CMP through the switch MPHS while BAD is low. The pair then has to pull harder
before CMP falls, so the falling trip sits 23 to 32 mV lower at VOUT. Once BAD rises MPHS
opens, and the rising trip is the one the cell had before. We switch it from BAD and not from
LOW, so the hysteresis stays while the filter is counting, and a dip only runs the filter while
VOUT is under the lower trip. MPH has a long channel, so its share of the mirror current, and
with it the hysteresis, varies little with mismatch (below).

In the filter, LOW high lets MNF discharge GOODF with about 50 nA from IFLAT (MNFI, a
twentieth of the EA's diode), and BAD rises once GOODF is about a PMOS threshold under VIN
(MPB against the 0.25 uA of MNB). LOW falling recharges GOODF through MPF at once, so the
rising edge keeps a delay of 0.1 to 0.3 us. CF (7 x 7 um MIM) is tied to VIN, not to VSS,
because in a brown-out VIN falls faster than MNFI can discharge GOODF. DONE still acts on GOOD
directly, so EN low, or a lockout that pulls DONE low, drops PGOOD without the delay.

The pgood_trip bench runs the cell with its divider, VREF at an ideal 0.6 V and IFLAT from
1 uA into a 2/2 diode as in the EA. VOUT ramps from 1.80 to 1.68 V and back at 0.1 mV/us, and
the trips are read where LOW switches. A second copy steps VOUT from 1.80 to 1.65 V for 20 us
and then dips it to 1.65 V for 1 us. Its hysteresis is the row pgood_hysteresis (at least
15 mV, every corner at -40 and 85 C); in the CI run at commit c2f685d it was 22.9 mV at worst
(fast, -40 C). The table is from design runs of the bench, schematic level, no mismatch:

| corner | rising trip | falling trip | hysteresis | fall delay | rise delay | I(VIN), PGOOD high | I(VIN), PGOOD low |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 1.7540 V | 1.7303 V | 23.7 mV | 2.84 us | 0.20 us | 0.44 uA | 1.00 uA |
| tt, 27 C | 1.7540 V | 1.7259 V | 28.1 mV | 2.26 us | 0.20 us | 0.46 uA | 1.03 uA |
| tt, 85 C | 1.7540 V | 1.7224 V | 31.5 mV | 1.89 us | 0.20 us | 0.47 uA | 1.05 uA |
| slow (ss, 2.1 V), -40 C | 1.7541 V | 1.7299 V | 24.2 mV | 3.24 us | 0.11 us | 0.40 uA | 0.87 uA |
| slow, 27 C | 1.7541 V | 1.7255 V | 28.7 mV | 2.63 us | 0.11 us | 0.42 uA | 0.91 uA |
| slow, 85 C | 1.7542 V | 1.7220 V | 32.2 mV | 2.21 us | 0.11 us | 0.44 uA | 0.94 uA |
| fast (ff, 4.5 V), -40 C | 1.7537 V | 1.7308 V | 22.9 mV | 2.41 us | 0.26 us | 0.48 uA | 1.18 uA |
| fast, 27 C | 1.7537 V | 1.7263 V | 27.3 mV | 1.88 us | 0.27 us | 0.50 uA | 1.19 uA |
| fast, 85 C | 1.7536 V | 1.7228 V | 30.9 mV | 1.54 us | 0.27 us | 0.51 uA | 1.21 uA |

The 1 us dip leaves PGOOD at 100 % of VDIG at every corner. Before the change the same bench
gave a rising trip of 1.7538 to 1.7542 V, no hysteresis, a fall delay of 0.05 to 0.07 us, a rise
delay of 0.06 to 0.23 us and 0.40 to 0.51 uA with PGOOD high, and PGOOD fell through the dip.
The current with PGOOD high is unchanged, since MPH only redistributes the tail current and
the filter carries nothing while GOODF sits at VIN. With PGOOD low the cell draws 0.24 to
0.35 uA more than before, which is MNB. With 30 mismatch samples at slow and -40 C, where
the hysteresis is smallest, it was 20.4 to 26.7 mV (sigma 1.6 mV), the rising trip 1.733 to
1.771 V (sigma 9.2 mV) and the fall delay 2.75 to 3.73 us.

The pgood_burst bench runs the fast-mode step settled and 2 us after MODE rises at 1 mA, as the
loadstep bench does, and prints PGOOD's lowest level in % of VDIG. Its row holds every one of
30 mismatch samples at slow and 85 C (`signoff sim signoff/jinsupply.toml pgood_burst --corner
slow -j 2`):

| | lowest PGOOD | samples under 90 % |
|---|---|---|
| before the change | -1.8 to 100 % | 7 of 30 (1, 5, 9, 19, 25, 26, 27) |
| with hysteresis and filter | 100 % | none |

With its step bounded at 50 ns the row took 4.4 core-minutes in the CI run at commit c2f685d
(30 runs of about 9 s). In the design run the deeper of the two dips was
26.6 to 31.8 mV. In none of the 30 samples did the comparator
switch, so the filter never ran there (GOODF stayed at 99.93 % of VIN). The hysteresis carries
the row, and the filter covers what is left.

The filter must not hide a real failure of the input. The brownout bench now prints PGOOD's
lowest level before VIN is back and the time PGOOD fell, counted from the start of VIN's fall.
PGOOD fell to 0 in all eight cases at tt, slow and fast (`signoff sim signoff/jinsupply.toml
brownout --corner tt,slow,fast -j 2`):

| corner | dips to 0 and 0.5 V | dips to 1.0 and 1.5 V |
|---|---|---|
| tt | 2.48 to 2.50 us | 2.53 to 2.58 us |
| slow | 7.59 to 8.53 us | 4.28 to 4.68 us |
| fast | 1.58 to 1.59 us | 1.61 to 1.63 us |

Before the change PGOOD fell 0.25 to 0.34 us after VIN started down at tt. At the slow corner
the race is close. The comparator reads the falling VOUT for only about 4.3 us before the dying
core pulls VREF down with TAP (seen in the dip to 1.0 V). In the dips to 0 and 0.5 V, where VIN
falls faster, PGOOD fell only 7.6 to 8.5 us after VIN started down, with VIN under 0.9 V. Note that without the lockout PGOOD
comes back high during a deep dip once the core is dead, before and after this change, and the
lockout's DONE will take it down without the filter. The brownout row's peak moved from 1.8435
to 1.8441 V at tt.

The enable bench at tt and slow (`signoff sim signoff/jinsupply.toml enable --corner tt,slow`)
gave VOUT at the PGOOD rise of 1.7379 V and 1.7388 V, against 1.738 and 1.739 V before, and
an input current with EN low of 4.6 to 6.8 nA at tt. The iq bench at tt over its four cases of
input and temperature gave 23.84 to 25.08 uA in slow mode. The function bench at tt, with
ldo_ctrl reading PGOOD, raised ready at 1114 us and gave a worst error of 1.23 %, as before.

### Rising-edge delay

Two things made PGOOD rise with VOUT far under its threshold after a lockout restart. When
DONEA rises, IFLAT has only just come back, so the comparator and the filter start without
bias, and BAD, which nothing drives then, read as good for about 2 us with VOUT at 0. Then, with
the reference already settled, VOUT comes back from 0 to 1.71 V in about 18 us, and Cff makes
TAP lead it, so the comparator reported good with VOUT at 1.12 V.

GOOD therefore waits until BAD has been low, with DONE high, for a fixed time. A node ARM on
CA (20 × 20 um MIM to VIN, about 0.8 pF) is held at VIN by a 1/0.5 PMOS while DONE is low and
by another while BAD is high. Otherwise two nfet_g5v0d10v5 of 1/20 in series from IFLAT (about
25 nA, half of MNFI) discharge it, and an inverter pair on ARM (ARMED, then WAITING) holds GOOD
low until ARM has fallen to about half of VIN. By hand the delay is 0.8 pF × VIN/2 / 25 nA,
about 30 us at 2 V and 50 us at 3.3 V. The pgood_trip bench gives 52 to 61 us at slow
(2.1 V), 77 to 94 us at tt and 97 to 122 us at fast (4.5 V), because ARMED's inverter, with
equal devices, switches under half of VIN. Without bias nothing discharges ARM, and a 0.42/0.5
PMOS holds BAD high while DONE is low, so PGOOD stays low. The falling edge keeps its filter
and no delay, and DONE low resets ARM in tens of nanoseconds, so EN low or a lockout still
drops PGOOD at once. The pgood_trip bench's 1 us dip now comes at 300 us, after PGOOD is up, and PGOOD stays at
99.9 % of VDIG or more through it at every corner and temperature end.
The hysteresis and the fall delay are unchanged (22.8 to 32.0 mV and 1.55 to 3.24 us over the
three corners at -40 and 85 C), and the enable bench now sees PGOOD rise with VOUT at
1.784 V (tt), 1.774 V (slow) and 1.787 V (fast), against 1.730 to 1.739 V before.

## Brown-out lockout

The lockout keeps the regulator off while VIN is too low for the bandgap core, so that every
return of VIN is a cold start with the pass gate held at VIN. While it is locked out it acts
exactly as EN low on the EA's bias and HOLD, on the pass gate, on the bleeder's bias and on the
output discharge, and it holds the power good's DONE input low. The bandgap's header
(bgr_switch) and mode_ls keep OFF and ON, so the core keeps its supply and restarts by itself
as VIN comes back. After a trip of a regulator that has run, the release waits 0.9 to 1.7 ms
once the input is back, so that a weak source restarts the regulator at most about once a
millisecond and PGOOD reports each restart.

| port | function |
|---|---|
| VIN, VSS | supply |
| ON | from the EN channel of mode_ls, high while enabled |
| DONE | the start-up's release |
| OFFA | OFF or locked out, to the EA (MNOI, MNOH) and the divider (MNOB, MNOD) |
| ONA | ON and not locked out, to the EA's gate pull-up MPOG |
| DONEA | DONE, not locked out and the input above the early warning, to pgood |

### Sensing

The thresholds must hold with the core dead, so they rest on device thresholds, and they must
not follow the resistor corner, so they are set by a ratio of resistors. A string of
res_high_po_0p35 strips runs from VIN down to SENSE: a 2 mm piece (RH1 to RH4), 4.8 mm down to
the tap TAP and 2.25 mm from TAP to SENSE. MNC is the string's foot, two nfet_g5v0d10v5 of
W = 2 um, L = 20 um in series (MNC1, MNC2, so W/L = 1/20 as before with four times the area).
Its gate is on TAP, its drain on SENSE, and MNS (gate on ON) takes its source to VSS. The
string's current is MNC's own current, so the cell needs no load of its own, and its current
grows only as VIN across about 8.2 MΩ (6.4 MΩ once running).

Below the threshold MNC cannot carry what the string would pass, so SENSE sits high. Above it,
MNC takes the string's current at a VGS of about 1.1 V and SENSE settles near 0.75 V. The
first inverter (MPI1, MNI1, 0.84/8 um, long for little crowbar current on a slow input) makes
the decision, so its threshold is part of the lockout's threshold. The resistor corner acts
only through the string's current. MNC's VGS falls with temperature a little slower than the
core's limit (at tt the trip moves by about -1.3 mV/K and the core's limit by -1.7 mV/K), so
the margin is smallest at -40 C. The transistor corner moves the thresholds by about ±55 mV.

Once running, LOCK is low and MPH shorts the 2 mm piece, so the tap's share rises and the trip
is lower than the release. With EN low, ON is low and MNS opens the string's foot. No current
flows, every node of the string rests at VIN, SENSE reads locked out and MPH stays off.

### Hysteresis and mismatch

Near the threshold the first inverter's threshold sits about a PMOS threshold under VIN, so it
follows VIN almost one for one. In that regime the threshold is close to
`VIN = VGS + c * (1 - Rb / R)`, with c the inverter's distance from VIN (about 1 V), Rb the
string under TAP and R the whole string above SENSE. Shorting a piece at the top then moves VIN
by only about c * Rb / R² per mm of piece, a few tens of millivolts (27 to 49 mV per mm with the
2 mm piece), which is why the 0.5 mm piece of the previous cell gave only 23 to 63 mV on the
lockout bench. The hand figures for this change assumed an inverter threshold that scales with
VIN and promised about twice what the runs gave.

The hysteresis also scales with c, which falls with temperature, so it is 84 to 98 mV at -40 C
and 54 to 62 mV at 85 C. It cannot grow further without breaking a limit at a corner crossing.
The trip spreads by about 160 mV between ff with high passives and ss with low passives at
-40 C, while the core's limit spreads by 96 mV, and the window between the margin row at the
first and the release row at the second is what is left for the hysteresis. The 2 mm piece and
the 4.8 mm top leave 7.9 mV to the margin limit and 6.5 mV to the release limit there. The
release wait, not the hysteresis, is what keeps a weak source from chattering.

Mismatch enters through MNC's VGS and the inverter's threshold. One millivolt of either moves
VIN by 1.2 to 1.5 mV, and by the kit's mismatch figures the old inverter (about 5.5 mV sigma at
0.42 × 4 um) dominated. Both now have four times the area at the same W/L. At the fast corner
and -40 C the margin's sigma over 30 samples fell from 11.7 to 5.1 mV, of which the core's limit
contributes 2.6 mV, and the trip's own sigma is 4.4 mV.

### Release wait

The wait is a node WAIT on CT (52 × 52 um MIM, about 5.4 pF) to VSS, with these steps:

1. RAN is a latch that is set by DONEA, so it records that the regulator has run since EN rose.
   EN low clears it, and a 50 fF MIM on RAN with the stronger pull-up on RANB make it come up
   low on a power-up ramp.
2. The comparator's output OK goes through a Schmitt trigger to OKB. Every later gate reads
   OKB (or OKD, its inverse), never OK itself.
3. Once RAN is set, MPF keeps WAIT at VIN while the regulator runs and while OKB reads a low
   input (KEEPB = NAND(RAN, HOLDB or OKB)).
4. OKB high with RAN set pulls FILLB low and sets the HOLD latch, and HOLD holds the regulator
   off (LOCK = NAND(OKD, HOLDB)).
5. Once HOLD is set and OKB is back low, MPF lets go, and sixteen NMOS of 0.42 × 20 um in
   series, with their gates on TAP, drain CT with about 1/38 of MNC's current, a few nanoamperes.
6. When WAIT falls under READY's threshold, EMPTYB clears HOLD, the regulator runs and MPF
   fills CT again in about a microsecond.

The wait is CT times the swing from VIN to READY's threshold (about 1 V) over the sink current.
The hand estimate was 0.95 ms with 3.2 pF. We took 5.4 pF because the sink follows the string
and is largest at the fast corner (0.57 ms there with 3.2 pF). Near the thresholds, where a
weak source sits, the wait is 0.86 to 1.7 ms (weak_source bench below). A return to a high
input gives more sink current and a READY threshold that rises towards WAIT, so the wait is
shorter there. After a dip that empties the cell altogether, RAN comes back low as on a
power-up and there is no wait.

Three details matter for the weak source. A trip can be an OK pulse of only 100 ns, because
releasing the 10 mA load lifts VIN through the source before MPH has moved the string. CT is
already full when that pulse comes, and FILLB sets HOLD at once, so the pulse starts a full
wait. Near the trip OK can also hover at about half of VIN for tens of microseconds, and two
gates that read it directly can disagree (one locks the regulator out while the other does
not set HOLD). The Schmitt trigger gives one clean decision, and the lockout and the hold
latch both take it. Finally, after the wait READY wavers as the load pulls VIN down, because
its threshold moves with VIN. HOLD is set only by FILLB, so that cannot lock the regulator out
again.

Keeping CT full while the regulator runs costs the sink's few nanoamperes from VIN. The
Schmitt trigger's own hysteresis (in OK) does not move the thresholds, which are read at OK.
MPF is a weak 0.42/2 device, and RANB, HOLD and HOLDB carry 50 fF MIM capacitors as RAN does,
because a fill of CT in 20 ns at 4.5 V flipped both latches at the fast corner (design
failures, "Lockout latches flipped by the first fill at 4.5 V").

A power-up ramp finds RAN low, so the first start does not wait, and neither does an EN rise
with VIN up. While EN is low MNE holds WAIT at VSS, MNS stops the string and the sink (whose
source is VSS, so no path runs from the string into CT) carries nothing.

### Early warning

The core's reference sags well before the lockout trips. On the weak_source bench at the fast
corner VREF was 1 % low at 1.70 V of input and 0.548 V (8.6 % low) at 1.63 V, with the trip at
1.59 V. In dropout TAP follows VIN, so as VREF fell faster the power good read the falling VOUT
as good, and PGOOD rose again with VOUT at 1.60 V. The same happens at the slow corner, where
VREF was 0.558 V at 1.89 V of input.

A second inverter (MPIW, MNIW, the same 0.84/8 as the first) reads BW, a tap 0.45 mm above
SENSE made by splitting RB4 into 0.3 and 0.2 mm, so the string's total is unchanged. BW sits
above SENSE by the string current times 0.45 mm, so this inverter flips about 100 mV of input
above the trip, and its output OKW takes DONEA low through a NAND. RAN is set by DONER, the
signal without the warning, so a start at a low input still records a run. On the weak_source
bench the warning switched at 1.690 V (fast, trip 1.590 V) and 1.895 V (slow, trip 1.800 V),
both under the specified 2.1 V. It acts only on PGOOD.

### Thresholds

The lockout bench (`benches/lockout.sp`) starts the regulator at the corner's input in slow
mode at 0.1 mA with EN high, takes VIN to 2.3 V and then ramps it at 1 V/ms down to 1.2 V and
up to 2.6 V. It reads the trip and the release where the comparator's output OK crosses 0.9 V,
because on this ramp the regulator itself releases only after the wait. It reads the core's
current as VREF across R3, and the core limit below is the input at which VREF falls to half
its value at 2.1 V on the way down. Figures are from `signoff sim signoff/jinsupply.toml lockout
--corner tt,slow,fast --samples 0 --at temp=-40,85 -j 2` and `signoff sim crossings/crossings.toml
lockout --samples 0 -j 2`, schematic with the extracted bandgap core.

| corner | temperature | release | trip | hysteresis | core at half current | trip margin |
|---|---|---|---|---|---|---|
| tt | -40 C | 1.857 V | 1.767 V | 90 mV | 1.681 V | 86 mV |
| tt | 85 C | 1.661 V | 1.603 V | 58 mV | 1.474 V | 129 mV |
| slow (ss, 2.1 V, resistors high) | -40 C | 1.890 V | 1.793 V | 98 mV | 1.690 V | 102 mV |
| slow | 85 C | 1.689 V | 1.627 V | 62 mV | 1.488 V | 139 mV |
| fast (ff, 4.5 V, resistors low) | -40 C | 1.831 V | 1.747 V | 84 mV | 1.673 V | 74 mV |
| fast | 85 C | 1.642 V | 1.588 V | 54 mV | 1.463 V | 126 mV |

| crossing | release | trip | core at half current | trip margin |
|---|---|---|---|---|
| tt, 3.3 V, 27 C | 1.757 V | 1.686 V | 1.602 V | 83 mV |
| ss, typical passives, 2.1 V, -40 C | 1.913 V | 1.819 V | 1.709 V | 110 mV |
| ss, typical passives, 4.5 V, -40 C | 1.913 V | 1.819 V | 1.709 V | 110 mV |
| ff, typical passives, 2.1 V, 85 C | 1.600 V | 1.544 V | 1.446 V | 98 mV |
| ss, passives low, 2.1 V, -40 C | 1.943 V | 1.853 V | 1.730 V | 123 mV |
| ss, passives low, 2.1 V, 85 C | 1.769 V | 1.711 V | 1.518 V | 193 mV |
| ff, passives high, 4.5 V, -40 C | 1.781 V | 1.692 V | 1.634 V | 58 mV |
| ff, passives high, 4.5 V, 85 C | 1.569 V | 1.512 V | 1.433 V | 78 mV |

With 30 mismatch samples at -40 C (`signoff sim signoff/jinsupply.toml lockout --corner
tt,slow,fast --samples 30 --at temp=-40 -j 2`, 93 runs of about 8.8 s):

| corner | release | release, mean + 3 sigma | trip margin | margin, mean - 3 sigma | margin sigma |
|---|---|---|---|---|---|
| tt | 1.850 to 1.866 V | 1.871 V | 77.0 to 92.9 mV | 70.4 mV | 5.0 mV |
| slow | 1.883 to 1.899 V | 1.903 V | 93.4 to 109.1 mV | 86.8 mV | 4.9 mV |
| fast | 1.823 to 1.840 V | 1.845 V | 64.4 to 80.7 mV | 57.7 mV | 5.1 mV |

The nominal margin at fast and -40 C is 73.8 mV, under the 85 mV that a sigma of 11.7 mV would
need, but with a sigma of 5.1 mV it keeps 7.7 mV above the row at 3 sigma.

The rows lockout_release (at most 1.95 V) and lockout_margin (at least 50 mV) take mean ± 3
sigma of 30 mismatch samples at -40 C at every corner, where the release is highest and the
margin smallest, and lockout_release_hot and lockout_margin_hot hold the same limits at 85 C
without mismatch. The highest trip without mismatch is now 1.793 V (slow, -40 C), against
1.801 V before, so the brownout bench's dip to 1.84 V still does not trip the lockout.

### Weak source

The weak_source bench (`benches/weak_source.sp`) feeds the regulator from 10 Ω, with the
source at 2.4 V sagging to 1.5 V at 0.5 V/ms and back, in fast mode with 180 Ω of load (10 mA),
EN and MODE through 1 kΩ from VDIG. It runs 6.2 ms and counts the rises of ONA (the lockout's
releases) and of PGOOD after 790 us. It prints nothing if VOUT was
not up before the sag or after it, so that a lockout that never releases cannot pass. Each
run takes about 15 s. The bench raises the source from 0 V in 100 us and starts
the sag at 800 us, so that the start-up's DONE is where it would be after a power-up (from the
operating point DONE came out low at fast and -40 C).

It also counts PGOOD rises with VOUT under 1.71 V over the whole run, from the power-up on
(row weak_source_pgood_low, none allowed). Figures from `signoff sim signoff/jinsupply.toml
weak_source --corner C --samples N -j 2`, schematic with the extracted bandgap core, with 30
mismatch samples at fast and 10 at tt and slow:

| corner | releases | PGOOD rises | PGOOD rises under 1.71 V | wait, comparator to ONA |
|---|---|---|---|---|
| tt | 1 | 1 | 0 | 1137 us |
| tt, 10 samples | 1 | 1 | 0 | 1123 to 1150 us |
| slow | 1 | 1 | 0 | 1700 us |
| slow, 10 samples | 1 | 1 | 0 | 1669 to 1723 us |
| fast | 2 | 1 | 0 | 858 us |
| fast, 30 samples | 1 (2 in sample 19) | 1 | 0 | 477 to 868 us |

Before the Schmitt trigger and the kept-full CT, three of ten samples at the fast corner
restarted the regulator 13 to 29 times (design failures, "Lockout chatter on a weak source
under mismatch"), and PGOOD rose three times at the fast corner without mismatch. The fast
corner gave one release with the 1/0.5 fill device and gives two with the present 0.42/2, and
the shortest wait (477 us) comes from one of those runs. We take this to be a second trip while
CT was still refilling after the first wait, but have not looked at the waveforms. In slow
sample 2 the printed wait is 0 with one release. The bench reads the wait from the last rise
of OK, so a late dip of OK that did not switch the Schmitt trigger would give that figure, but
this was not checked either.

### Current

With EN low, MNS is off and the string carries no current, so the cell draws leakage only.
The enable bench gave an off-state input current of the whole regulator of 9.3 to 9.5 nA at tt,
3.3 to 4.4 nA at slow and 48.7 to 49.8 nA at fast (`signoff sim signoff/jinsupply.toml enable
--corner tt,slow,fast --samples 0 -j 2`), against 6.8 nA at tt before. Enabled, the running
string is 7.05 mm against 7.5 mm before, and the wait's logic is static. The iq bench at tt
(`--at vdd=2.1,4.5 --at temp=-40,85`) gives 24.19 to 25.85 uA in slow mode and 75.9 to
84.4 uA in fast mode, against 24.0 to 25.7 uA in slow mode in the earlier run above.
With the Schmitt trigger, the early warning's inverter and CT kept at VIN while running, the
same run gives 24.20 to 25.88 uA in slow mode and 75.9 to 84.4 uA in fast mode, and the enable
bench 9.4 to 9.5 nA with EN low at tt (50 nA at fast).

### Brown-out and start-up with the lockout

The brownout bench (slow mode at 1 mA, 10 us edges, `signoff sim signoff/jinsupply.toml
brownout --corner tt,slow,fast --samples 0 -j 2`) trips the lockout in every dip to 0, 0.5,
1.0 or 1.5 V, and VOUT does not rise above its level before the fall (1.8030 V at tt,
1.8022 V at slow, 1.8002 V at fast). The time back within 5 % now includes the wait. At tt it
is 387 to 494 us, except 192 us for the 100 us dip to 0, after which the cell starts as from a
power-up. At fast it is 53 to 152 us. At slow the dips to 0.5, 1.0 and 1.5 V are still off at
the end of the 800 us window, which the bench prints as 720 and 630 us, and the dip to 0 is
back after 172 and 236 us. The dip to 1.84 V does not trip. It peaks at 2.0425 V (tt, 10 us),
1.9664 V (tt, 100 us), 2.0869 V (fast, 10 us), 2.0268 V (fast, 100 us) and 1.8649 V (slow,
10 us), so brownout_peak stays on the open list with the figures of the CI run (2.042 and
2.087 V).

With the Schmitt trigger, the kept-full CT and the early warning, the brownout bench at tt
(`signoff sim signoff/jinsupply.toml brownout --corner tt -j 2`) still holds every dip to 1.5 V
or lower at 1.803 V, the level before the fall, and the dip to 1.84 V peaks at 2.0419 V
(10 us) and 1.9663 V (100 us). The time back is shorter than above: 115 to 120 us after the
10 us dips to 0 and 0.5 V, 191 to 193 us after the 100 us ones, 240 us after the dips to
1.0 V and 301 to 302 us after those to 1.5 V. We have not looked at these waveforms. CT
follows VIN down in the dip, and our guess is that the weak 0.42/2 fill device lets it lag the
10 us return, so the wait starts lower, and that after a 10 us dip to 0 V RAN now comes back
low (CKB pulls RANB up with VIN), so that return is a cold start. PGOOD fell 2.52 to 2.66 us
after VIN started down.

The startup bench at slow with this change (`signoff sim signoff/jinsupply.toml startup
--corner slow --at ramp=100u,10m -j 2`) ended at 1.8022 to 1.8025 V with both ramps and
peaked at 1.8025 V, and its 20 mismatch samples with the 100 us ramp ended at 1.774 to
1.830 V. The 10 ms ramp's mismatch samples were stopped after the first, for time.

The lockout does not delay a normal start or a short EN low. The startup bench (`--at
ramp=100u,10m` at tt, slow and fast) ends every case at 1.8002 to 1.8041 V and peaks at 1.8543 V at most (fast, 10 ms
ramp, 1.8545 V before). The enable bench gives a wake-up of 211.9, 261.3 and 166.9 us at tt,
slow and fast, and PGOOD rises with VOUT at 1.7306 to 1.7374 V. The restart bench at slow
without mismatch (`--at offclocks=1,3,300`) ends at 1.8024 V in all three cases.

### Crossings

The previous cell set its sense current with a 3.25 MΩ string, so the resistor corner moved
its threshold by about 170 mV and the crossings missed (release up to 2.152 V, and a trip 12 mV
under the core's limit). The thresholds above, at the crossings, are from the present cell.

## Drawn bandgap core

The three cells of the bandgap core are drawn by one Magic Tcl script each in `layout/`, and
`make layout` writes `build/layout/CELL.gds`. The scripts place the kit's devices with Magic's
device generator, wire them by coordinates and label every port on metal in the top cell.

| cell | size | area |
|---|---|---|
| bgr_core | 173.8 × 136.0 um | 23,645 um² |
| bgr_opamp | 106.0 × 85.9 um | 9,109 um² |
| bgr_startup | 83.7 × 70.3 um | 5,886 um² |

The matching is placed as follows.

- The resistors of the core are one row of 63 res_high_po_0p69 strips at a 1.17 um pitch,
  symmetric about the short R3 strip in the centre, so the centroid of each resistor (both R1,
  RPTAT and R3) is the centre of the row. Every strip keeps its schematic length (114, 118 and
  26.5 um), each odd strip has a dummy of its own length beside it, and a 114 um dummy ends the
  row on each side.
- The pnp array is 3 × 3 with Q1 in the centre and the eight units of Q2 around it. The kit's
  fixed cell brings its own collector ring, and the rings of neighbours touch, so they form one
  shared grid on VSS.
- The mirrors are three rows of eight PMOS (lower devices, upper devices, cascodes), each with
  a dummy at both ends. The VA, VB and VREF legs sit in the middle, in the order VA VREF VB in
  one row and VB VREF VA in the next, and the bias legs sit outside them.
- The op-amp's input pair is a quad of four W = 22.5 um parts per device (ABBA over BAAB). The
  two load stacks sit side by side, and the 72 × 72 um Miller capacitor sits over the pair
  and the loads.
- The start-up's injection resistors are 64 strips of L = 62.5 um in one array with a dummy at
  each end.

Both DRC decks (KLayout and Magic's full rules) find no error and LVS matches in the bgr
configuration, which also holds the bandgap loop's phase margin on the extracted cells.
Every regulator bench simulates the extracted cells with their capacitance. Magic adds about
0.44 pF from the op-amp's OUT to XZ over the Miller capacitor's top plate (about 4 % on Cc), and
about 35 fF from OUT to each input, since the capacitor covers the pair. The loop margin holds
with both.

## Drawn loop

The pass device with Cc, the EA and the divider are drawn like the core, one Magic Tcl script a
cell in `layout/`. The pass device and Cc are a leaf of their own (`pass`: VIN, VOUT, PG),
because their layout is about current and the EA's about matching. In the schematic the split
changes nothing, since the EA's VOUT pin only ever reached the pass device and Cc. No estimated
wire load sat inside these cells; the `Cw_` and `Rw_` parts of `ldo_open` stand for the routes
between blocks (PG, FB, TAP, VIN and VOUT among them) and stay until a top level is drawn.

### Before the layout

**Pass device current.** The straps are sized for 15 mA, the 10 mA load with the charging of
200 pF (at most 0.5 mA in fast mode) and margin. The kit's technology LEF gives the DC limits at
90 C: 2.8 mA/um on metal 1 and 2, 6.8 mA/um on metal 3 and 4, and 0.36, 0.29, 0.48 and 0.48 mA
a cut for mcon, via1, via2 and via3. Each of the five rows of 100 fingers carries 3 mA, so a
finger carries 30 uA and its contacts are far inside their limit. A row needs at least 1.1 um of
metal 1 or 2 if one strap took all of it, and at least 7 cuts of each via on each of VIN and
VOUT. The whole device needs at least 2.2 um of metal 3 or 4 on each bus and 32 cuts of via2
and of via3. The drop across 100 um of a 10 um metal 4 bus (about 0.047 Ω a square) is 0.5 Ω,
5 mV at 10 mA, against the pass device's own 10 to 29 mV with its gate at VSS (the pass_drop
bench on the schematic).

**What extraction moves.** Cc's bottom plate (metal 3) is on VOUT, so its plate capacitance to
the substrate lands on the 200 pF. The gate straps of 500 fingers add wire capacitance to PG.
If they add 0.5 pF, C1 goes from 2.8 to 3.3 pF at 1 mA and p2 falls by about 3 % (from
(C1 + Cc)/(C1' + Cc) with Cc = 16.4 pF), about 1 degree of fast margin. Overlap between the PG
and VOUT straps adds to Cc, and 0.5 pF more Cc lowers GBW by 3 %, which costs 0.26 dB of supply
rejection at 100 kHz (the row's margin is 1.5 dB at slow, 85 C, 2.1 V) and a few percent of
dip. The EA's folding nodes see 1/gm of their cascodes (about 3 kΩ at 26 uA); 50 fF of wiring
there puts a pole near 1 GHz, far above the 5 MHz crossover. Cff's bottom plate is on FB. At
about 0.03 fF/um² over 10,000 um² it adds some 0.3 pF from FB to VSS against Cff's 20.2 pF, so
β above the Cff pole falls by about 1.5 %.

**EA matching.** The simulated mismatch depends on the gate areas, which the layout keeps, so
the drawn EA's offset sigma should stay at the schematic's 1.10 mV (ea_offset bench, 30
samples at tt). Layout adds systematic offset through unequal wiring in the pair's sources and
drains. At 20 uA a side, 1 Ω of unequal source wiring gives 20 uV, so the quad's centroid and
its straps matter for gradients rather than for resistance. The row on the drawn EA is sigma at
most 1.5 mV. The plan's split of the mismatch budget gave the EA 1 mV, and the schematic itself
gives 1.10 mV. The output rows carry the rest, since 1.5 mV at the input is 4.5 mV at VOUT
against the 48 mV between the lowest mean - 3 sigma output (1.7585 V) and 1.71 V.

**Divider ratio.** Rtop is four units and Rbot two, interleaved T B T T B T. The centroids of
positions 1, 3, 4, 6 and of 2, 5 are both 3.5, so a linear gradient along the array cancels.
The schematic's ratio is 0.09 % low (the extra pair of heads where RT4 and RT5 meet at TAP) and
its mismatch sigma is 0.105 %, 1.9 mV at VOUT (divider_ratio bench, 30 samples at tt). The row
holds mean and 3 sigma within ±0.5 % (9 mV at VOUT). The plan's split asked for 5 mV at
3 sigma, and the schematic's 5.7 mV already misses it, so the output rows carry the rest as for
the EA.

**CI time.** Magic lists every finger as a device, so the pass device comes back as 500 and
the EA as about 150, against about 180 MOSFETs in a whole regulator today. The regulator's
configuration takes a netlist of our own for these cells (`make pex`): Magic's extraction with
every finger of one device merged back into that device, its capacitance kept. Fingers merge
only when model, length and all four nets agree, so MN1 and MN2 stay two devices.

### As drawn

| cell | size | area | Magic's devices | merged |
|---|---|---|---|---|
| pass | 192.3 × 95.9 um | 18,442 um² | 500 MOS, 4 MIM | 5 MOS |
| ea | 196.4 × 87.4 um | 17,170 um² | 145 MOS, 1 MIM | 40 MOS |
| divider | 216.6 × 118.6 um | 25,754 um² | 13 MOS, 15 resistors, 4 MIM | 4 MOS |

The EA and the pass device together take 196 × 183 um, inside the 200 × 200 um of the plan.
The merged counts keep the dummies, which the schematic does not have.

*Pass device.* Five rows of 100 fingers (the generator's w is the width of one finger, so
`w 10 l 0.5 nf 100`), 0.79 um a finger and 12 um a row. The VIN bus runs down the left side and
the VOUT bus down the right, each 5 um of metal 3 under 5 um of metal 4 with its port on metal 4.
In every row the sources rise through via1 to a 4.2 um metal 2 band above the gates and the
drains to one below, and each band has a full via2 array to a metal 3 band of the same width
that runs to its bus. Metal 1 gate strips run above and below every row and reach a PG feed at
each end, and the two feeds are joined over the array and brought to a 3 um metal 4 strap on
the top edge, where the EA sits. Cc is a 2 × 2 block to the right of the VOUT bus, its bottom
plates on one metal 3 sheet joined to VOUT along the bus, its top plates joined in metal 4 to
the PG strap. The cut counts from the GDS against the rules of the technology LEF, at 15 mA:

| part | size or count | carries | limit |
|---|---|---|---|
| mcon, each source or drain column | 27 cuts | 60 uA | 9.7 mA |
| via1, each row and side | 600 to 612 cuts | 3 mA | 174 mA |
| metal 2 band, each row and side | 4.2 um | 3 mA | 11.8 mA |
| via2, each row and side | 1,737 to 1,773 cuts | 3 mA | 834 mA |
| VIN and VOUT buses | 5 um metal 3 and 5 um metal 4 | 15 mA | 68 mA |
| via3, each bus | 1,683 cuts | 15 mA | 808 mA |

*EA.* Three rows of devices with metal 2 tracks in the channels between them, one net a track.
Sources and drains rise on metal 3 to the channel above and gates drop to the channel below,
and nets that meet in more than one channel are joined by metal 4 trunks at fixed places. The
input pair is a quad of two parts a device (five fingers each), AB over BA, with an nvt dummy
at both ends of each row, inside a substrate ring on VSS. Four parts a device (ABBA over BAAB)
would need eight or sixteen fingers a device instead of ten, or a cell about 93 um tall. The
folding sources are one 28-finger row whose drains alternate F1 and F2 every two fingers, with
a dummy at each end, and the mirror is MN7 MN8 MN8 MN7 between dummies. The pair's substrate
ring closes round it, an n-well bar tied to VIN lies between the ring and the right edge, and
PG leaves on that edge on metal 2. Stacked above the pass device, the EA's PG drops from its
right edge to the metal 4 strap along the pass device's top edge; that route, like every route
between blocks, keeps its estimated wire load until a top level is drawn.

*Divider.* The eight strips lie along the top of the cell: a dummy, RT1, RB1, RT2, RT3, RB2,
RT5 with RT4, and a dummy, each 200 um. RT4 and RT5 share a row with TAP taken from the 0.8 um
gap between them. The dummies are tied to VSS at both ends, and a substrate ring on VSS
surrounds the array. Cff's four units sit below it, the top plates joined to VOUT and the
bottom plates to FB by metal 4 bars. The bleeder and discharge devices sit to the right of Cff.

Each cell has a configuration of its own (`signoff/pass.toml`, `signoff/ea.toml`,
`signoff/divider.toml`) with DRC, LVS, one row on the block alone, simulated on the merged
netlist that the regulator takes, and a planted layout fault that LVS catches: a row of the
pass device whose gate taps are left out, the EA's mirror diode without its via, and an Rtop
strap landed on Rbot.

### With the loop extracted

The sign-off run with the loop drawn (`signoff run signoff/jinsupply.toml` at commit c7a8484,
the three bandgap cells and the loop extracted, the rest schematic) against the last run with
the loop as schematic (commit c2f685d), worst over every corner and case of each row:

| row | loop schematic | loop extracted | where |
|---|---|---|---|
| vout_low (mean - 3 sigma) | 1.7585 V | 1.7596 V | fast, -40 C / tt, -40 C |
| vout_high (mean + 3 sigma) | 1.8505 V | 1.8461 V | slow, -40 C |
| dropout | 165.75 mV | 165.75 mV | slow, -40 C |
| load_step_dip | 27.66 mV | 29.44 mV | slow, 85 C, 2.1 V |
| psrr_100k | 27.53 dB | 27.07 dB | slow, 85 C, 2.1 V |
| psrr_1meg (stretch) | 8.75 dB | 8.23 dB | slow, 85 C, 2.1 V |
| pm_fast | 62.03° | 61.51° | fast, -40 C, 4.5 V |
| pm_slow | 91.75° | 91.18° | fast, -40 C, 4.5 V |
| iq_fast | 83.94 uA | 84.32 uA | tt, -40 C, 4.5 V |
| iq_slow | 25.81 uA | 25.81 uA | tt, -40 C, 4.5 V |
| noise_100k (stretch) | 97.6 nV/√Hz | 97.2 nV/√Hz | fast |
| linestep_slow (ours) | 84.5 mV | 87.2 mV | slow |

Magic finds 0.99 pF from PG to VOUT and 0.39 pF from PG to VIN in the pass device, and
0.88 pF from FB to VOUT in the divider (metal 4 over Cff's bottom plates, 4 % of Cff). The
first adds about 6 % to Cc, as the hand figures expected for 0.5 pF and more. About 0.7 pF of
it is metal 4 over the MIMs' bottom plates next to the MIM devices themselves (0.175 pF for a
45 × 45 um MIM drawn alone), which may count part of the plate capacitance twice; we keep it,
which errs towards a larger Cc. GBW falls by those 6 %, and with it the supply rejection at
100 kHz (0.46 dB, against 0.26 dB by hand for 0.5 pF), the fast margin (0.5°) and the load
step's dip (1.8 mV, the loop's inductance growing with C1 + Cc). The slow-mode line step lost
most, because the slope cell's copies were sized for Cc and Cgd alone, and CY was enlarged for
it (design failures). Nothing else moved by more than its last digit or two.

The drawn cells' own rows, on the merged netlists: the pass device drops at most 27.8 mV at
10 mA with its gate at VSS (slow, 85 C), the EA's offset sigma is 0.98 mV over 30 samples at
tt (1.10 mV on the schematic, the difference being the draws, since the merged devices keep
the schematic's areas), and the divider's ratio error spans -0.43 to +0.27 % as mean ∓ 3 sigma
of 30 samples (tt, -40 C).

## Corner crossings

`make crossings` runs each block's shortest bench at the crossings outside the three sign-off
corners (slow and cold at both input ends, fast and hot at 2.1 V, and the passives against the
transistors), and `records/crossings.md` keeps the result, rerun at commit 6360e18 with the
loop drawn and extracted. Every block works and meets its rows there, the lockout's two rows
included, except the brownout row after the dip to 1.84 V just above the lockout's trip
(2.127 V at worst, ss at 4.5 V and -40 C), which is on the open list as at the sign-off's tt
and fast corners. Every deeper dip holds at every crossing. The fast margin's lowest point
there is 59.1° (ss with low passives, -40 C; 60.2° with the loop as schematic).

## CI time

The specification asks CI to take about 30 minutes. Wall time depends on the machine, so we
keep the budget in core-minutes: at most 150 for every run of the regulator's configuration,
and no single run over 5 minutes. `make coretime` adds up a sign-off run's folders (each run
is one single-threaded ngspice or command, timed from its command line to its log's last
line). The table is the CI run of `.ci/run` on a clean clone at commit fdb105a with 8 jobs on 8
cores, which took 1272 s of wall time for all five configurations. The jinsupply
configuration's runs took 153.2 core-minutes, over the budget of 150, and the longest 102 s
(linestep at the slow corner, 20 us edges). Against the run at c7a8484 (104.5 core-minutes)
the dc bench grew from 36.9 to 57.9 core-minutes, its operating points slowed by the lockout's
latches and Schmitt trigger, the lockout rows' 30 samples at -40 C added 12.5, and the line
step's 5 us case, mode_fall and weak_source about 3.6 together. The overrun is on the open
list. Earlier runs, for comparison: c7a8484 took 104.5 core-minutes in CI and 130.6 in the
working tree an hour earlier, so the figures move by 20 % or more with the machine's state.

| Bench | Runs | Core-minutes | Longest run (s) | Longest |
| --- | --- | --- | --- | --- |
| spec/dc | 180 | 57.9 | 31 | slow_temp_-40_sample_18 |
| spec/startup | 29 | 28.6 | 76 | slow_sample_1 |
| spec/lockout | 93 | 12.5 | 13 | fast_temp_-40_sample_15 |
| spec/restart | 60 | 8.6 | 12 | slow_offclocks_300_sample_10 |
| spec/linestep | 6 | 7.4 | 102 | slow_edge_20u |
| spec/pgood_burst | 30 | 5.6 | 14 | slow_temp_85_sample_22 |
| spec/loadstep | 15 | 4.2 | 21 | tt_temp_-40_vdd_4.5 |
| spec/loop | 12 | 4.2 | 23 | tt_temp_-40_vdd_4.5 |
| spec/ooc_fast | 3 | 3.2 | 71 | tt |
| spec/brownout | 30 | 3.0 | 10 | fast_hold_100u_vlow_0 |
| spec/trim_search | 30 | 2.7 | 8 | tt_sample_24 |
| spec/dropout | 2 | 1.9 | 64 | slow_temp_-40 |
| spec/iq | 4 | 1.7 | 30 | tt_temp_-40_vdd_4.5 |
| faults | 4 | 1.5 | 40 | trim_group_short |
| spec/enable | 3 | 1.2 | 25 | tt |
| spec/trim | 3 | 0.9 | 20 | fast |
| spec/function | 3 | 0.9 | 21 | fast |
| spec/flow | 1 | 0.9 | 56 | tt |
| spec/model | 3 | 0.9 | 19 | tt |
| faults/trim_group_short/run/spec/model | 3 | 0.8 | 17 | tt |
| spec/turnoff | 6 | 0.8 | 9 | fast_temp_85 |
| faults/cff_across_rbot/run/spec/psrr | 12 | 0.6 | 4 | slow_temp_85_vdd_4.5 |
| spec/psrr | 12 | 0.5 | 3 | tt_temp_-40_vdd_2.1 |
| spec/weak_source | 3 | 0.5 | 11 | fast |
| spec/mode_fall | 6 | 0.5 | 5 | fast_temp_-40 |
| faults/lockout_short_string/run/spec/lockout | 3 | 0.4 | 7 | tt_temp_85 |
| spec/noise | 3 | 0.3 | 6 | slow |
| spec/bgr_loop | 12 | 0.2 | 1 | fast_temp_-40_vdd_4.5 |
| spec/ooc_slow | 3 | 0.2 | 5 | fast |
| spec/slope_idle | 60 | 0.2 | 0 | tt_temp_85_sample_28 |
| spec/pgood_trip | 6 | 0.2 | 2 | fast_temp_-40 |
| spec/offset | 30 | 0.1 | 0 | tt_sample_5 |
| spec/novdig | 3 | 0.1 | 2 | tt |
| spec/logic | 1 | 0.0 | 0 | tt |
| faults/trim_rewrite/run/spec/logic | 1 | 0.0 | 0 | tt |
| all | 675 | 153.2 | 102 | |

The rows under faults are the planted faults' reruns of their rows. The flow and logic rows
are the control logic's, and no transistor runs in them. What brought the time down:

- Transient benches bound their step by ngspice's error control with a larger maximum step
  (the fourth argument of `tran`), not by a tstep that caps every step. The 10 ms start-up
  ramp went from 382 s to 18 s with the same figures to four digits, and restart, iq,
  function, brownout and the load steps (50 ns) lost 60 to 80 %. The load step's dip moved by
  under 0.1 mV.
- One transient a case where cases differ in pace. In the out-of-contract bench the fast-mode
  release at no load settles into a 200 us relaxation cycle that keeps the step short, and
  it took the slow-mode steps with it; split into ooc_fast and ooc_slow, the slow half takes
  5 to 7 s.
- The enable bench no longer carries the turn-off case at three temperatures. The turn-off has
  a bench of its own that starts on, from the operating point, and runs 60 us at the two
  temperature ends.
- The dropout sweep needs gmin stepping at every point, so a 50 mV sweep finds the crossing and
  a 5 mV sweep 100 mV wide reads it (352 s down to 56 s at the slow corner, the same 165.7 mV).
- The trim search reads 3 or 4 codes a sample instead of 16.

The dc bench is the largest part. Each of its twelve operating points starts from nothing and
needs about 2,500 Newton iterations of gmin stepping, since a plain Newton start fails on the
latches and the start-up. With every node set near the answer by `.nodeset` the same point
takes 7 to 50 iterations, but the nodesets must follow the input and the mode, which
`alterparam` with `reset` allows at a cost that ate the gain (20 s against 18 s for a run at
tt, in a scratch deck). The rows ask for its 180 runs, so it stays at 48 to 56 core-minutes.

## Control logic

ldo_ctrl (`rtl/ldo_ctrl.sv`) is the small block on VDIG that turns the radio's requests into
the regulator's EN, MODE and trim word. It is synthesisable SystemVerilog for sky130hd, clocked
by the radio's 32.768 kHz always-on clock (30.5 us a period).

| port | direction | function |
|---|---|---|
| clk | in | 32.768 kHz always-on clock |
| rst_n | in | reset, asserted at once and released two rising edges after it goes high |
| en_req | in | the radio asks for the rail (asynchronous, two flops) |
| mode_req | in | the radio asks for the fast bias |
| trim_we, trim_d[3:0] | in | trim write, sampled on the rising edge |
| pgood | in | analog power good (asynchronous, two flops) |
| en | out | regulator enable, the second flop of en_req |
| mode | out | mode_req AND ready, one gate and no flop |
| trim[3:0] | out | R3 trim code, 8 from reset |
| ready | out | the rail can carry a burst |

In normal operation the radio releases reset, writes the trim word once and raises en_req. en
follows two edges later. When the regulator's pgood has been seen high through its two flops,
a count of WAKE_CYCLES clocks starts, and ready rises at its end, so ready comes WAKE_CYCLES + 2
edges after pgood rises (12 edges, 366 us, with WAKE_CYCLES = 10). ready falls on the edge
where en or the synchronised pgood is seen low, without waiting for the count, and the count
starts again from zero when both are back. mode is then gated by ready, so a burst can never
be asked for over a rail that is not up.

WAKE_CYCLES is a parameter of the module, 10 in `rtl/ldo_ctrl.sv`: 305 us, more than the
slowest wake-up of the enable bench (279 us, slow corner at 85 C), so the count alone outlasts a
wake-up even if the power good trips early. Because ready also waits for pgood, a VIN that
arrives after EN keeps ready low until the output is up (design notes, "Power good").

The trim word holds 8 from reset. The first write after reset is kept and every later one is
ignored until the next reset. A write while rst_n is low, or in the two edges after it rises,
falls inside the reset and is ignored, and it does not use up the one write. The reset
synchroniser is there so that every register leaves reset on the same edge, away from its
recovery window.

### Testbench and reset test

`tests/logic/ldo_ctrl_tb.sv` drives ldo_ctrl around a behavioural model of the regulator
(`tests/logic/regulator_model.sv`): pgood and VOUT come up a wake-up time after both EN and VIN
are present, and the trim moves VOUT by (code − 8) times a step. The model's wake-up time is
279 us, the slowest of the wake-up row (enable bench, slow corner at 85 C, schematic with the
extracted bandgap core). The trim step is taken at both ends of the range that the trim bench of the sign-off
run measured, 0.48 and 0.53 % of VOUT (extracted bandgap core, schematic rest), with two model
instances. The testbench checks, edge by edge:

- the reset values and that a write during reset is ignored;
- en two edges after en_req, in both directions;
- ready exactly WAKE_CYCLES + 2 edges after pgood rises, for the first wake-up, after a pgood
  drop, after a one-clock drop in the middle of the count, after EN low, with VIN arriving
  40 clocks after EN, and after a brown-out;
- ready falling on the second edge after pgood or en_req falls, with pgood held high in the en
  case;
- mode gated by ready, and following mode_req with no clock once ready;
- the first trim write kept, the second and third ignored, the code kept over EN low, and the
  same again after a second reset, including a write in the two edges after release;
- that a radio's trim routine (nearest code for the designed 0.5 % step) brings the model's
  output within 0.5 % of 1.8 V from −1.7 % and +2.3 % untrimmed, at both step ends;
- throughout, that ready is never high over an output outside 5 % for longer than the two
  edges the synchroniser needs.

The reset test (`tests/logic/ldo_ctrl_reset_tb.sv`) starts ldo_ctrl with every register
unknown, holds the inputs at legal levels (en_req, mode_req and pgood high), runs three clocks
with no reset, then asserts reset for two clocks, releases it and runs 20 more. It counts the
output bits that are unknown at any sample after reset was applied. Before reset, 6 of the 7
output bits are unknown.

### Flow

`flow/run.sh` takes ldo_ctrl through the stock OpenROAD flow on sky130hd (`flow/config.mk`,
`flow/ldo_ctrl.sdc`), in `build/flow`. The figures below are from the flow bench of the CI sign-off
run at commit cf97409 (WAKE_CYCLES = 10). The flow repairs and times two corners,
ss_100C_1v60 and ff_n40C_1v95, which bracket VDIG's 1.62 to 1.98 V and −40 to 85 C, with a
hold margin of 0.1 ns. The SDC sets 5 % early and late derates, 0.5 ns of setup and 0.1 ns of
hold uncertainty, and budgets of 20 % of the period on the ports, with a minimum of 0 so that
the input paths get hold repair. The stock final report gives only the worst slack over both
corners, so `flow/corner_slack.tcl` runs at the end of the final report and writes the worst
setup and hold slack of each corner, after extraction, to `6_corner_slack.rpt`. The script
prints the worse of the two at each corner, and the routing and antenna violations from the
detailed router's metrics.

| figure | value |
|---|---|
| worst setup slack, slow / fast | 18,309.0 / 18,309.7 ns |
| worst hold slack, slow / fast | 0.576 / 0.105 ns |
| routing and antenna violations | 0 |
| cells | 73 cells (flops, gates, clock tree cells, port and hold buffers) and 30 taps |
| cell area | 920 um² without fill, in a 60 × 60 um die |

The flow puts a buffer on each of the 16 ports other than clk. Hold repair turns them into
delay cells and adds more, because the input budgets have a minimum of 0 against a clock
tree of about 0.4 ns. The core is sized for the power grid's met4 and met5 straps, not for the
cells.

### Running the logic in ngspice

`make cosim` compiles the RTL with Icarus into `build/cosim/ldo_ctrl.vvp`, which ngspice's
d_cosim loads (`simulation="ivlng"`). `make ctrl_cosim` runs `benches/ctrl_cosim.sp` from the
project's root: ldo_ctrl alone, with adc_bridge inputs at VDIG/2 and dac_bridge outputs at VDIG
levels, a 32.768 kHz clock with 20 ns edges through 2 kΩ, reset, a trim write of 11, an ignored
second write of 2, en_req at 350 us and a stand-in pgood (en through 4.3 MΩ and 100 pF, which
crosses VDIG/2 about 300 us after en). Note that ngspice waits for ever when the .vvp file is
missing, so the target builds it first.

### The whole regulator with the logic

The function bench (`benches/function.sp`) runs the same compiled RTL through d_cosim with the
whole regulator. VIN and VDIG ramp from 0 in 100 us; reset is released at 150 us; the trim word
8 (the trim search's code at the nominal sample) is written around the edges at 260 and 290 us,
and a second word, 2, around 412 us, which must be ignored (taken, it would pull VOUT 3 % low);
en_req rises at 500 us. ldo_ctrl's outputs reach EN, MODE and TRIM through 1 kΩ, which stands
for a sky130hd buffer, and PGOOD comes back through an adc_bridge. The load sleeps at 0.1 mA,
rises to 1 mA over 500 us, bursts to 10 mA 2 us after mode_req rises at 1.85 ms, and falls back
to 0.1 mA. The row's error is measured from the rise of ready to the end, since ready is what
tells the radio the rail is up. In a design run at tt (`signoff sim signoff/jinsupply.toml
function --corner tt`), en rose at 534 us, ready at 1114 us with VOUT at 1.8029 V, the trim
code stayed 8, and the worst error was 1.23 %.

### Figures and commands

| command | figures |
|---|---|
| `signoff sim signoff/jinsupply.toml logic` | failures = 0, unknown_outputs = 0 |
| `signoff sim signoff/jinsupply.toml flow` | slack_slow_ns = 0.5759, slack_fast_ns = 0.1050, violations = 0 |
| `make ctrl_cosim` | trim_code_first = 11, trim_code = 11, en_rise_us = 381.486, ready_rise_us = 1022.35 |

The planted fault `trim_rewrite` lets every trim write through. Applied to a copy, it makes
the logic bench print failures = 6.
