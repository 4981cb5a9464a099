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

* cell current
* A floating electrode carries no net faradaic current, so nothing may flow
* before op2 holds WE. The current starts as the channel's own WEN rises, with
* an edge of about 10 ns from the RC copy of WEN below. It is drawn from the WE
* side of the cell and returns to ground, as in transfer, so Rs carries no DC
* current; the injection resistor of the cell model is bootstrapped so that it
* carries nothing.
EINJ inj_drive 0 WE_CELL 0 1
BWEN wen_copy 0 V = v(xafe.wen)
RWEN wen_copy wen_edge 10k
CWEN wen_edge 0 1p
BWAKE WE_CELL 0 I = {icell} * min(max(v(wen_edge) / {vdd}, 0), 1)

Xafe CE RE WE VIN IREF PD CKP CKN AVDD DVDD 0 afe
CCKP CKP 0 42f
CCKN CKN 0 42f

.option reltol=1e-4
