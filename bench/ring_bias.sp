ring_bias: bias branch and starving stage currents of both rings
* SPDX-License-Identifier: Apache-2.0
.param iin=0.8u
.param rout=2.9g vring=0.72 cclk={18*1.788f + 10f}

* supplies
Vdvdd dvdd 0 {vdd}
Vavdd avdd 0 {avdd}

* equal ring currents from AVDD through the steer's least output resistance,
* returning to VSS through each ring's input diode (bench/core.sp)
Ip avdd ip {iin}
Rp ip vring_ref {rout}
In avdd in {iin}
Rn in vring_ref {rout}
Vring vring_ref 0 {vring}

* EN and RDY high through seq's output devices
XMpe en 0 dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpr rdy 0 dvdd dvdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xcco ip in en rdy ckp ckn dvdd 0 cco
Cckp ckp 0 {cclk}
Cckn ckn 0 {cclk}

* Replica of one starving stage on each ring's VP and VN, the ring's own finger
* sizes, with both drains held at mid-supply so that the PMOS and NMOS sides are
* compared in saturation at one V_DS. The ring's own stages cannot show this
* ratio, because their two sides carry one current. The PMOS replicas return
* their current to ground through Vsp_*, and the NMOS replicas draw theirs from
* Vsn_*. They add only their gate capacitance to VP and VN.
XRp1 sp_p xcco.xp.vp dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a starving finger
XRp2 sp_p xcco.xp.vp dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a starving finger
XRp3 sp_p xcco.xp.vp dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a starving finger
XRn1 sn_p xcco.xp.vn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a starving finger
XRn2 sn_p xcco.xp.vn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a starving finger
Vsp_p sp_p 0 {vdd/2}
Vsn_p sn_p 0 {vdd/2}
XRp4 sp_n xcco.xn.vp dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a starving finger
XRp5 sp_n xcco.xn.vp dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a starving finger
XRp6 sp_n xcco.xn.vp dvdd dvdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a starving finger
XRn3 sn_n xcco.xn.vn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a starving finger
XRn4 sn_n xcco.xn.vn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a starving finger
Vsp_n sp_n 0 {vdd/2}
Vsn_n sn_n 0 {vdd/2}

.save v(ckp) v(ckn) v(xcco.xp.vp) v(xcco.xp.vn) v(xcco.xn.vp) v(xcco.xn.vn)
+ i(vsp_p) i(vsn_p) i(vsp_n) i(vsn_n)
+ @m.xcco.xp.xnbb.msky130_fd_pr__nfet_01v8[id] @m.xcco.xn.xnbb.msky130_fd_pr__nfet_01v8[id]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let least = 10
let most = 0
foreach current 0.2u 0.8u 1.4u
  alterparam iin=$current
  reset
  * VP settles with a time constant of about 1 us at 0.2 uA, and the means are
  * taken over the last 5 us
  tran 2n 15u
  wrdata ring_bias_{$current}.txt v(ckp) v(ckn) v(xcco.xp.vp) v(xcco.xp.vn) v(xcco.xn.vp) v(xcco.xn.vn) i(vsp_p) i(vsn_p) i(vsp_n) i(vsn_n) @m.xcco.xp.xnbb.msky130_fd_pr__nfet_01v8[id] @m.xcco.xn.xnbb.msky130_fd_pr__nfet_01v8[id]
  foreach ring p n
    meas tran branch avg @m.xcco.x{$ring}.xnbb.msky130_fd_pr__nfet_01v8[id] from=10u to=15u
    meas tran pmos avg i(vsp_{$ring}) from=10u to=15u
    meas tran nmos avg i(vsn_{$ring}) from=10u to=15u
    let ratio = -pmos/nmos
    let branch_share = branch/$current
    echo "ring $ring at $current: bias branch $&branch A ($&branch_share of the input), stage PMOS $&pmos A, stage NMOS $&nmos A, ratio $&ratio"
    if ratio lt least
      let least = ratio
    end
    if ratio gt most
      let most = ratio
    end
  end
end
echo "ratio_min = $&least"
echo "ratio_max = $&most"
.endc
.end
