core_sweep: ring pair on bench currents over the transfer's nine points
* SPDX-License-Identifier: Apache-2.0
* The ring currents are those of the steer at nominal, k(EI_ref + I_cell) into
* IP and k(EI_ref - I_cell) into IN, from AVDD through the least output
* resistance of the steer's ring sources (bench/core.sp). Each current returns
* through its ring to VSS.
.param iref=1.6u k=0.5 icell=0 cclk=42.2f
.param rout=2.9g vring=0.72

Vdvdd dvdd 0 {vdd}
Vavdd avdd 0 {avdd}

Ip avdd ip {k*(iref+icell)}
Rp ip vring_ref {rout}
In avdd in {k*(iref-icell)}
Rn in vring_ref {rout}
Vring vring_ref 0 {vring}

* EN and RDY high through seq's output devices
XMpe en 0 dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpr rdy 0 dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xcco ip in en rdy ckp ckn dvdd 0 cco

* counter clock pins as in transfer
Cckp ckp 0 {cclk}
Cckn ckn 0 {cclk}

* Step cap and reltol as in transfer, against the rings' lock through the
* shared time step.
.option reltol=1e-4

.save v(ckp) v(ckn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let point = 0
* the end points' slow ring needs 40 us for ten settled periods
foreach current -1.2u -0.9u -0.6u -0.3u 0 0.3u 0.6u 0.9u 1.2u
  alterparam icell=$current
  reset
  let magnitude = abs($current)
  if magnitude gt 1.1e-6
    tran 0.5n 40u 0.5u
  else
    tran 0.5n 12u 0.5u
  end
  wrdata point{$&point}.txt v(ckp) v(ckn)
  let point = point + 1
end
.endc
.end
