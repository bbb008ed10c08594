* jinsupply top level: the five blocks, the output capacitor and estimated wire loads

* Wire loads are estimated, not extracted: 0.1 fF per um of metal 2 or 3 over a route length
* guessed from the floorplan, plus 1 fF a gate or pin; supply and output routes get 25 mOhm per
* square of metal 4, 20 um wide.
.subckt ldo_core VIN VSS VOUT VDIG MODE FB_DIV FB_EA TRIM0 TRIM1 TRIM2 TRIM3
* blocks
Xbgr vin_core VSS REF IFLAT IBLEED VGO VGO DONE VDIG TRIM0 TRIM1 TRIM2 TRIM3 bgr
Xmode vin_core VDIG VSS MODE FAST FASTB mode_ls
Xea vin_core VSS vout_pass REF FB_EA IFLAT FAST FASTB ea
Xdiv VOUT FB_DIV VSS IBLEED divider

* output capacitor, 200 pF as stacked MIM (cap_mim_m3_1 under cap_mim_m3_2, 1.8 pF each per 30 x 30 um)
XCout1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55
XCout2 VOUT VSS sky130_fd_pr__cap_mim_m3_2 W=30 L=30 MF=55 m=55

* supply and output routes
Rw_vin VIN vin_core 0.1
Rw_vout vout_pass VOUT 0.1

* signal routes
Cw_ref REF VSS 20f
Cw_fb_div FB_DIV VSS 15f
Cw_fb_ea FB_EA VSS 10f
Cw_iflat IFLAT VSS 30f
Cw_ibleed IBLEED VSS 30f
Cw_fast FAST VSS 30f
Cw_fastb FASTB VSS 30f
Cw_vgo VGO VSS 10f
.ends ldo_core

* trim at code 8 until the logic drives it
.subckt ldo_open VIN VSS VOUT VDIG MODE FB_DIV FB_EA
X1 VIN VSS VOUT VDIG MODE FB_DIV FB_EA VSS VSS VSS VDIG ldo_core
.ends ldo_open

.subckt ldo VIN VSS VOUT VDIG MODE
X1 VIN VSS VOUT VDIG MODE FB FB ldo_open
.ends ldo
