.subckt mode_ls VIN VDIG VSS MODE EN FAST FASTB ON OFF
* mode buffer on VDIG
MPI1 MODEB MODE VDIG VDIG pfet_g5v0d10v5 W=2 L=0.5 ; VDIG inverter
MNI1 MODEB MODE VSS VSS nfet_g5v0d10v5 W=1 L=0.5 ; VDIG inverter
MPI2 MODEBUF MODEB VDIG VDIG pfet_g5v0d10v5 W=2 L=0.5 ; VDIG inverter
MNI2 MODEBUF MODEB VSS VSS nfet_g5v0d10v5 W=1 L=0.5 ; VDIG inverter

* level shifter latch
MNA NA MODEBUF VSS VSS nfet_g5v0d10v5 W=4 L=0.5 ; beats MPA at VDIG 1.62 V
MNB NB MODEB VSS VSS nfet_g5v0d10v5 W=4 L=0.5 ; beats MPB at VDIG 1.62 V
MPA NA NB VIN VIN pfet_g5v0d10v5 W=0.42 L=1 ; weak, loses to MNA
MPB NB NA VIN VIN pfet_g5v0d10v5 W=0.42 L=1 ; weak, loses to MNB

* outputs
MPF FAST NA VIN VIN pfet_g5v0d10v5 W=4 L=0.5 ; 2 pF in tens of ns
MNF FAST NA VSS VSS nfet_g5v0d10v5 W=2 L=0.5 ; 2 pF in tens of ns
MPFB FASTB NB VIN VIN pfet_g5v0d10v5 W=4 L=0.5 ; 2 pF in tens of ns
MNFB FASTB NB VSS VSS nfet_g5v0d10v5 W=2 L=0.5 ; 2 pF in tens of ns

* enable buffer on VDIG
MPE1 ENB EN VDIG VDIG pfet_g5v0d10v5 W=2 L=0.5 ; VDIG inverter
MNE1 ENB EN VSS VSS nfet_g5v0d10v5 W=1 L=0.5 ; VDIG inverter
MPE2 ENBUF ENB VDIG VDIG pfet_g5v0d10v5 W=2 L=0.5 ; VDIG inverter
MNE2 ENBUF ENB VSS VSS nfet_g5v0d10v5 W=1 L=0.5 ; VDIG inverter

* enable latch, as the mode latch
MNEA EA ENBUF VSS VSS nfet_g5v0d10v5 W=4 L=0.5 ; beats MPEA at VDIG 1.62 V
MNEB EB ENB VSS VSS nfet_g5v0d10v5 W=4 L=0.5 ; beats MPEB at VDIG 1.62 V
MPEA EA EB VIN VIN pfet_g5v0d10v5 W=0.42 L=1 ; weak, loses to MNEA
MPEB EB EA VIN VIN pfet_g5v0d10v5 W=0.42 L=1 ; weak, loses to MNEB

* enable outputs
MPON ON EA VIN VIN pfet_g5v0d10v5 W=4 L=0.5 ; the switches' gates in tens of ns
MNON ON EA VSS VSS nfet_g5v0d10v5 W=2 L=0.5 ; the switches' gates in tens of ns
MPOFF OFF EB VIN VIN pfet_g5v0d10v5 W=4 L=0.5 ; the switches' gates in tens of ns
MNOFF OFF EB VSS VSS nfet_g5v0d10v5 W=2 L=0.5 ; the switches' gates in tens of ns

* slow mode and off without VDIG
* The stack is a weak pull-up gated by VDIG itself. With VDIG present MNSENSE holds ABSENT low
* and the stack leaks a few nA, and with VDIG at 0 the stack raises ABSENT, and MNFORCE and
* MNFORCEE pull NB and EB low, so both latches fall to slow mode and off.
MNSENSE ABSENT VDIG VSS VSS nfet_g5v0d10v5 W=1 L=1 ; outruns the stack
MNFORCE NB ABSENT VSS VSS nfet_g5v0d10v5 W=4 L=0.5 ; beats MPB
MNFORCEE EB ABSENT VSS VSS nfet_g5v0d10v5 W=4 L=0.5 ; beats MPEB
MPS1 S1 VDIG VIN VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS2 S2 VDIG S1 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS3 S3 VDIG S2 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS4 S4 VDIG S3 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS5 S5 VDIG S4 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS6 S6 VDIG S5 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS7 S7 VDIG S6 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS8 S8 VDIG S7 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS9 S9 VDIG S8 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS10 S10 VDIG S9 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS11 S11 VDIG S10 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS12 S12 VDIG S11 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS13 S13 VDIG S12 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS14 S14 VDIG S13 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS15 S15 VDIG S14 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS16 S16 VDIG S15 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS17 S17 VDIG S16 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS18 S18 VDIG S17 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS19 S19 VDIG S18 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS20 S20 VDIG S19 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS21 S21 VDIG S20 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS22 S22 VDIG S21 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS23 S23 VDIG S22 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
MPS24 ABSENT VDIG S23 VIN pfet_g5v0d10v5 W=0.42 L=20 ; weak pull-up, L = 480 in all
.ends
