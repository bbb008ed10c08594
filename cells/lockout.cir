.subckt lockout VIN VSS ON DONE OFFA ONA DONEA
* sense string
* The threshold is set by the string's ratio and MNC's gate voltage at about 150 nA, so the
* resistor corner moves the current but not the ratio. With ON low (EN low), MNS opens
* the string's foot and every node of the string rests at VIN with no current.
RH1 VIN H1 VSS res_high_po_0p35 W=0.35 L=250 ; shorted by MPH once running, for hysteresis
RH2 H1 TOP VSS res_high_po_0p35 W=0.35 L=250
MPH TOP LOCK VIN VIN pfet_g5v0d10v5 W=1 L=0.5
RT1 TOP T1 VSS res_high_po_0p35 W=0.35 L=250 ; 5.25 mm above TAP and 2.25 mm below
RT2 T1 T2 VSS res_high_po_0p35 W=0.35 L=500
RT3 T2 T3 VSS res_high_po_0p35 W=0.35 L=500
RT4 T3 T4 VSS res_high_po_0p35 W=0.35 L=500
RT5 T4 T5 VSS res_high_po_0p35 W=0.35 L=500
RT6 T5 T6 VSS res_high_po_0p35 W=0.35 L=500
RT7 T6 T7 VSS res_high_po_0p35 W=0.35 L=500
RT8 T7 T8 VSS res_high_po_0p35 W=0.35 L=500
RT9 T8 T9 VSS res_high_po_0p35 W=0.35 L=500
RT10 T9 T10 VSS res_high_po_0p35 W=0.35 L=500
RT11 T10 TAP VSS res_high_po_0p35 W=0.35 L=500
RB1 TAP B1 VSS res_high_po_0p35 W=0.35 L=500
RB2 B1 B2 VSS res_high_po_0p35 W=0.35 L=500
RB3 B2 B3 VSS res_high_po_0p35 W=0.35 L=500
RB4 B3 B4 VSS res_high_po_0p35 W=0.35 L=500
RB5 B4 SENSE VSS res_high_po_0p35 W=0.35 L=250
MNC SENSE TAP NS VSS nfet_g5v0d10v5 W=1 L=20 ; moderate inversion, its VGS falls with temperature about as the core's limit does
MNS NS ON VSS VSS nfet_g5v0d10v5 W=1 L=1 ; no current while EN is low

* decision
MPI1 RUN SENSE VIN VIN pfet_g5v0d10v5 W=0.42 L=4 ; long, little crowbar current on a slow input
MNI1 RUN SENSE VSS VSS nfet_g5v0d10v5 W=0.42 L=4
MPI2 LOCK RUN VIN VIN pfet_g5v0d10v5 W=0.42 L=1
MNI2 LOCK RUN VSS VSS nfet_g5v0d10v5 W=0.42 L=1

* OFFA = OFF or locked out
MPA1 OFFA ON VIN VIN pfet_g5v0d10v5 W=2 L=0.5
MPA2 OFFA RUN VIN VIN pfet_g5v0d10v5 W=2 L=0.5
MNA1 OFFA ON NA VSS nfet_g5v0d10v5 W=4 L=0.5 ; the off switches' gates in tens of ns
MNA2 NA RUN VSS VSS nfet_g5v0d10v5 W=4 L=0.5

* ONA = ON and not locked out
MPON ONA OFFA VIN VIN pfet_g5v0d10v5 W=4 L=0.5 ; the gate pull-up's gate in tens of ns
MNON ONA OFFA VSS VSS nfet_g5v0d10v5 W=2 L=0.5

* DONEA = DONE and not locked out
MPD1 DONEB DONE VIN VIN pfet_g5v0d10v5 W=1 L=0.5
MPD2 DONEB RUN VIN VIN pfet_g5v0d10v5 W=1 L=0.5
MND1 DONEB DONE ND VSS nfet_g5v0d10v5 W=1 L=0.5
MND2 ND RUN VSS VSS nfet_g5v0d10v5 W=1 L=0.5
MPDO DONEA DONEB VIN VIN pfet_g5v0d10v5 W=1 L=0.5
MNDO DONEA DONEB VSS VSS nfet_g5v0d10v5 W=1 L=0.5
.ends
