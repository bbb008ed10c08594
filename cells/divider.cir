.subckt divider VOUT FB VSS IFLAT OFF TAP
* Rtop, four units
RT1 VOUT T1 VSS res_high_po_0p69 W=0.69 L=200 ; 100 kOhm unit
RT2 T1 T2 VSS res_high_po_0p69 W=0.69 L=200 ; 100 kOhm unit
RT3 T2 T3 VSS res_high_po_0p69 W=0.69 L=200 ; 100 kOhm unit
RT4 T3 TAP VSS res_high_po_0p69 W=0.69 L=190.4 ; last unit split for the power good tap
RT5 TAP FB VSS res_high_po_0p69 W=0.69 L=9.6 ; TAP at FB/0.975 with the contacts
* Rbot, two units
RB1 FB B1 VSS res_high_po_0p69 W=0.69 L=200 ; 100 kOhm unit
RB2 B1 VSS VSS res_high_po_0p69 W=0.69 L=200 ; 100 kOhm unit
* feed-forward across Rtop
CFF1 VOUT FB cap_mim_m3_1 W=50 L=50 MF=1 ; Cff/4
CFF2 VOUT FB cap_mim_m3_1 W=50 L=50 MF=1 ; Cff/4
CFF3 VOUT FB cap_mim_m3_1 W=50 L=50 MF=1 ; Cff/4
CFF4 VOUT FB cap_mim_m3_1 W=50 L=50 MF=1 ; Cff/4
* bleeder
MNB IFLAT IFLAT VSS VSS nfet_g5v0d10v5 W=2 L=4 ; 1 uA diode
MNL VOUT IFLAT VSS VSS nfet_g5v0d10v5 W=20 L=4 nf=10 ; 10 uA bleeder

* off
MNOB IFLAT OFF VSS VSS nfet_g5v0d10v5 W=1 L=0.5 ; drops the bleeder bias at once
MNOD DIS OFF VSS VSS nfet_g5v0d10v5 W=10 L=0.5 ; under 1 kOhm, the resistor sets the rate
RDIS1 VOUT DIS1 VSS res_high_po_0p69 W=0.69 L=20 ; 20 kOhm with RDIS2, VOUT under 0.1 V in about 15 us at no load
RDIS2 DIS1 DIS VSS res_high_po_0p69 W=0.69 L=20
.ends
