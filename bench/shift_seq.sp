shift_seq: level shifters and wake timer through one wake and one power-down
* SPDX-License-Identifier: Apache-2.0
.include ip/afe.spice
.param rwe = {1/3}
.param tfall = 2u trise = 30u

* supplies
VAVDD AVDD 0 {avdd}
VDVDD DVDD 0 {vdd}

* cell and pin sources
.include bench/cell.inc

* power-down, released at tfall and asserted again at trise, 5 ns edges
VPD pd_drive 0 PWL(0 {vdd} {tfall} {vdd} {tfall + 5n} 0 {trise} 0 {trise + 5n} {vdd})

* cell potential input at V_WE, no cell current once the loops close
VVIN vin_drive 0 {rwe*avdd}
VINJ inj_drive 0 {rwe*avdd}

Xafe CE RE WE VIN IREF PD CKP CKN AVDD DVDD 0 afe

* counter clock pins, 18 dfrtp_1 at 1.788 fF plus 10 fF of wire
CCKP CKP 0 42.2f
CCKN CKN 0 42.2f

* cell at rest
.ic v(CE)=0 v(RE)=0 v(WE_CELL)=0 v(WE)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save PD xafe.rdy xafe.pd3 xafe.pd3b xafe.en3 xafe.en3b
* The first microsecond settles the start from uic and is not recorded.
tran 10n 32u 1u uic
wrdata shift_seq.txt v(PD) v(xafe.rdy) v(xafe.pd3) v(xafe.pd3b) v(xafe.en3) v(xafe.en3b)
.endc
.end
