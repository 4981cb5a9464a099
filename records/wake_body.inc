* wake-up of the channel from power-down, one run, started by the deck's .ic
* SPDX-License-Identifier: Apache-2.0
.param rwe = {1/3}

* supplies
VAVDD AVDD 0 {avdd}
VDVDD DVDD 0 {vdd}

* cell and pin sources
.include bench/cell.inc

* power-down released at 5 us with a real edge
VPD pd_drive 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)

* cell potential input: V_in = V_WE - V_cell
VVIN vin_drive 0 {rwe*avdd - vcell}

* cell current, on as PD falls, as in the wake testbench
EINJ inj_drive 0 WE_CELL 0 1
IWAKE WE_CELL 0 pwl(0 0 5u 0 5.01u {icell})

Xafe CE RE WE VIN IREF PD CKP CKN AVDD DVDD 0 afe
CCKP CKP 0 42f
CCKN CKN 0 42f

.option reltol=1e-4
