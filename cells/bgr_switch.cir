.subckt bgr_switch VIN VSS OFF VBGR DONE
* header, on while enabled
MPH VBGR OFF VIN VIN pfet_g5v0d10v5 W=20 L=0.5 nf=2 ; under 10 mV at the bandgap's 10 uA, 2.1 V, ss, -40 C

* discharge while off
MNS VBGR OFF VSS VSS nfet_g5v0d10v5 W=2 L=0.5 ; empties the bandgap's supply in a few us
MND DONE OFF VSS VSS nfet_g5v0d10v5 W=1 L=0.5 ; start-up injects again at the next enable
.ends
