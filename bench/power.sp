* active power of the channel at -1.2, 0 and +1.2 uA
.include ip/afe.spice
.param rwe = {1/3}
.param icell = 0

* supplies
VAVDD AVDD 0 {avdd}
VDVDD DVDD 0 {vdd}

* awake from the start, power-down low through its driver's impedance
VPD pd_drive 0 0
RPD pd_drive PD 1k

* bench reference current from its own supply
VREFSUP refsup 0 {avdd}
IREF refsup IREF_PIN 1u
RREF IREF_PIN 0 1G
VIREF IREF_PIN IREF 0

* cell potential input at V_cell = 0
VVIN vin_drive 0 {rwe*avdd}
RVIN vin_drive VIN 10k

* Randles cell, ammeter in series with WE
RS CE RE 10k
RCT RE WE_CELL 650k
CDL RE WE_CELL 1n
VWE_AMMETER WE WE_CELL 0

* cell current set by a source through 10 Mohm into the WE node
VINJ inj_drive 0 {rwe*avdd - icell*10Meg}
RINJ inj_drive WE_CELL 10Meg

Xafe CE RE WE VIN IREF PD CKP CKN AVDD DVDD 0 afe
CCKP CKP 0 42f
CCKN CKN 0 42f

.ic v(CE)={rwe*avdd} v(RE)={rwe*avdd} v(WE_CELL)={rwe*avdd} v(WE)={rwe*avdd}

.control
set wr_singlescale
set wr_vecnames
save i(VAVDD) i(VDVDD) i(VWE_AMMETER)
alterparam icell = -1.2u
reset
tran 20n 50u uic
wrdata power_m1p2.txt i(VAVDD) i(VDVDD) i(VWE_AMMETER)
alterparam icell = 0
reset
tran 20n 50u uic
wrdata power_0.txt i(VAVDD) i(VDVDD) i(VWE_AMMETER)
alterparam icell = 1.2u
reset
tran 20n 50u uic
wrdata power_p1p2.txt i(VAVDD) i(VDVDD) i(VWE_AMMETER)
.endc
.end
