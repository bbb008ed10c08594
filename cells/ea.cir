.subckt ea VIN VSS REF FB IFLAT FAST FASTB ON OFF PG
* bias from IFLAT
MNB IFLAT IFLAT VSS VSS nfet_g5v0d10v5 W=2 L=2 ; 1 uA diode, unit for every leg
* tail
MNTF TAIL IFLAT STF VSS nfet_g5v0d10v5 W=80 L=2 nf=40 ; 40 uA fast
MNSTF STF FASTD VSS VSS nfet_g5v0d10v5 W=40 L=0.5 nf=8 ; source switch, full VGS even at 2.1 V, 20 mV drop
MNTS TAIL IFLAT VSS VSS nfet_g5v0d10v5 W=1.5 L=2 ; 0.75 uA always
* fast tail enable, after the folding bias
MPFD FASTD VBP VIN VIN pfet_g5v0d10v5 W=0.5 L=2 ; 0.17 uA into the switch gate once the folding bias is up, so the tail follows in 0.3 us
MNFD FASTD FASTB VSS VSS nfet_g5v0d10v5 W=1 L=0.5 ; drops the tail at once in slow mode
* input pair
MN1 F1 FB TAIL VSS nfet_05v0_nvt W=100 L=1 nf=10 ; weak inversion for gm1, offset
MN2 F2 REF TAIL VSS nfet_05v0_nvt W=100 L=1 nf=10 ; weak inversion for gm1, offset
* folding source bias
MNBF VBP IFLAT SBF VSS nfet_g5v0d10v5 W=4 L=2 nf=2 ; 2 uA fast
MNSBF SBF FAST VSS VSS nfet_g5v0d10v5 W=1 L=0.5 ; source switch
MNBS VBP IFLAT VSS VSS nfet_g5v0d10v5 W=1.0 L=20 ; the two slow folds carry 1.15 (ff, -40 C) to 1.44 times the tail, so a large error cannot collapse both F1 and F2; wider lifts the brown-out peak
MPB VBP VBP VIN VIN pfet_g5v0d10v5 W=6 L=2 ; source replica, 1/14
* cascode bias
MNAF VBPC IFLAT SAF VSS nfet_g5v0d10v5 W=4 L=2 nf=2 ; 2 uA fast
MNSAF SAF FAST VSS VSS nfet_g5v0d10v5 W=1 L=0.5 ; source switch
MNAS VBPC IFLAT VSS VSS nfet_g5v0d10v5 W=0.9 L=20 ; 45 nA always
MPA1 A VBP VIN VIN pfet_g5v0d10v5 W=12 L=2 ; twice MPB, stays in triode at half its own current whatever the mismatch
MPA2 VBPC VBPC A VIN pfet_g5v0d10v5 W=1 L=2 ; dense replica of the cascode sets the source headroom
* folding sources and cascodes
MP3 F1 VBP VIN VIN pfet_g5v0d10v5 W=84 L=2 nf=14 ; 26 uA fast
MP4 F2 VBP VIN VIN pfet_g5v0d10v5 W=84 L=2 nf=14 ; 26 uA fast
MP5 D1 VBPC F1 VIN pfet_g5v0d10v5 W=32 L=1 nf=4 ; cascode
MP6 PG VBPC F2 VIN pfet_g5v0d10v5 W=32 L=1 nf=4 ; cascode
* mirror
MN7 D1 D1 VSS VSS nfet_g5v0d10v5 W=8 L=4 nf=2 ; 5 uA fast
MN8 PG D1 VSS VSS nfet_g5v0d10v5 W=8 L=4 nf=2 ; 5 uA fast
* pass gate held at VIN until biased
MPH HOLD VBP VIN VIN pfet_g5v0d10v5 W=48 L=2 ; lifts HOLD once biased, 8 times the folding bias so that HOLD keeps up with a fast input
MNH HOLD VSS IFLAT VSS nfet_05v0_nvt W=10 L=1 ; leaks HOLD low while unbiased, cut off by the bias itself
MPU PG HOLD VIN VIN pfet_g5v0d10v5 W=4 L=0.5 ; pulls the gate to VIN
CH HOLD VSS cap_mim_m3_1 W=16 L=16 MF=1 ; keeps HOLD low while VIN returns after a brown-out
* off
MNOI IFLAT OFF VSS VSS nfet_g5v0d10v5 W=1 L=0.5 ; drops the bias at once rather than by leakage
MNOH HOLD OFF VSS VSS nfet_g5v0d10v5 W=1 L=0.5 ; HOLD low, so the next enable starts as from cold
MPOG PG ON VIN VIN pfet_g5v0d10v5 W=10 L=0.5 ; gate to VIN in under 1 us against Cc
* boost on a large error
MNLB VBL IFLAT VSS VSS nfet_g5v0d10v5 W=0.5 L=2 ; 0.25 uA for the lift limit
MPLB VBL VBL VIN VIN pfet_g5v0d10v5 W=1 L=2 ; lift limit diode
MPBL BU VBL VIN VIN pfet_g5v0d10v5 W=64 L=2 ; limits the lift to 16 uA, eight times the pull-down, none until biased
MPBU PG F1 BU VIN pfet_g5v0d10v5 W=4 L=1 ; lifts the gate once F1 collapses, strong enough to pass the whole 16 uA
MPBS X F2 VIN VIN pfet_g5v0d10v5 W=0.42 L=2 ; senses F2 collapsing, weak so that F2 a volt under VIN does not trip it
MNBX X IFLAT VSS VSS nfet_g5v0d10v5 W=0.5 L=2 ; 0.25 uA keeps X low in regulation
MNBD PG X BD VSS nfet_g5v0d10v5 W=1 L=2 ; pulls the gate down
MNBE BD IFLAT VSS VSS nfet_g5v0d10v5 W=4 L=2 ; limits the pull-down to 2 uA, none until biased
.ends
