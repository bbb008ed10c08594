.subckt ilimit VIN VSS VOUT PG IFLAT
* replica
MPR R PG VIN VIN pfet_g5v0d10v5 W=2.5 L=0.5 ; 1/2000 of the pass device at its own L, so 5 uA at 10 mA
* drain held at VOUT
MNV VGC IFLAT VSS VSS nfet_g5v0d10v5 W=0.5 L=2 ; 0.25 uA
MPV VGC VGC VOUT VOUT pfet_g5v0d10v5 W=1 L=1 ; own well, VGC one VSG under VOUT
MPC C VGC R R pfet_g5v0d10v5 W=60 L=1 nf=60 ; own well, 60 fingers of MPV, so R is at VOUT at the limit (15 uA)
* reference
MNR0 C IFLAT VSS VSS nfet_g5v0d10v5 W=13 L=2 ; 6.5 uA, 13 mA in a short
MNR1 C IFLAT SF VSS nfet_g5v0d10v5 W=21 L=2 ; 10.5 uA more with VOUT up, 34 mA in all
MNFB SF VOUT VSS VSS nfet_g5v0d10v5 W=4 L=1 ; folds back below about 0.9 V at VOUT
* excess into PG
MNE C C VSS VSS nfet_g5v0d10v5 W=1 L=1
MNM D C VSS VSS nfet_g5v0d10v5 W=8 L=1 ; gain 8
MPD D D VIN VIN pfet_g5v0d10v5 W=1 L=1
MPO PG D VIN VIN pfet_g5v0d10v5 W=10 L=1 ; gain 10, lifts PG over the EA's 28 uA pull-down in a short
.ends
