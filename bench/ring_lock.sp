ring_lock: beat of the ring pair near balance, against the step cap
* SPDX-License-Identifier: Apache-2.0
.param iref=1.6u k=0.5 icell=0 cclk={18*1.788f + 10f} phase=0

Vdvdd dvdd 0 {vdd}
Vavdd avdd 0 {avdd}

* bench ring currents, 1 Gohm
Ip avdd ip {k*(iref+icell)}
Rp avdd ip 1g
In avdd in {k*(iref-icell)}
Rn avdd in 1g

* EN and RDY through seq's output devices, each on
XMpe en 0 dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpr rdy 0 dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xcco ip in en rdy ckp ckn dvdd 0 cco
Cckp ckp 0 {cclk}
Cckn ckn 0 {cclk}

* start phase: phase=1 starts stage 3 of the N ring high
.ic v(xcco.xp.y3)=0 v(xcco.xn.y3)={phase*vdd}
.option reltol=1e-4

.save v(ckp) v(ckn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* File names carry step, reltol, start phase and I_cell for measure/lock.py.
* A reltol set by "option" here would be undone by reset, so it is the card above.
foreach step 20n 0.5n
  foreach current -3n -1n 0 0.2n 1n 3n
    alterparam icell=$current
    reset
    tran $step 60u
    wrdata pair_{$step}_1e-4_0_{$current}.txt v(ckp) v(ckn)
  end
end
.endc
.end
