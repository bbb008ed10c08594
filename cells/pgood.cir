.subckt pgood VIN VSS VDIG TAP VREF DONE IFLAT PGOOD
* comparator, TAP against VREF
MNT TAIL IFLAT VSS VSS nfet_g5v0d10v5 W=1 L=2 ; 0.5 uA from the EA's 1 uA diode
MN1 D1 TAP TAIL VSS nfet_05v0_nvt W=10 L=1 ; low input common mode, 3 mV sigma against a 15 mV window
MN2 CMP VREF TAIL VSS nfet_05v0_nvt W=10 L=1
MP1 D1 D1 VIN VIN pfet_g5v0d10v5 W=2 L=4
MP2 CMP D1 VIN VIN pfet_g5v0d10v5 W=2 L=4

* hysteresis, on while BAD is low
MPH HS D1 VIN VIN pfet_g5v0d10v5 W=1 L=9 ; 23 to 32 mV at VOUT over the corners; the long channel keeps its mismatch small
MPHS CMP BAD HS VIN pfet_g5v0d10v5 W=1 L=0.5

* second stage, trips where the pair balances
MP3 LOW CMP VIN VIN pfet_g5v0d10v5 W=2 L=4 ; as MP1, so 0.25 uA at balance
MNS LOW IFLAT VSS VSS nfet_g5v0d10v5 W=0.5 L=2 ; 0.25 uA, equal to MP3 at balance

* falling-edge filter
* CF goes to VIN: on a brown-out VIN falls faster than MNFI discharges GOODF, and a grounded
* CF would hold MPB off.
MPF GOODF LOW VIN VIN pfet_g5v0d10v5 W=1 L=0.5 ; resets the filter at once, so the rising edge is not delayed
MNF GOODF LOW FS VSS nfet_g5v0d10v5 W=1 L=0.5
MNFI FS IFLAT VSS VSS nfet_g5v0d10v5 W=1 L=20 ; a twentieth of the EA's diode, about 50 nA: 1.5 to 3.2 us with CF
CF GOODF VIN cap_mim_m3_1 W=7 L=7 MF=1
MPB BAD GOODF VIN VIN pfet_g5v0d10v5 W=2 L=0.5 ; trips about a threshold under VIN
MNB BAD IFLAT VSS VSS nfet_g5v0d10v5 W=0.5 L=2 ; 0.25 uA, only while PGOOD is low
MPBD BAD DONE VIN VIN pfet_g5v0d10v5 W=0.42 L=0.5 ; BAD high while DONE is low, since nothing else drives it without bias

* rising-edge delay
* PGOOD rises only once the filtered result has been good, with DONE high, for 50 to 120 us,
* counted by a current from IFLAT on CA. Without bias the comparator cannot be trusted, and
* on a restart VOUT rises in under 20 us while Cff makes TAP lead it.
MPBI BADB BAD VIN VIN pfet_g5v0d10v5 W=0.42 L=0.5
MNBI BADB BAD VSS VSS nfet_g5v0d10v5 W=0.42 L=0.5
MPAD ARM DONE VIN VIN pfet_g5v0d10v5 W=1 L=0.5 ; resets CA in tens of ns
MPAB ARM BADB VIN VIN pfet_g5v0d10v5 W=1 L=0.5
MNAD ARM DONE AS1 VSS nfet_g5v0d10v5 W=1 L=0.5
MNAB AS1 BADB AS2 VSS nfet_g5v0d10v5 W=1 L=0.5
MNAI1 AS2 IFLAT AS3 VSS nfet_g5v0d10v5 W=1 L=20 ; two in series, half of MNFI, about 25 nA
MNAI2 AS3 IFLAT VSS VSS nfet_g5v0d10v5 W=1 L=20
CA ARM VIN cap_mim_m3_1 W=20 L=20 MF=1 ; to VIN as CF
MPAM ARMED ARM VIN VIN pfet_g5v0d10v5 W=0.42 L=2 ; long, ARM falls slowly
MNAM ARMED ARM VSS VSS nfet_g5v0d10v5 W=0.42 L=2
MPAW WAITING ARMED VIN VIN pfet_g5v0d10v5 W=0.42 L=0.5
MNAW WAITING ARMED VSS VSS nfet_g5v0d10v5 W=0.42 L=0.5

* GOOD = not BAD and not WAITING, in the VIN domain
MPR1 GR BAD VIN VIN pfet_g5v0d10v5 W=1 L=0.5
MPR2 GOOD WAITING GR VIN pfet_g5v0d10v5 W=1 L=0.5
MNR1 GOOD BAD VSS VSS nfet_g5v0d10v5 W=1 L=0.5
MNR2 GOOD WAITING VSS VSS nfet_g5v0d10v5 W=1 L=0.5 ; GOOD low until the start-up releases and the delay has run

* to VDIG
* A plain VDIG inverter takes the VIN-level GOOD. GOOD rests at 0 while VIN is absent, so
* PGOOD reads low then.
MPD1 GOODB GOOD VDIG VDIG pfet_g5v0d10v5 W=1 L=0.5 ; off for any GOOD above VDIG
MND1 GOODB GOOD VSS VSS nfet_g5v0d10v5 W=1 L=0.5
MPD2 PGOOD GOODB VDIG VDIG pfet_g5v0d10v5 W=2 L=0.5 ; drives the pin
MND2 PGOOD GOODB VSS VSS nfet_g5v0d10v5 W=1 L=0.5
.ends
