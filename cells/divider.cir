.subckt divider VOUT FB VSS IFLAT
* Rtop, four units
RT1 VOUT T1 VSS res_high_po_0p69 W=0.69 L=200 ; 100 kOhm unit
RT2 T1 T2 VSS res_high_po_0p69 W=0.69 L=200 ; 100 kOhm unit
RT3 T2 T3 VSS res_high_po_0p69 W=0.69 L=200 ; 100 kOhm unit
RT4 T3 FB VSS res_high_po_0p69 W=0.69 L=200 ; 100 kOhm unit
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
.ends
