# Mode level shifter

MODE arrives as VDIG logic and is buffered by two inverters on VDIG, which give MODEB and
MODEBUF. These drive the NMOS pull-downs of a cross-coupled PMOS latch on VIN, and an inverter
on each latch node drives FAST and FASTB. The latch draws no current once it has switched. All
devices are nfet_g5v0d10v5 and pfet_g5v0d10v5.

| MODE | VDIG | FAST | FASTB |
|---|---|---|---|
| high | 1.62 to 1.98 V | VIN | 0 |
| low | 1.62 to 1.98 V | 0 | VIN |
| any | 0 | 0 | VIN |

## Level shifting

The pull-downs (4/0.5) are sized to beat the latch PMOS (0.42/1) at the worst pairing, VDIG =
1.62 V on the NMOS gate against VIN = 4.5 V on the PMOS gate. The output inverters (4/0.5 and
2/0.5) drive 2 pF each.

## Missing VDIG

A latch alone keeps whatever state it had when VDIG goes away, and fast mode at no load leaves
the regulator loop without phase margin. We therefore add a weak pull-up of 24 series PMOS
(0.42/20 each, L = 480 um in all) whose gates sit on VDIG, from VIN to a node ABSENT. While
VDIG is present, MNSENSE (gate on VDIG) holds ABSENT at 0 and the stack carries only a few nA,
since its gate-source voltage is VIN - VDIG. With VDIG at 0 the stack raises ABSENT to VIN and
MNFORCE pulls NB low, which sets the latch to slow mode. The stack needs no bias and costs
about 200 um². When VDIG arrives late, ABSENT has already held the latch in slow mode, and
MNSENSE releases it as VDIG comes up, so the shifter then follows MODE.

## Results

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
