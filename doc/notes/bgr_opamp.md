# Bandgap op-amp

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

## Offset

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

## Compensation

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

## Measured offset

The offset testbench runs the op-amp as a follower at 0.65 V with 10 pF on OUT and prints
vos_mv = OUT - INP. With 30 fixed-seed mismatch samples the sigma is 0.29 mV at tt, 0.27 mV
at the slow corner and 0.30 mV at the fast corner (limit 0.5 mV). Without mismatch it reads
+0.195 mV at tt.
