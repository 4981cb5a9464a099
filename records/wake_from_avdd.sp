wake-up with every electrode drifted to AVDD, +1.2 uA from WEN
* SPDX-License-Identifier: Apache-2.0
.param vcell = 0
.param icell = 1.2u
.include ip/afe.spice
.include records/wake_body.inc

* electrodes and both plates of Cdl at AVDD of the typical corner (3.3 V)
.ic v(CE)=3.3 v(RE)=3.3 v(WE_CELL)=3.3 v(WE)=3.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save CKP CKN RE WE_CELL xafe.wen xafe.rdy vam#branch
tran 20n 400u uic
wrdata wake_record.txt v(CKP) v(CKN) v(WE_CELL,RE) v(xafe.wen) v(xafe.rdy) i(vam)
.endc
.end
