.subckt lockout VIN VSS ON DONE OFFA ONA DONEA
* sense string
* The threshold is set by the string's ratio and MNC's gate voltage at about 150 nA, so the
* resistor corner moves the current but not the ratio. With ON low (EN low), MNS opens
* the string's foot and every node of the string rests at VIN with no current.
RH1 VIN H1 VSS res_high_po_0p35 W=0.35 L=500 ; 2 mm shorted by MPH once running, for hysteresis
RH2 H1 H2 VSS res_high_po_0p35 W=0.35 L=500
RH3 H2 H3 VSS res_high_po_0p35 W=0.35 L=500
RH4 H3 TOP VSS res_high_po_0p35 W=0.35 L=500
MPH TOP LOCK VIN VIN pfet_g5v0d10v5 W=1 L=0.5
RT1 TOP T1 VSS res_high_po_0p35 W=0.35 L=300 ; 4.8 mm above TAP and 2.25 mm below
RT2 T1 T2 VSS res_high_po_0p35 W=0.35 L=500
RT3 T2 T3 VSS res_high_po_0p35 W=0.35 L=500
RT4 T3 T4 VSS res_high_po_0p35 W=0.35 L=500
RT5 T4 T5 VSS res_high_po_0p35 W=0.35 L=500
RT6 T5 T6 VSS res_high_po_0p35 W=0.35 L=500
RT7 T6 T7 VSS res_high_po_0p35 W=0.35 L=500
RT8 T7 T8 VSS res_high_po_0p35 W=0.35 L=500
RT9 T8 T9 VSS res_high_po_0p35 W=0.35 L=500
RT10 T9 TAP VSS res_high_po_0p35 W=0.35 L=500
RB1 TAP B1 VSS res_high_po_0p35 W=0.35 L=500
RB2 B1 B2 VSS res_high_po_0p35 W=0.35 L=500
RB3 B2 B3 VSS res_high_po_0p35 W=0.35 L=500
RB4 B3 BW VSS res_high_po_0p35 W=0.35 L=300
RB4W BW B4 VSS res_high_po_0p35 W=0.35 L=200 ; tap for the early warning, 0.45 mm above SENSE
RB5 B4 SENSE VSS res_high_po_0p35 W=0.35 L=250
MNC1 SENSE TAP NC VSS nfet_g5v0d10v5 W=2 L=20 ; with MNC2 a 2/40 device in moderate inversion, four times the old area for less mismatch
MNC2 NC TAP NS VSS nfet_g5v0d10v5 W=2 L=20
MNS NS ON VSS VSS nfet_g5v0d10v5 W=1 L=1 ; no current while EN is low

* comparator decision
MPI1 OK SENSE VIN VIN pfet_g5v0d10v5 W=0.84 L=8 ; long for little crowbar current on a slow input, large for its threshold's mismatch
MNI1 OK SENSE VSS VSS nfet_g5v0d10v5 W=0.84 L=8

* memory of a run since EN rose
* RAN is set by DONER, not by RUN, because on a fast power-up ramp RUN can pulse while the
* core is still starting. It is cleared while EN is low, and its 50 fF to VSS, 50 fF on RANB
* to VIN and the stronger pull-up on RANB make it come up low, so the first start does not
* wait. Without CKB, and with a fast first fill of CT, RAN flipped as DONE rose at 4.5 V.
MPK1 RANB RAN VIN VIN pfet_g5v0d10v5 W=0.84 L=0.5
MNK1 RANB RAN VSS VSS nfet_g5v0d10v5 W=0.42 L=1
MPK2 RAN RANB VIN VIN pfet_g5v0d10v5 W=0.42 L=1
MNK2 RAN RANB VSS VSS nfet_g5v0d10v5 W=0.42 L=1
MNSET RANB DONER VSS VSS nfet_g5v0d10v5 W=1 L=0.5 ; overrides MPK1
MNRST RAN ONB VSS VSS nfet_g5v0d10v5 W=1 L=0.5 ; overrides MPK2
CK RAN VSS cap_mim_m3_1 W=5 L=5 MF=1
CKB RANB VIN cap_mim_m3_1 W=5 L=5 MF=1

* decision with hysteresis
* OK can hover near half of VIN at a trip, because each release and return of the load moves
* VIN by tens of millivolts within a microsecond. A Schmitt trigger turns it into one clean
* OKB that both the lockout and the hold latch read, so the regulator is never locked out
* without HOLD being set.
MPST1 PS OK VIN VIN pfet_g5v0d10v5 W=0.42 L=0.5
MPST2 OKB OK PS VIN pfet_g5v0d10v5 W=0.42 L=0.5
MNST2 OKB OK NSH VSS nfet_g5v0d10v5 W=0.42 L=0.5
MNST1 NSH OK VSS VSS nfet_g5v0d10v5 W=0.42 L=0.5
MPSTF PS OKB VSS VIN pfet_g5v0d10v5 W=0.42 L=0.5
MNSTF NSH OKB VIN VSS nfet_g5v0d10v5 W=0.42 L=0.5
MPOD OKD OKB VIN VIN pfet_g5v0d10v5 W=0.42 L=0.5
MNOD OKD OKB VSS VSS nfet_g5v0d10v5 W=0.42 L=0.5

* hold set, FILLB = not (RAN and OKB)
MPT1 FILLB RAN VIN VIN pfet_g5v0d10v5 W=0.42 L=0.5
MPT2 FILLB OKB VIN VIN pfet_g5v0d10v5 W=0.42 L=0.5
MNT1 FILLB RAN NT VSS nfet_g5v0d10v5 W=0.42 L=0.5
MNT2 NT OKB VSS VSS nfet_g5v0d10v5 W=0.42 L=0.5

* release wait
* Once the regulator has run, CT is kept at VIN while it runs and while the comparator reads a
* low input, so a trip of only 100 ns still starts a full wait. A copy of MNC's current drains
* it in about 1 ms once HOLD is set and the comparator has released.
* FILL = RAN and (not HOLD or not OKD)
* It takes RANB, so it puts no PMOS gate on RAN that VIN could lift on a power-up. It reads
* HOLD itself, not HOLDB, so the refill waits until the latch has flipped (with HOLDB the
* refill raced the clear and left HOLD oscillating at half of VIN).
MPG1 NG RANB VIN VIN pfet_g5v0d10v5 W=0.42 L=0.5
MPG2 FILL HOLD NG VIN pfet_g5v0d10v5 W=0.42 L=0.5
MPG3 FILL OKD NG VIN pfet_g5v0d10v5 W=0.42 L=0.5
MNG1 FILL RANB VSS VSS nfet_g5v0d10v5 W=0.42 L=0.5
MNG2 FILL HOLD NG2 VSS nfet_g5v0d10v5 W=0.42 L=0.5
MNG3 NG2 OKD VSS VSS nfet_g5v0d10v5 W=0.42 L=0.5
MPG4 KEEPB FILL VIN VIN pfet_g5v0d10v5 W=0.42 L=0.5
MNG4 KEEPB FILL VSS VSS nfet_g5v0d10v5 W=0.42 L=0.5
MPF WAIT KEEPB VIN VIN pfet_g5v0d10v5 W=0.42 L=2 ; about 1 us to fill CT, a gentler step for the latches
CT WAIT VSS cap_mim_m3_1 W=52 L=52 MF=1 ; 5.4 pF, 0.9 to 1.7 ms with the sink near the thresholds
MNW1 WAIT TAP W1 VSS nfet_g5v0d10v5 W=0.42 L=20 ; sixteen in series, 1/38 of MNC, about 3.4 nA
MNW2 W1 TAP W2 VSS nfet_g5v0d10v5 W=0.42 L=20
MNW3 W2 TAP W3 VSS nfet_g5v0d10v5 W=0.42 L=20
MNW4 W3 TAP W4 VSS nfet_g5v0d10v5 W=0.42 L=20
MNW5 W4 TAP W5 VSS nfet_g5v0d10v5 W=0.42 L=20
MNW6 W5 TAP W6 VSS nfet_g5v0d10v5 W=0.42 L=20
MNW7 W6 TAP W7 VSS nfet_g5v0d10v5 W=0.42 L=20
MNW8 W7 TAP W8 VSS nfet_g5v0d10v5 W=0.42 L=20
MNW9 W8 TAP W9 VSS nfet_g5v0d10v5 W=0.42 L=20
MNW10 W9 TAP W10 VSS nfet_g5v0d10v5 W=0.42 L=20
MNW11 W10 TAP W11 VSS nfet_g5v0d10v5 W=0.42 L=20
MNW12 W11 TAP W12 VSS nfet_g5v0d10v5 W=0.42 L=20
MNW13 W12 TAP W13 VSS nfet_g5v0d10v5 W=0.42 L=20
MNW14 W13 TAP W14 VSS nfet_g5v0d10v5 W=0.42 L=20
MNW15 W14 TAP W15 VSS nfet_g5v0d10v5 W=0.42 L=20
MNW16 W15 TAP VSS VSS nfet_g5v0d10v5 W=0.42 L=20

* CT empty while EN is low
MPO ONB ON VIN VIN pfet_g5v0d10v5 W=0.42 L=0.5
MNO ONB ON VSS VSS nfet_g5v0d10v5 W=0.42 L=0.5
MNE WAIT ONB VSS VSS nfet_g5v0d10v5 W=1 L=0.5

* drained
MPR READY WAIT VIN VIN pfet_g5v0d10v5 W=0.42 L=4 ; long, WAIT falls at about 1 V/ms
MNR READY WAIT VSS VSS nfet_g5v0d10v5 W=0.42 L=4
MPEB EMPTYB READY VIN VIN pfet_g5v0d10v5 W=0.42 L=0.5
MNEB EMPTYB READY VSS VSS nfet_g5v0d10v5 W=0.42 L=0.5

* hold latch, set by FILLB and cleared once CT has drained
* A trip can be a pulse of 100 ns, because the load's release lifts VIN through the source
* before MPH has moved the string. HOLD latches it at once, and a READY that wavers with
* VIN after the release cannot set it again. CQ and CQB hold its state through the first
* fill of CT and make it come up clear.
MPQ1 HOLD FILLB VIN VIN pfet_g5v0d10v5 W=0.42 L=0.5
MPQ2 HOLD HOLDB VIN VIN pfet_g5v0d10v5 W=0.42 L=0.5
MNQ1 HOLD FILLB NQ1 VSS nfet_g5v0d10v5 W=0.42 L=0.5
MNQ2 NQ1 HOLDB VSS VSS nfet_g5v0d10v5 W=0.42 L=0.5
MPQ3 HOLDB HOLD VIN VIN pfet_g5v0d10v5 W=0.42 L=0.5
MPQ4 HOLDB EMPTYB VIN VIN pfet_g5v0d10v5 W=0.42 L=0.5
MNQ3 HOLDB HOLD NQ2 VSS nfet_g5v0d10v5 W=0.42 L=0.5
MNQ4 NQ2 EMPTYB VSS VSS nfet_g5v0d10v5 W=0.42 L=0.5
CQ HOLD VSS cap_mim_m3_1 W=5 L=5 MF=1
CQB HOLDB VIN cap_mim_m3_1 W=5 L=5 MF=1

* LOCK = not (OKD and not HOLD), RUN its inverse
MPL1 LOCK OKD VIN VIN pfet_g5v0d10v5 W=0.42 L=1
MPL2 LOCK HOLDB VIN VIN pfet_g5v0d10v5 W=0.42 L=1
MNL1 LOCK OKD NL VSS nfet_g5v0d10v5 W=0.42 L=1
MNL2 NL HOLDB VSS VSS nfet_g5v0d10v5 W=0.42 L=1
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

* DONER = DONE and not locked out
MPD1 DONEB DONE VIN VIN pfet_g5v0d10v5 W=1 L=0.5
MPD2 DONEB RUN VIN VIN pfet_g5v0d10v5 W=1 L=0.5
MND1 DONEB DONE ND VSS nfet_g5v0d10v5 W=1 L=0.5
MND2 ND RUN VSS VSS nfet_g5v0d10v5 W=1 L=0.5
MPDO DONER DONEB VIN VIN pfet_g5v0d10v5 W=1 L=0.5
MNDO DONER DONEB VSS VSS nfet_g5v0d10v5 W=1 L=0.5

* early warning
* The core's reference sags several percent before the trip (0.55 V at 1.63 V of input at
* the fast corner), and in dropout the power good then reads a falling VOUT as good. A copy
* of the first inverter on BW flips about 100 mV of input above the trip and takes DONEA
* down, so PGOOD is low there.
MPIW OKW BW VIN VIN pfet_g5v0d10v5 W=0.84 L=8 ; as MPI1, so the two track
MNIW OKW BW VSS VSS nfet_g5v0d10v5 W=0.84 L=8

* DONEA = DONER and the input above the warning level
MPV1 DONEWB DONER VIN VIN pfet_g5v0d10v5 W=1 L=0.5
MPV2 DONEWB OKW VIN VIN pfet_g5v0d10v5 W=1 L=0.5
MNV1 DONEWB DONER NV VSS nfet_g5v0d10v5 W=1 L=0.5
MNV2 NV OKW VSS VSS nfet_g5v0d10v5 W=1 L=0.5
MPVO DONEA DONEWB VIN VIN pfet_g5v0d10v5 W=1 L=0.5
MNVO DONEA DONEWB VSS VSS nfet_g5v0d10v5 W=1 L=0.5
.ends
