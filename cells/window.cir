.subckt window VIN VSS VOUT REF PG IFLAT FASTB OFF RISE FALL
* tap, VOUT to TL to TH to VSS
RA1 VOUT A1 VSS res_high_po_0p35 W=0.35 L=501.83 ; TL at VOUT/(3 x 0.975) for the low side, about 18 MOhm in all
RA2 A1 A2 VSS res_high_po_0p35 W=0.35 L=501.83
RA3 A2 A3 VSS res_high_po_0p35 W=0.35 L=501.83
RA4 A3 A4 VSS res_high_po_0p35 W=0.35 L=501.83
RA5 A4 A5 VSS res_high_po_0p35 W=0.35 L=501.83
RA6 A5 A6 VSS res_high_po_0p35 W=0.35 L=501.83
RA7 A6 A7 VSS res_high_po_0p35 W=0.35 L=501.83
RA8 A7 A8 VSS res_high_po_0p35 W=0.35 L=501.83
RA9 A8 A9 VSS res_high_po_0p35 W=0.35 L=501.83
RA10 A9 A10 VSS res_high_po_0p35 W=0.35 L=501.83
RA11 A10 A11 VSS res_high_po_0p35 W=0.35 L=501.83
RA12 A11 A12 VSS res_high_po_0p35 W=0.35 L=501.83
RA13 A12 A13 VSS res_high_po_0p35 W=0.35 L=501.83
RA14 A13 A14 VSS res_high_po_0p35 W=0.35 L=501.83
RA15 A14 A15 VSS res_high_po_0p35 W=0.35 L=501.83
RA16 A15 A16 VSS res_high_po_0p35 W=0.35 L=501.83
RA17 A16 A17 VSS res_high_po_0p35 W=0.35 L=501.83
RA18 A17 A18 VSS res_high_po_0p35 W=0.35 L=501.83
RA19 A18 A19 VSS res_high_po_0p35 W=0.35 L=501.83
RA20 A19 A20 VSS res_high_po_0p35 W=0.35 L=501.83
RA21 A20 A21 VSS res_high_po_0p35 W=0.35 L=501.83
RA22 A21 A22 VSS res_high_po_0p35 W=0.35 L=501.83
RA23 A22 A23 VSS res_high_po_0p35 W=0.35 L=501.83
RA24 A23 TL VSS res_high_po_0p35 W=0.35 L=501.83
RB1 TL B1 VSS res_high_po_0p35 W=0.35 L=169 ; TH at VOUT/(3 x 1.022) for the high side
RB2 B1 TH VSS res_high_po_0p35 W=0.35 L=169
RC1 TH C1 VSS res_high_po_0p35 W=0.35 L=497
RC2 C1 C2 VSS res_high_po_0p35 W=0.35 L=497
RC3 C2 C3 VSS res_high_po_0p35 W=0.35 L=497
RC4 C3 C4 VSS res_high_po_0p35 W=0.35 L=497
RC5 C4 C5 VSS res_high_po_0p35 W=0.35 L=497
RC6 C5 C6 VSS res_high_po_0p35 W=0.35 L=497
RC7 C6 C7 VSS res_high_po_0p35 W=0.35 L=497
RC8 C7 C8 VSS res_high_po_0p35 W=0.35 L=497
RC9 C8 C9 VSS res_high_po_0p35 W=0.35 L=497
RC10 C9 C10 VSS res_high_po_0p35 W=0.35 L=497
RC11 C10 C11 VSS res_high_po_0p35 W=0.35 L=497
RC12 C11 VSS VSS res_high_po_0p35 W=0.35 L=497
CA VOUT TL cap_mim_m3_1 W=45 L=45 MF=1 ; passes most of a fast move of VOUT to the taps, where the ratio passes a third, so a fast move trips sooner

* high side, TH against REF
MNTH TH_S IFLAT VSS VSS nfet_g5v0d10v5 W=0.42 L=5 ; 80 nA at rest
MNEH TH_S EH VSS VSS nfet_g5v0d10v5 W=6.72 L=1 nf=16 ; sixteen times the event diode
MNFH TH_S FALL VSS VSS nfet_g5v0d10v5 W=3 L=2 ; an eighth of the slope cell's MND, the input's fall
MNED EH EH VSS VSS nfet_g5v0d10v5 W=0.42 L=1
MPER EH RISE AR VIN pfet_g5v0d10v5 W=2 L=1 ; a 24th of the slope cell's MPD, the input rising, and the idle that keeps EH near conduction; fed through MPOF, since Y starts at VSS and EN low must not let it draw
CEHO VOUT EH cap_mim_m3_1 W=31 L=31 MF=1 ; 2 pF, VOUT rising
MNH1 OH TH TH_S VSS nfet_05v0_nvt W=100 L=1 nf=10 ; as the EA's pair, 1 mV sigma
MNH2 DH REF TH_S VSS nfet_05v0_nvt W=100 L=1 nf=10
MPH2 DH DH VIN VIN pfet_g5v0d10v5 W=2 L=2
MPH1 OH DH VIN VIN pfet_g5v0d10v5 W=2 L=2
MPX OH OH ARMED VIN pfet_g5v0d10v5 W=0.5 L=0.5 ; takes what MNH1 draws beyond MNH2, off in regulation

* high side action, the gate towards VIN and a sink on VOUT
MPXU PG OH ARMED VIN pfet_g5v0d10v5 W=16 L=0.5 nf=32 ; 32 times the excess
MPXK KD OH ARMED VIN pfet_g5v0d10v5 W=1 L=0.5 nf=2
MNKD KD KD VSS VSS nfet_g5v0d10v5 W=1 L=1
MNK VOUT KD VSS VSS nfet_g5v0d10v5 W=20 L=1 nf=20 ; 40 times the excess out of VOUT

* low side, TL against REF
MNTL TL_S IFLAT VSS VSS nfet_g5v0d10v5 W=0.42 L=5 ; 80 nA at rest
MNEL TL_S FALL VSS VSS nfet_g5v0d10v5 W=3 L=2 ; an eighth of the slope cell's MND, the input's fall
MNRL TL_S EH VSS VSS nfet_g5v0d10v5 W=6.72 L=1 nf=16 ; sixteen times the event diode, the input or VOUT rising
CELO VOUT TL_S cap_mim_m3_1 W=31 L=31 MF=1 ; 2 pF, a falling VOUT takes current out of the tail
MNL1 DL TL TL_S VSS nfet_05v0_nvt W=100 L=1 nf=10 ; as the EA's pair, 1 mV sigma
MNL2 OL REF TL_S VSS nfet_05v0_nvt W=100 L=1 nf=10
MPL1 DL DL VIN VIN pfet_g5v0d10v5 W=2 L=2
MPL2 OL DL VIN VIN pfet_g5v0d10v5 W=2 L=2
MPY OL OL ARMED VIN pfet_g5v0d10v5 W=0.5 L=0.5 ; takes what MNL2 draws beyond MNL1, off in regulation

* low side action, the gate down
MPYC YD OL ARMED VIN pfet_g5v0d10v5 W=4 L=0.5 nf=8
MNYD YD YD VSS VSS nfet_g5v0d10v5 W=1 L=1
MNYC PG YD VSS VSS nfet_g5v0d10v5 W=4 L=1 nf=4 ; 32 times the excess out of the gate

* armed in slow mode, about 5 us after MODE falls
MPBK BK FASTB VIN VIN pfet_g5v0d10v5 W=1 L=0.5
MNBK BK IFLAT VSS VSS nfet_g5v0d10v5 W=0.42 L=8 ; 50 nA, BK falls in 3 to 8 us over the input range
CBK BK VSS cap_mim_m3_1 W=7 L=7 MF=1
MPEN ARMED BK AR VIN pfet_g5v0d10v5 W=8 L=0.5
MPOF AR OFF VIN VIN pfet_g5v0d10v5 W=8 L=0.5
.ends
