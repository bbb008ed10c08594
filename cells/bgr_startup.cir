.subckt bgr_startup VIN VSS VG VA VTAP VREF IBIAS DONE
* sense leg and comparator tail
MPS1 SN1 VG VIN VIN pfet_g5v0d10v5 W=1.5 L=20 ; 0.1 uA, 1/10.7 of a core leg
MPS2 SN VG SN1 VIN pfet_g5v0d10v5 W=1.5 L=20
MND SN SN VSS VSS nfet_g5v0d10v5 W=1 L=10
MNT TAIL SN VSS VSS nfet_g5v0d10v5 W=1 L=20 ; 0.05 uA tail

* comparator, VREF against the R1 tap
MN1 DONE VTAP TAIL VSS nfet_05v0_nvt W=4 L=4 ; low input common mode
MN2 NL VREF TAIL VSS nfet_05v0_nvt W=4 L=4
MP1 NL NL VIN VIN pfet_g5v0d10v5 W=1.5 L=4
MP2 DONE NL VIN VIN pfet_g5v0d10v5 W=1.5 L=4

* DONE rests low with no core current
MNL DONE VSS VSS VSS nfet_05v0_nvt W=1 L=20 ; pA to nA at VGS = 0
CD DONE VSS cap_mim_m3_1 W=10 L=10 MF=1 ; holds DONE low on the input ramp

* injection into VA and the op-amp bias while DONE is low
MPKA KA0 DONE VIN VIN pfet_g5v0d10v5 W=1 L=1 ; off at DONE = VIN
MPKB KB0 DONE VIN VIN pfet_g5v0d10v5 W=1 L=1
RKA1 KA0 KA1 VSS res_high_po_0p35 W=0.35 L=500 ; 0.6 to 1.9 uA into VA
RKA2 KA1 KA2 VSS res_high_po_0p35 W=0.35 L=500
RKA3 KA2 KA3 VSS res_high_po_0p35 W=0.35 L=500
RKA4 KA3 VA VSS res_high_po_0p35 W=0.35 L=500
RKB1 KB0 KB1 VSS res_high_po_0p35 W=0.35 L=500 ; 0.5 to 1.7 uA into the op-amp bias
RKB2 KB1 KB2 VSS res_high_po_0p35 W=0.35 L=500
RKB3 KB2 KB3 VSS res_high_po_0p35 W=0.35 L=500
RKB4 KB3 IBIAS VSS res_high_po_0p35 W=0.35 L=500
.ends
