wake-up from rest, stress case: -1.2 uA drawn from the floating WE from PD release
* SPDX-License-Identifier: Apache-2.0
.param vcell = 0
.param icell = 0
.param irelease = -1.2u
.include ip/afe.spice
.include records/wake_body.inc

* current from PD release
* This is the stress case of a current drawn from an electrode that still
* floats, which no real electrode carries: it starts as PD falls, about 4.5 us
* before op2 holds WE, and charges Cdl until then. It is drawn from the WE side
* of the cell and returns to ground, like the current of the wake testbench.
IRELEASE WE_CELL 0 pwl(0 0 5u 0 5.01u {irelease})

* cell at rest: electrodes and Cdl at 0 V
.ic v(CE)=0 v(RE)=0 v(WE_CELL)=0 v(WE)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save CKP CKN RE WE_CELL xafe.wen xafe.rdy vam#branch
tran 20n 400u uic
wrdata wake_record.txt v(CKP) v(CKN) v(WE_CELL,RE) v(xafe.wen) v(xafe.rdy) i(vam)
.endc
.end
