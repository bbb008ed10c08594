.subckt bgr_opamp VIN VSS INP INN OUT IBIAS
* bias from the core
MNB IBIAS IBIAS VSS VSS nfet_g5v0d10v5 W=8 L=8 ; 1 uA diode
MNT TAIL IBIAS VSS VSS nfet_g5v0d10v5 W=8 L=8 ; 1 uA tail
MN7 OUT IBIAS VSS VSS nfet_g5v0d10v5 W=12 L=8 ; 1.5 uA output sink

* input pair
MN1 X INP TAIL VSS nfet_05v0_nvt W=90 L=20 ; 1800 um2, 0.20 mV
MN2 D INN TAIL VSS nfet_05v0_nvt W=90 L=20 ; 1800 um2, 0.20 mV

* load mirror
* Each side is two devices in series, an L = 40 device that the models cannot bin. The long
* channel keeps gm low, which keeps the mirror's share of the offset down.
MP3A D3 D VIN VIN pfet_g5v0d10v5 W=20 L=20 ; low gm, 0.19 mV
MP3B D D D3 VIN pfet_g5v0d10v5 W=20 L=20 ; low gm, 0.19 mV
MP4A D4 D VIN VIN pfet_g5v0d10v5 W=20 L=20 ; low gm, 0.19 mV
MP4B X D D4 VIN pfet_g5v0d10v5 W=20 L=20 ; low gm, 0.19 mV

* second stage and compensation
MP6 OUT X VIN VIN pfet_g5v0d10v5 W=40 L=4 ; gm2 23 uS, VSG near the mirror's
RZ X XZ VSS res_high_po_0p69 W=0.69 L=300 ; 140 kOhm, zero into the LHP
CC XZ OUT cap_mim_m3_1 W=72 L=72 MF=1 ; 10.5 pF, GBW 190 kHz
.ends
