wake-up with Cdl left at +0.3 V, +1.2 uA from WEN
* SPDX-License-Identifier: Apache-2.0
.param vcell = 0
.param icell = 1.2u
.include ip/afe.spice
.include records/wake_body.inc

* a short power-down leaves Cdl charged: V(WE_CELL) - V(RE) = +0.3 V
.ic v(CE)=0 v(RE)=0 v(WE_CELL)=0.3 v(WE)=0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save CKP CKN RE WE_CELL xafe.wen xafe.rdy vam#branch
tran 20n 600u uic
wrdata wake_record.txt v(CKP) v(CKN) v(WE_CELL,RE) v(xafe.wen) v(xafe.rdy) i(vam)
.endc
.end
