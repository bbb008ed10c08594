.subckt lockout VIN VSS OFF ON DONE OFFA ONA DONEA
* input sense
* SENSE rises once MPS carries about 270 nA into the string, near its zero-TC current. At the
* three corners the string's process corner moves that current against MPS's own, which keeps
* the threshold within 1.76 to 1.90 V; with the passives against the transistors it is not.
MPS SENSE OFF VIN VIN pfet_g5v0d10v5 W=0.42 L=20 ; no current while EN is low
RS1 SENSE S1 VSS res_high_po_0p35 W=0.35 L=500 ; 3 MOhm while locked out
RS2 S1 S2 VSS res_high_po_0p35 W=0.35 L=500
RS3 S2 S3 VSS res_high_po_0p35 W=0.35 L=500
RS4 S3 S4 VSS res_high_po_0p35 W=0.35 L=500
RS5 S4 S5 VSS res_high_po_0p35 W=0.35 L=500
RS6 S5 S6 VSS res_high_po_0p35 W=0.35 L=500
RS7 S6 VSS VSS res_high_po_0p35 W=0.35 L=250 ; in series once running, about 60 mV of hysteresis
MNH S6 LOCK VSS VSS nfet_g5v0d10v5 W=1 L=0.5 ; shorts RS7 while locked out

* decision
MPI1 LOCK SENSE VIN VIN pfet_g5v0d10v5 W=0.42 L=4 ; long, little crowbar current on a slow input
MNI1 LOCK SENSE VSS VSS nfet_g5v0d10v5 W=0.42 L=4
MPI2 RUN LOCK VIN VIN pfet_g5v0d10v5 W=0.42 L=1
MNI2 RUN LOCK VSS VSS nfet_g5v0d10v5 W=0.42 L=1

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
