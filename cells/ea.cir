.subckt ea VIN VSS VOUT REF FB IPTAT FAST FASTB
* bias from IPTAT
MNB IPTAT IPTAT VSS VSS nfet_g5v0d10v5 W=2 L=2 ; 1 uA diode, unit for every leg
MNSON VBNF FAST IPTAT VSS nfet_g5v0d10v5 W=1 L=0.5 ; passes the bias in fast mode
MNSOFF VBNF FASTB VSS VSS nfet_g5v0d10v5 W=1 L=0.5 ; parks the fast legs off
* tail
MNRT VBNT FAST VBNF VSS nfet_g5v0d10v5 W=0.42 L=20 ; delays the tail behind the folding sources
MNSOFT VBNT FASTB VSS VSS nfet_g5v0d10v5 W=1 L=0.5 ; parks the fast tail off
MNTF TAIL VBNT VSS VSS nfet_g5v0d10v5 W=78 L=2 nf=39 ; 39 uA fast
MNTS TAIL IPTAT VSS VSS nfet_g5v0d10v5 W=1.5 L=2 ; 0.75 uA always
* input pair
MN1 F1 FB TAIL VSS nfet_05v0_nvt W=100 L=1 nf=10 ; weak inversion for gm1, offset
MN2 F2 REF TAIL VSS nfet_05v0_nvt W=100 L=1 nf=10 ; weak inversion for gm1, offset
* folding source bias
MNBF VBP VBNF VSS VSS nfet_g5v0d10v5 W=4 L=2 nf=2 ; 2 uA fast
MNBS VBP IPTAT VSS VSS nfet_g5v0d10v5 W=0.75 L=20 ; 37 nA always
MPB VBP VBP VIN VIN pfet_g5v0d10v5 W=6 L=2 ; source replica, 1/14
* cascode bias
MNAF VBPC VBNF VSS VSS nfet_g5v0d10v5 W=4 L=2 nf=2 ; 2 uA fast
MNAS VBPC IPTAT VSS VSS nfet_g5v0d10v5 W=0.75 L=20 ; 37 nA always
MPA1 A VBP VIN VIN pfet_g5v0d10v5 W=8 L=2 ; 4/3 of MPB, runs at 75 % of its own current
MPA2 VBPC VBPC A VIN pfet_g5v0d10v5 W=1 L=2 ; dense replica of the cascode sets the source headroom
* folding sources and cascodes
MP3 F1 VBP VIN VIN pfet_g5v0d10v5 W=84 L=2 nf=14 ; 28 uA fast
MP4 F2 VBP VIN VIN pfet_g5v0d10v5 W=84 L=2 nf=14 ; 28 uA fast
MP5 D1 VBPC F1 VIN pfet_g5v0d10v5 W=32 L=1 nf=4 ; cascode
MP6 PG VBPC F2 VIN pfet_g5v0d10v5 W=32 L=1 nf=4 ; cascode
* mirror
MN7 D1 D1 VSS VSS nfet_g5v0d10v5 W=8 L=4 nf=2 ; 8 uA fast
MN8 PG D1 VSS VSS nfet_g5v0d10v5 W=8 L=4 nf=2 ; 8 uA fast
* pass gate held at VIN until biased
MPH HOLD VBP VIN VIN pfet_g5v0d10v5 W=6 L=2 ; lifts HOLD once biased
MNH HOLD VSS IPTAT VSS nfet_05v0_nvt W=10 L=1 ; leaks HOLD low while unbiased, cut off by the bias itself
MPU PG HOLD VIN VIN pfet_g5v0d10v5 W=4 L=0.5 ; pulls the gate to VIN
* boost on a large error
MPBU PG F1 VIN VIN pfet_g5v0d10v5 W=1 L=2 ; lifts the gate once F1 collapses
MPBS X F2 VIN VIN pfet_g5v0d10v5 W=1 L=2 ; senses F2 collapsing
MNBX X IPTAT VSS VSS nfet_g5v0d10v5 W=0.5 L=20 ; keeps X low in regulation
MNBD PG X BD VSS nfet_g5v0d10v5 W=1 L=2 ; pulls the gate down
MNBE BD IPTAT VSS VSS nfet_g5v0d10v5 W=4 L=2 ; limits the pull-down to 2 uA, none until biased
* pass device
MPP1 VOUT PG VIN VIN pfet_g5v0d10v5 W=1000 L=0.5 nf=100 ; 1/5 of the pass device
MPP2 VOUT PG VIN VIN pfet_g5v0d10v5 W=1000 L=0.5 nf=100 ; 1/5 of the pass device
MPP3 VOUT PG VIN VIN pfet_g5v0d10v5 W=1000 L=0.5 nf=100 ; 1/5 of the pass device
MPP4 VOUT PG VIN VIN pfet_g5v0d10v5 W=1000 L=0.5 nf=100 ; 1/5 of the pass device
MPP5 VOUT PG VIN VIN pfet_g5v0d10v5 W=1000 L=0.5 nf=100 ; 1/5 of the pass device
* Miller capacitor
CC1 PG VOUT cap_mim_m3_1 W=45 L=45 MF=1 ; Cc/4
CC2 PG VOUT cap_mim_m3_1 W=45 L=45 MF=1 ; Cc/4
CC3 PG VOUT cap_mim_m3_1 W=45 L=45 MF=1 ; Cc/4
CC4 PG VOUT cap_mim_m3_1 W=45 L=45 MF=1 ; Cc/4
.ends
