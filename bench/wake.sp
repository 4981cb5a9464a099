* wake: release from power-down, one start and one polarity a run
* SPDX-License-Identifier: Apache-2.0
.include ip/afe.spice
.param rwe = {1/3}
.param icell = 1.2u

* supplies
VAVDD AVDD 0 {avdd}
VDVDD DVDD 0 {vdd}

* cell and pin sources
.include bench/cell.inc

* power-down released at 5 us with a real edge
VPD pd_drive 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)

* cell potential input at V_WE
VVIN vin_drive 0 {rwe*avdd}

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

* start from rest: electrodes and Cdl at 0 V
* The runs from power-down drop this line and uic, so they start at the
* operating point with PD high.
.ic v(CE)=0 v(RE)=0 v(WE_CELL)=0 v(WE)=0

* Default reltol leaves about 1% of numerical period jitter, which the 0.5% band
* can't tell from settling, so the rings are integrated at reltol = 1e-4.
.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save CKP CKN RE CE WE_CELL xafe.fb xafe.vwe xafe.wen xafe.rdy vam#branch
tran 20n 180u uic
wrdata wake.txt v(CKP) v(CKN) v(WE_CELL,RE) v(CE) v(RE) v(xafe.fb) v(xafe.vwe) v(xafe.wen) v(xafe.rdy) i(vam)
.endc
.end
