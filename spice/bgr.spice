* jinsupply bandgap: core, start-up, op-amp, R3 trim and the reference filter

.subckt bgr VIN VSS REF VREF IFLAT IBLEED VGO VG DONE VDIG TRIM0 TRIM1 TRIM2 TRIM3
Xcore VIN VSS VG VA VB VREF IFLAT IBLEED IBIAS VTAP R3B bgr_core
Xstartup VIN VSS VG VA VTAP VREF IBIAS DONE bgr_startup
Xtrim R3B VSS VDIG TRIM0 TRIM1 TRIM2 TRIM3 r3_trim

* VB, the node behind RPTAT, moves more than VA when VG moves, so it goes to INP
Xopamp VIN VSS VB VA VGO IBIAS bgr_opamp

* reference filter, 2 MOhm and 25 pF (3.2 kHz)
XRf1 VREF F1 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=500 mult=1 m=1
XRf2 F1 F2 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=500 mult=1 m=1
XRf3 F2 F3 VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=500 mult=1 m=1
XRf4 F3 REF VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=500 mult=1 m=1
XCf REF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=14 m=14
.ends bgr
