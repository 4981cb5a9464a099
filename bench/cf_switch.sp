cf_switch: op1's Cf switch opening at RDY, with no cell current
* SPDX-License-Identifier: Apache-2.0
.include ip/afe.spice
.param rwe = {1/3}

* supplies
VAVDD AVDD 0 {avdd}
VDVDD DVDD 0 {vdd}

* cell and pin sources
.include bench/cell.inc

* power-down released at 5 us with a real edge
VPD pd_drive 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)

* cell potential input at V_WE
VVIN vin_drive 0 {rwe*avdd}

* no cell current
* The injection resistor is driven at V_WE, so it carries nothing once op2
* holds WE. Any current it carries while WE floats returns to ground through
* this source.
VINJ inj_drive 0 {rwe*avdd}

Xafe CE RE WE VIN IREF PD CKP CKN AVDD DVDD 0 afe
CCKP CKP 0 42f
CCKN CKN 0 42f

* cell at rest: electrodes and Cdl at 0 V
.ic v(CE)=0 v(RE)=0 v(WE_CELL)=0 v(WE)=0

* the wake bench's tolerance, so both read the WE current alike
.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save CE xafe.fb xafe.rdy vam#branch

* The run stops 20 us after RDY. tstop only bounds it, and a run that meets
* tstop first is refused by the measurement. RDY is looked for only after
* release, because the uic start lifts it for a nanosecond. 0.8 V lies below
* half of DVDD at every corner, and the measurement takes RDY at half of DVDD.
stop when time > 10u
tran 20n 150u uic
delete all
stop when v(xafe.rdy) > 0.8
resume
let rdy_time = time[length(time) - 1]
let end_time = rdy_time + 20u
set end_at = $&end_time
delete all
stop when time > $end_at
resume
wrdata cf_switch.txt v(CE) v(xafe.fb) v(xafe.rdy) i(vam)
.endc
.end
