.subckt pass VIN VOUT PG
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
