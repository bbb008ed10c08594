.subckt bgr_core VIN VSS VG VA VB VREF IFLAT IBLEED IBIAS VTAP R3B
* core mirrors, each a stack of two for L = 40 and 640 um2
MPA1 SA1 VG VIN VIN pfet_g5v0d10v5 W=16 L=20 nf=2 ; low gm/I for matching and loop gain
MPA2 SA VG SA1 VIN pfet_g5v0d10v5 W=16 L=20 nf=2
MPA3 VA VC SA VIN pfet_g5v0d10v5 W=8 L=2 ; cascode
MPB1 SB1 VG VIN VIN pfet_g5v0d10v5 W=16 L=20 nf=2
MPB2 SB VG SB1 VIN pfet_g5v0d10v5 W=16 L=20 nf=2
MPB3 VB VC SB VIN pfet_g5v0d10v5 W=8 L=2 ; cascode

* reference leg
MPR1 SR1 VG VIN VIN pfet_g5v0d10v5 W=16 L=20 nf=2
MPR2 SR VG SR1 VIN pfet_g5v0d10v5 W=16 L=20 nf=2
MPR3 VREF VC SR VIN pfet_g5v0d10v5 W=8 L=2 ; cascode

* bias legs
MPP1 SP1 VG VIN VIN pfet_g5v0d10v5 W=16 L=20 nf=2 ; 1 uA to the EA
MPP2 SP VG SP1 VIN pfet_g5v0d10v5 W=16 L=20 nf=2
MPP3 IFLAT VC SP VIN pfet_g5v0d10v5 W=8 L=2 ; cascode
MPL1 SL1 VG VIN VIN pfet_g5v0d10v5 W=16 L=20 nf=2 ; 1 uA to the divider bleeder
MPL2 SL VG SL1 VIN pfet_g5v0d10v5 W=16 L=20 nf=2
MPL3 IBLEED VC SL VIN pfet_g5v0d10v5 W=8 L=2 ; cascode
MPI1 SI1 VG VIN VIN pfet_g5v0d10v5 W=16 L=20 nf=2 ; 1 uA to the op-amp
MPI2 SI VG SI1 VIN pfet_g5v0d10v5 W=16 L=20 nf=2
MPI3 IBIAS VC SI VIN pfet_g5v0d10v5 W=8 L=2 ; cascode

* pnp array, 1 unit on VA and 8 on RPTAT
Q1 VSS VSS VA pnp_05v5_W3p40L3p40 ; centre unit
Q2A VSS VSS E8 pnp_05v5_W3p40L3p40 ; ring of eight
Q2B VSS VSS E8 pnp_05v5_W3p40L3p40
Q2C VSS VSS E8 pnp_05v5_W3p40L3p40
Q2D VSS VSS E8 pnp_05v5_W3p40L3p40
Q2E VSS VSS E8 pnp_05v5_W3p40L3p40
Q2F VSS VSS E8 pnp_05v5_W3p40L3p40
Q2G VSS VSS E8 pnp_05v5_W3p40L3p40
Q2H VSS VSS E8 pnp_05v5_W3p40L3p40

* RPTAT, two units of 54 kOhm
RP1 VB P1 VSS res_high_po_0p69 W=0.69 L=118 ; dVBE of 54 mV at 0.5 uA
RP2 P1 E8 VSS res_high_po_0p69 W=0.69 L=118

* R1 on VA, 22 units, tapped at 14/22 for the start-up comparator
RA1 VA A1 VSS res_high_po_0p69 W=0.69 L=114 ; R1 = 10.6 RPTAT for zero TC
RA2 A1 A2 VSS res_high_po_0p69 W=0.69 L=114
RA3 A2 A3 VSS res_high_po_0p69 W=0.69 L=114
RA4 A3 A4 VSS res_high_po_0p69 W=0.69 L=114
RA5 A4 A5 VSS res_high_po_0p69 W=0.69 L=114
RA6 A5 A6 VSS res_high_po_0p69 W=0.69 L=114
RA7 A6 A7 VSS res_high_po_0p69 W=0.69 L=114
RA8 A7 VTAP VSS res_high_po_0p69 W=0.69 L=114
RA9 VTAP A9 VSS res_high_po_0p69 W=0.69 L=114
RA10 A9 A10 VSS res_high_po_0p69 W=0.69 L=114
RA11 A10 A11 VSS res_high_po_0p69 W=0.69 L=114
RA12 A11 A12 VSS res_high_po_0p69 W=0.69 L=114
RA13 A12 A13 VSS res_high_po_0p69 W=0.69 L=114
RA14 A13 A14 VSS res_high_po_0p69 W=0.69 L=114
RA15 A14 A15 VSS res_high_po_0p69 W=0.69 L=114
RA16 A15 A16 VSS res_high_po_0p69 W=0.69 L=114
RA17 A16 A17 VSS res_high_po_0p69 W=0.69 L=114
RA18 A17 A18 VSS res_high_po_0p69 W=0.69 L=114
RA19 A18 A19 VSS res_high_po_0p69 W=0.69 L=114
RA20 A19 A20 VSS res_high_po_0p69 W=0.69 L=114
RA21 A20 A21 VSS res_high_po_0p69 W=0.69 L=114
RA22 A21 VSS VSS res_high_po_0p69 W=0.69 L=114

* R1 on VB, 22 units
RB1 VB B1 VSS res_high_po_0p69 W=0.69 L=114
RB2 B1 B2 VSS res_high_po_0p69 W=0.69 L=114
RB3 B2 B3 VSS res_high_po_0p69 W=0.69 L=114
RB4 B3 B4 VSS res_high_po_0p69 W=0.69 L=114
RB5 B4 B5 VSS res_high_po_0p69 W=0.69 L=114
RB6 B5 B6 VSS res_high_po_0p69 W=0.69 L=114
RB7 B6 B7 VSS res_high_po_0p69 W=0.69 L=114
RB8 B7 B8 VSS res_high_po_0p69 W=0.69 L=114
RB9 B8 B9 VSS res_high_po_0p69 W=0.69 L=114
RB10 B9 B10 VSS res_high_po_0p69 W=0.69 L=114
RB11 B10 B11 VSS res_high_po_0p69 W=0.69 L=114
RB12 B11 B12 VSS res_high_po_0p69 W=0.69 L=114
RB13 B12 B13 VSS res_high_po_0p69 W=0.69 L=114
RB14 B13 B14 VSS res_high_po_0p69 W=0.69 L=114
RB15 B14 B15 VSS res_high_po_0p69 W=0.69 L=114
RB16 B15 B16 VSS res_high_po_0p69 W=0.69 L=114
RB17 B16 B17 VSS res_high_po_0p69 W=0.69 L=114
RB18 B17 B18 VSS res_high_po_0p69 W=0.69 L=114
RB19 B18 B19 VSS res_high_po_0p69 W=0.69 L=114
RB20 B19 B20 VSS res_high_po_0p69 W=0.69 L=114
RB21 B20 B21 VSS res_high_po_0p69 W=0.69 L=114
RB22 B21 VSS VSS res_high_po_0p69 W=0.69 L=114

* R3 down to R3B, where the trim continues it to VSS; tapped for the cascode gates
RR1 VREF R1 VSS res_high_po_0p69 W=0.69 L=114 ; R3 = 0.48 R1 for 0.600 V
RR2 R1 R2 VSS res_high_po_0p69 W=0.69 L=114
RR3 R2 R3 VSS res_high_po_0p69 W=0.69 L=114
RR4 R3 R4 VSS res_high_po_0p69 W=0.69 L=114
RR5 R4 R5 VSS res_high_po_0p69 W=0.69 L=114
RRH R5 VC VSS res_high_po_0p69 W=0.69 L=26.5 ; short unit, 76 um less the trim at code 8
RR6 VC R6 VSS res_high_po_0p69 W=0.69 L=114 ; cascode gates at 0.31 V
RR7 R6 R7 VSS res_high_po_0p69 W=0.69 L=114
RR8 R7 R8 VSS res_high_po_0p69 W=0.69 L=114
RR9 R8 R9 VSS res_high_po_0p69 W=0.69 L=114
RR10 R9 R3B VSS res_high_po_0p69 W=0.69 L=114
.ends
