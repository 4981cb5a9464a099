* power-down current of the channel, both supplies, reference excluded
* SPDX-License-Identifier: Apache-2.0
.include ip/afe.spice
.param rwe = {1/3}

* supplies
VAVDD AVDD 0 {avdd}
VDVDD DVDD 0 {vdd}

* cell and pin sources
.include bench/cell.inc

* power-down held high through its driver's impedance
VPD pd_drive 0 {vdd}

* cell potential input through the DAC's output resistance
VVIN vin_drive 0 {rwe*avdd}

* no cell current: the injection source rests at 0 V, as the electrodes do
VINJ inj_drive 0 0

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
