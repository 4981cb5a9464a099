cco_span: ring pair on bench current sources
.param iref=1.6u k=0.5 icell=0
.param cclk=42.2f

* supplies
Vdvdd dvdd 0 {vdd}
Vavdd avdd 0 {avdd}

* control, RDY settled high
Ven en_src 0 {vdd}
Ren en_src en 10k
Vrdy rdy_src 0 {vdd}
Rrdy rdy_src rdy 10k

* steer stand-in: current sources from AVDD with 1 Gohm in parallel
Ip avdd ip_src {k*(iref+icell)}
Rp avdd ip_src 1g
Vamp ip_src ip 0
In avdd in_src {k*(iref-icell)}
Rn avdd in_src 1g
Vamn in_src in 0

Xcco ip in en rdy ckp ckn dvdd 0 cco

* counter clock pins, 18 dfrtp_1 at 1.788 fF plus 10 fF of wire
Cckp ckp 0 {cclk}
Cckn ckn 0 {cclk}

* Start both rings from a defined phase. The filter nodes come from the operating point.
.ic v(xcco.xp.y1)=0 v(xcco.xn.y1)=0

.save v(ckp) v(ckn) i(vamp) i(vamn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let point = 0
foreach current -1.2u -0.9u -0.6u -0.3u 0 0.3u 0.6u 0.9u 1.2u
  alterparam icell=$current
  reset
  tran 1n 15u 2u
  let icell = i(vamp) - i(vamn)
  wrdata point{$&point}.txt v(ckp) v(ckn) icell
  let point = point + 1
end
.endc
.end
