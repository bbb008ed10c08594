.subckt slope VIN VSS PG IFLAT FAST OFF
* bias
MNB VB IFLAT VSS VSS nfet_g5v0d10v5 W=0.42 L=20 ; 22 nA at tt, sets the idle of the whole cell
MPR1 A A VIN VIN pfet_g5v0d10v5 W=48 L=1 ; replica of MPD
MPR2 VB VB A A pfet_g5v0d10v5 W=48 L=1 ; replica of MPCG, own well so that two VSG fit in 2.1 V at ss and -40 C
* cascode bias
MPC VC A VIN VIN pfet_g5v0d10v5 W=48 L=1 ; copy of the bias current
MNC1 VC VC VC2 VSS nfet_05v0_nvt W=1 L=4 ; adds a little to MNC2, so the sink keeps its headroom at 0.9 uA
MNC2 VC2 VC2 VSS VSS nfet_g5v0d10v5 W=0.42 L=20 ; cascode gate 1.0 to 1.4 V
* sense node, class AB
CY Y VSS cap_mim_m3_1 W=59 L=59 MF=1 ; 6.9 pF, times 3 is Cc + Cgd of the pass device with the wiring on its gate; 63 overshoots after a falling edge
MPD Y Y VIN VIN pfet_g5v0d10v5 W=48 L=1 ; sources Y on a rising input, wide for headroom at 2.1 V
MPCG ND VB Y Y pfet_g5v0d10v5 W=48 L=1 ; sinks Y on a falling input, idles at the bias current through MPD
MND ND ND VSS VSS nfet_g5v0d10v5 W=24 L=2 ; small gate area keeps the sink's mirror pole high
* outputs
MPO SU Y VIN VIN pfet_g5v0d10v5 W=144 L=1 nf=3 ; 3 x MPD into the gate on a rising input
MPSW PG FAST SU VIN pfet_g5v0d10v5 W=2 L=0.5 ; drain switch, opens in fast mode and leaves only itself on the gate
MNO SD ND VSS VSS nfet_g5v0d10v5 W=72 L=2 nf=3 ; 3 x MND out of the gate on a falling input
MNCS PG VC SD VSS nfet_g5v0d10v5 W=4 L=1 ; cascode, the gate moves from 1.0 to 4.0 V over the input range
* off in fast mode and with EN low
MNSF VC FAST VSS VSS nfet_g5v0d10v5 W=1 L=0.5 ; drops the cascode gate
MNSO VC OFF VSS VSS nfet_g5v0d10v5 W=1 L=0.5 ; drops the cascode gate
.ends
