wake-up from rest with +100 nA across the interface from WEN
* SPDX-License-Identifier: Apache-2.0
.param vcell = 0
.param icell = 0
.param iacross = 100n
.include ip/afe.spice
.include records/wake_body.inc

* faradaic current across the interface
* It flows from WE_CELL to RE beside Rct and Cdl, so it leaves the WE pin,
* crosses the interface and returns through Rs to CE, which op1 drives. Unlike
* the WE pin current, it must pass Rs, where op1's Cf is held at zero until RDY.
* It starts at WEN with the same 10 ns edge.
BACROSS WE_CELL RE I = {iacross} * min(max(v(wen_edge) / {vdd}, 0), 1)

* cell at rest: electrodes and Cdl at 0 V
.ic v(CE)=0 v(RE)=0 v(WE_CELL)=0 v(WE)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save CKP CKN RE CE WE_CELL xafe.wen xafe.rdy vam#branch
tran 20n 600u uic
wrdata wake_record.txt v(CKP) v(CKN) v(WE_CELL,RE) v(CE) v(RE) v(xafe.wen) v(xafe.rdy) i(vam)
.endc
.end
