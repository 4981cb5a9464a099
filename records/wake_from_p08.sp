wake-up to V_cell = +0.8 V from a cell at rest
* SPDX-License-Identifier: Apache-2.0
.param vcell = 0.8
.param icell = 0
.include ip/afe.spice
.include records/wake_body.inc

* electrodes and Cdl at 0 V; the Randles cell alone carries about +1.23 uA
.ic v(CE)=0 v(RE)=0 v(WE_CELL)=0 v(WE)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save CKP CKN RE WE_CELL xafe.wen xafe.rdy vam#branch
tran 20n 1300u uic
wrdata wake_record.txt v(CKP) v(CKN) v(WE_CELL,RE) v(xafe.wen) v(xafe.rdy) i(vam)
.endc
.end
