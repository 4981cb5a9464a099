core: differential span of the ring pair on bench currents
* SPDX-License-Identifier: Apache-2.0
.param iref=1.6u k=0.5 icell=1.2u cclk={18*1.788f + 10f}
* The steer's ring sources have 2.9 to 3.8 Gohm of output resistance on IN at
* 1.4 uA and over 100 Gohm on IP, from an .ac of steer in the channel at its
* operating point (bench/steer_rout.sp, tt, ss and ff); the ring inputs sit at
* 0.57 to 0.81 V. Both sides get the least of these.
.param rout=2.9g vring=0.72

* supplies
Vdvdd dvdd 0 {vdd}
Vavdd avdd 0 {avdd}

* ring currents from AVDD, exact at the ring input voltage vring
Ip avdd ip {k*(iref+icell)}
Rp ip vring_ref {rout}
In avdd in {k*(iref-icell)}
Rn in vring_ref {rout}
Vring vring_ref 0 {vring}
Cw_ip ip 0 100f
Cw_in in 0 100f

* EN and RDY high through seq's output devices
XMpe en 0 dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpr rdy 0 dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xcco ip in en rdy ckp ckn dvdd 0 cco

* counter clock pins, 18 dfrtp_1 at 1.788 fF plus 10 fF of wire
Cckp ckp 0 {cclk}
Cckn ckn 0 {cclk}

* A 1 ns step cap at reltol 1e-4 keeps each ring's mean frequency within
* 0.05% (Ring locking at small cell currents).
.option reltol=1e-4

.save v(ckp) v(ckn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach current 1.2u -1.2u
  alterparam icell=$current
  reset
  tran 1n 20u
  wrdata core_{$current}.txt v(ckp) v(ckn)
end
.endc
.end
