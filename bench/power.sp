* active power of the channel at -1.2, 0 and +1.2 uA, block by block
* SPDX-License-Identifier: Apache-2.0
* The wiring of ip/afe.spice is repeated here with an ammeter in each block's
* supply pin; keep Rf, Cf and the wire loads equal to afe.
.param rwe = {1/3}
.param icell = 0

* supplies
VAVDD AVDD 0 {avdd}
VDVDD DVDD 0 {vdd}

* cell and pin sources
.include bench/cell.inc

* awake from the start, power-down low through its driver's impedance
VPD pd_drive 0 0

* cell potential input at V_cell = 0
VVIN vin_drive 0 {rwe*avdd}

* cell current set by a source through 10 Mohm into the WE node
VINJ inj_drive 0 {rwe*avdd - icell*rinj}

* block supply ammeters
VA_OP1 AVDD avdd_op1 0
VA_OP2 AVDD avdd_op2 0
VA_BIAS AVDD avdd_bias 0
VA_STEER AVDD avdd_steer 0
VA_SHIFT_PD AVDD avdd_shift_pd 0
VA_SHIFT_WEN AVDD avdd_shift_wen 0
VA_SHIFT_RDY AVDD avdd_shift_rdy 0
VD_CCO DVDD dvdd_cco 0
VD_SEQ DVDD dvdd_seq 0
VD_SHIFT_PD DVDD dvdd_shift_pd 0
VD_SHIFT_WEN DVDD dvdd_shift_wen 0
VD_SHIFT_RDY DVDD dvdd_shift_rdy 0

* electrode clamps, off while awake
XMclce CE PD3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclwe WE PD3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* afe wiring
Xbias IREF IB1 IB2 IB3 VCAS VWE PD3 PD3B avdd_bias 0 bias
Xop1 VIN FB CE IB1 PD3 PD3B avdd_op1 0 op1
Xop2 WE VWE G IB2 EN3 EN3B avdd_op2 0 op2
Xsteer WE G IP IN IB3 VCAS EN3 EN3B avdd_steer 0 steer
Xcco IP IN EN RDY CKP CKN dvdd_cco 0 cco
Xseq PD EN WEN RDY dvdd_seq 0 seq
Xshift_pd PD PD3 PD3B dvdd_shift_pd avdd_shift_pd 0 lvlshift
Xshift_wen WEN EN3 EN3B dvdd_shift_wen avdd_shift_wen 0 lvlshift
Xshift_rdy RDY RDY3 RDY3B dvdd_shift_rdy avdd_shift_rdy 0 lvlshift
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

* counter clock pins, 18 dfrtp_1 at 1.788 fF plus 10 fF of wire
CCKP CKP 0 42.2f
CCKN CKN 0 42.2f

* The run starts from the settled, awake operating point, as transfer does. A
* start under uic from electrodes at V_WE leaves op1's feedback node at 0 V, so
* Cf holds 1.1 V and op1 sits at its source limit for the whole run.
VHOLD rdy_hold 0 {vdd}
RHOLD rdy_hold RDY 10k
RHOLDW rdy_hold WEN 10k
.nodeset v(xseq.tw)={vdd} v(xseq.tr)={vdd} v(WEN)={vdd} v(RDY)={vdd} v(EN)={vdd} v(EN3)={avdd} v(EN3B)=0 v(RDY3)={avdd} v(RDY3B)=0
+ v(PD3)=0 v(PD3B)={avdd} v(CE)={rwe*avdd} v(RE)={rwe*avdd} v(WE)={rwe*avdd}
+ v(we_cell)={rwe*avdd} v(VWE)={rwe*avdd} v(FB)={rwe*avdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(VAVDD) i(VDVDD) i(vam) i(vhold) i(va_op1) i(va_op2) i(va_bias) i(va_steer) i(va_shift_pd) i(va_shift_wen) i(va_shift_rdy)
+ i(vd_cco) i(vd_seq) i(vd_shift_pd) i(vd_shift_wen) i(vd_shift_rdy)
foreach current -1.2u 0 1.2u
  alterparam icell = $current
  reset
  tran 20n 50u
  wrdata power_{$current}.txt i(VAVDD) i(VDVDD) i(vam) i(vhold) i(va_op1) i(va_op2) i(va_bias) i(va_steer)
  + i(va_shift_pd) i(va_shift_wen) i(va_shift_rdy) i(vd_cco) i(vd_seq) i(vd_shift_pd) i(vd_shift_wen) i(vd_shift_rdy)
end
.endc
.end
