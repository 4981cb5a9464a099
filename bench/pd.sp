* power-down current of the channel, both supplies, reference excluded
.include ip/afe.spice
.param rwe = {1/3}

* supplies
VAVDD AVDD 0 {avdd}
VDVDD DVDD 0 {vdd}

* power-down held high through its driver's impedance
VPD pd_drive 0 {vdd}
RPD pd_drive PD 1k

* bench reference current, from its own supply so that it is not counted
VREFSUP refsup 0 {avdd}
IREF refsup IREF_PIN 1u
RREF IREF_PIN 0 1G
VIREF IREF_PIN IREF 0

* cell potential input through the DAC's output resistance
VVIN vin_drive 0 {rwe*avdd}
RVIN vin_drive VIN 10k

* Randles cell with the ammeter in series with WE
RS CE RE 10k
RCT RE WE_CELL 650k
CDL RE WE_CELL 1n
VWE_AMMETER WE WE_CELL 0

Xafe CE RE WE VIN IREF PD CKP CKN AVDD DVDD 0 afe
CCKP CKP 0 42f
CCKN CKN 0 42f

.ic v(CE)=0 v(RE)=0 v(WE_CELL)=0 v(WE)=0

.control
set wr_singlescale
set wr_vecnames
save i(VAVDD) i(VDVDD)
tran 100n 50u uic
wrdata supply.txt i(VAVDD) i(VDVDD)
.endc
.end
