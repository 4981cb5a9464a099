steer_rout: output resistance of the ring sources of steer at its operating point
* SPDX-License-Identifier: Apache-2.0
* The wiring of ip/afe.spice is repeated here with a 0 V source between each
* steer output and its ring input; keep Rf, Cf and the wire loads equal to afe.
.param ratio = {1/3}
.param icell = 0

* supplies
Vavdd AVDD 0 {avdd}
Vdvdd DVDD 0 {vdd}

* cell and pin sources
.include bench/cell.inc

* awake: PD low through its driver
Vpd pd_drive 0 0

* cell potential input at V_WE, cell current through 10 Mohm
Vvin vin_drive 0 {ratio*avdd}
Vinj inj_drive 0 {ratio*avdd - icell*rinj}

* electrode clamps, off while awake
XMclce CE PD3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclwe WE PD3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* afe wiring, with an AC source in series with each ring input
Xbias IREF IB1 IB2 IB3 VCAS VWE PD3 PD3B AVDD 0 bias
Xop1 VIN FB CE IB1 PD3 PD3B AVDD 0 op1
Xop2 WE VWE G IB2 EN3 EN3B AVDD 0 op2
Xsteer WE G IP IN IB3 VCAS EN3 EN3B AVDD 0 steer
Vacp IP IP_RING DC 0 AC 0
Vacn IN IN_RING DC 0 AC 0
Xcco IP_RING IN_RING EN RDY CKP CKN DVDD 0 cco
Xseq PD EN WEN RDY DVDD 0 seq
Xshift_pd PD PD3 PD3B DVDD AVDD 0 lvlshift
Xshift_wen WEN EN3 EN3B DVDD AVDD 0 lvlshift
Xshift_rdy RDY RDY3 RDY3B DVDD AVDD 0 lvlshift
XRf1 RE rf1 0 sky130_fd_pr__res_high_po w=0.35 l=1100
XRf2 rf1 rf2 0 sky130_fd_pr__res_high_po w=0.35 l=1100
XRf3 rf2 rf3 0 sky130_fd_pr__res_high_po w=0.35 l=1100
XRf4 rf3 rf4 0 sky130_fd_pr__res_high_po w=0.35 l=1100
XRf5 rf4 FB 0 sky130_fd_pr__res_high_po w=0.35 l=1100
XCf CE FB sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XRsw CE sw 0 sky130_fd_pr__res_high_po w=0.35 l=100
XMswn sw rdy3b_slow FB 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswp sw rdy3_slow FB AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRgn RDY3B rdy3b_slow 0 sky130_fd_pr__res_high_po w=0.35 l=30
XCgn rdy3b_slow 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XRgp RDY3 rdy3_slow 0 sky130_fd_pr__res_high_po w=0.35 l=30
XCgp rdy3_slow 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XMdumn FB rdy3_slow FB 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMdump FB rdy3b_slow FB AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
Cw_ce CE 0 200f
Cw_re RE 0 200f
Cw_we WE 0 200f
Cw_g G 0 150f
Cw_vwe VWE 0 100f
Cw_ip IP 0 100f
Cw_in IN 0 100f
Cw_ckp CKP 0 50f
Cw_ckn CKN 0 50f
Cckp CKP 0 {18*1.788f + 10f}
Cckn CKN 0 {18*1.788f + 10f}

* awake operating point (see transfer)
Vhold hold 0 {vdd}
Rhold hold RDY 10k
Rholdw hold WEN 10k
.nodeset v(xseq.tw)={vdd} v(xseq.tr)={vdd} v(WEN)={vdd} v(RDY)={vdd} v(EN)={vdd} v(EN3)={avdd} v(EN3B)=0 v(RDY3)={avdd} v(RDY3B)=0
+ v(PD3)=0 v(PD3B)={avdd} v(CE)={ratio*avdd} v(RE)={ratio*avdd} v(WE)={ratio*avdd}
+ v(we_cell)={ratio*avdd} v(VWE)={ratio*avdd}

.control
set num_threads=1
foreach current -1.2u 0 1.2u
  alterparam icell = $current
  reset
  op
  let ip_ua = i(vacp)*1e6
  let in_ua = i(vacn)*1e6
  echo "I_cell $current: RDY $&v(rdy) V, IP $&v(ip) V $&ip_ua uA, IN $&v(in) V $&in_ua uA"
  alter vacp acmag = 1
  ac lin 1 1 1
  let rp = 1/abs(real(i(vacp)))
  echo "I_cell $current: output resistance IP $&rp ohm"
  alter vacp acmag = 0
  alter vacn acmag = 1
  ac lin 1 1 1
  let rn = 1/abs(real(i(vacn)))
  echo "I_cell $current: output resistance IN $&rn ohm"
  alter vacn acmag = 0
end
.endc
.end
