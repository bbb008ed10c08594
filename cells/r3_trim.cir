.subckt r3_trim R3B VSS VDIG TRIM0 TRIM1 TRIM2 TRIM3
* bit inverters on VDIG
MPI0 G0 TRIM0 VDIG VDIG pfet_g5v0d10v5 W=1 L=0.5
MNI0 G0 TRIM0 VSS VSS nfet_g5v0d10v5 W=0.5 L=0.5
MPI1 G1 TRIM1 VDIG VDIG pfet_g5v0d10v5 W=1 L=0.5
MNI1 G1 TRIM1 VSS VSS nfet_g5v0d10v5 W=0.5 L=0.5
MPI2 G2 TRIM2 VDIG VDIG pfet_g5v0d10v5 W=1 L=0.5
MNI2 G2 TRIM2 VSS VSS nfet_g5v0d10v5 W=0.5 L=0.5
MPI3 G3 TRIM3 VDIG VDIG pfet_g5v0d10v5 W=1 L=0.5
MNI3 G3 TRIM3 VSS VSS nfet_g5v0d10v5 W=0.5 L=0.5

* 1 u, 2.9 kOhm, 0.5 % of VREF
RU0A R3B N1 VSS res_high_po_0p69 W=0.69 L=5 ; one unit, 2.88 kOhm at tt

* 2 u
RU1A N1 N1A VSS res_high_po_0p69 W=0.69 L=5
RU1B N1A N2 VSS res_high_po_0p69 W=0.69 L=5

* 4 u
RU2A N2 N2A VSS res_high_po_0p69 W=0.69 L=5
RU2B N2A N2B VSS res_high_po_0p69 W=0.69 L=5
RU2C N2B N2C VSS res_high_po_0p69 W=0.69 L=5
RU2D N2C N3 VSS res_high_po_0p69 W=0.69 L=5

* 8 u
RU3A N3 N3A VSS res_high_po_0p69 W=0.69 L=5
RU3B N3A N3B VSS res_high_po_0p69 W=0.69 L=5
RU3C N3B N3C VSS res_high_po_0p69 W=0.69 L=5
RU3D N3C N3D VSS res_high_po_0p69 W=0.69 L=5
RU3E N3D N3E VSS res_high_po_0p69 W=0.69 L=5
RU3F N3E N3F VSS res_high_po_0p69 W=0.69 L=5
RU3G N3F N3G VSS res_high_po_0p69 W=0.69 L=5
RU3H N3G VSS VSS res_high_po_0p69 W=0.69 L=5

* shorting switches, closed while their bit is low
MS0 R3B G0 N1 VSS nfet_g5v0d10v5 W=40 L=0.5 nf=4 ; 0.2 kOhm at ss, -40 C, VDIG 1.62 V, under u/10
MS1 N1 G1 N2 VSS nfet_g5v0d10v5 W=40 L=0.5 nf=4
MS2 N2 G2 N3 VSS nfet_g5v0d10v5 W=40 L=0.5 nf=4
MS3 N3 G3 VSS VSS nfet_g5v0d10v5 W=40 L=0.5 nf=4
.ends
