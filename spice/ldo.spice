* jinsupply top level: the blocks, the output capacitor and estimated wire loads

* Wire loads are estimated, not extracted: 0.1 fF per um of metal 2 or 3 over a route length
* guessed from the floorplan, plus 1 fF a gate or pin; supply and output routes get 25 mOhm per
* square of metal 4, 20 um wide.
.subckt ldo_open VIN VSS VOUT VDIG EN MODE TRIM0 TRIM1 TRIM2 TRIM3 PGOOD FB_DIV FB_EA
* blocks
Xmode vin_core VDIG VSS MODE EN FAST FASTB ON OFF mode_ls
Xswitch vin_core VSS OFF VBGR DONE bgr_switch
Xbgr VBGR VSS REF VREF IFLAT IBLEED VGO VGO DONE VDIG TRIM0 TRIM1 TRIM2 TRIM3 bgr
Xlock vin_core VSS ON DONE OFFA ONA DONEA lockout
Xea vin_core VSS REF FB_EA IFLAT FAST FASTB ONA OFFA PG ea
Xpass vin_core vout_pass PG pass
Xslope vin_core VSS PG IFLAT FAST OFFA slope
Xdiv VOUT FB_DIV VSS IBLEED OFFA TAP divider
Xpgood vin_core VSS VDIG TAP VREF DONEA IFLAT PGOOD pgood

* output capacitor, 200 pF as stacked MIM (cap_mim_m3_1 under cap_mim_m3_2, 1.8 pF each per 30 x 30 um)
XCout1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55
XCout2 VOUT VSS sky130_fd_pr__cap_mim_m3_2 W=30 L=30 MF=55 m=55

* supply and output routes
Rw_vin VIN vin_core 0.1
Rw_vout vout_pass VOUT 0.1

* signal routes
Cw_ref REF VSS 20f
Cw_vref VREF VSS 15f
Cw_fb_div FB_DIV VSS 15f
Cw_fb_ea FB_EA VSS 10f
Cw_pg PG VSS 10f
Cw_tap TAP VSS 15f
Cw_iflat IFLAT VSS 40f
Cw_ibleed IBLEED VSS 30f
Cw_fast FAST VSS 30f
Cw_fastb FASTB VSS 30f
Cw_on ON VSS 30f
Cw_off OFF VSS 40f
Cw_done DONE VSS 10f
Cw_offa OFFA VSS 40f
Cw_ona ONA VSS 30f
Cw_donea DONEA VSS 10f
Cw_vgo VGO VSS 10f
.ends ldo_open

.subckt ldo VIN VSS VOUT VDIG EN MODE TRIM0 TRIM1 TRIM2 TRIM3 PGOOD
X1 VIN VSS VOUT VDIG EN MODE TRIM0 TRIM1 TRIM2 TRIM3 PGOOD FB FB ldo_open
.ends ldo
