.subckt ilimit VIN VSS VOUT PG IFLAT
* replica
MPR R PG VIN VIN pfet_g5v0d10v5 W=5 L=0.5 ; 1/1000 of the pass device at its own L
* drain held at VOUT
MNV VGC IFLAT VSS VSS nfet_g5v0d10v5 W=0.5 L=2 ; 0.25 uA
MPV VGC VGC VOUT VOUT pfet_g5v0d10v5 W=1 L=1 ; own well, VGC one VSG under VOUT
MPC C VGC R R pfet_g5v0d10v5 W=120 L=1 nf=120 ; own well, 120 fingers of MPV, so R sits at VOUT near the limit (30 uA)
* reference
MNR0 C IFLAT VSS VSS nfet_g5v0d10v5 W=24 L=2 nf=2 ; 12 uA, the fold-back floor
MNR1 C IFLAT SF VSS nfet_g5v0d10v5 W=50 L=2 nf=4 ; 25 uA more with VOUT up
MNFB SF VOUT VSS VSS nfet_g5v0d10v5 W=4 L=1 ; folds back below about 0.9 V at VOUT
* excess into PG
MNE C C VSS VSS nfet_g5v0d10v5 W=1 L=1
MNM D C VSS VSS nfet_g5v0d10v5 W=4 L=1 ; gain 4
MPD D D VIN VIN pfet_g5v0d10v5 W=1 L=1
MPO PG D VIN VIN pfet_g5v0d10v5 W=10 L=1 ; gain 10, outruns the EA's pull-down in a short
.ends
