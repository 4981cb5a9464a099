* afe: analog top of the channel
* SPDX-License-Identifier: Apache-2.0
.include op1.spice
.include op2.spice
.include bias.spice
.include steer.spice
.include cco.spice
.include lvlshift.spice
.include seq.spice

.subckt afe CE RE WE VIN IREF PD CKP CKN AVDD DVDD VSS
*.PININFO CE:O RE:I WE:B VIN:I IREF:I PD:I CKP:O CKN:O AVDD:B DVDD:B VSS:B

* potentiostat
Xbias IREF IB1 IB2 IB3 VCAS VWE PD3 PD3B AVDD VSS bias
Xop1 VIN FB CE IB1 PD3 PD3B AVDD VSS op1
Xop2 WE VWE G IB2 EN3 EN3B AVDD VSS op2
Xsteer WE G IP IN IB3 VCAS EN3 EN3B AVDD VSS steer

* converter front end and wake
Xcco IP IN EN RDY CKP CKN DVDD VSS cco
Xseq PD EN WEN RDY DVDD VSS seq
Xshift_pd PD PD3 PD3B DVDD AVDD VSS lvlshift
Xshift_wen WEN EN3 EN3B DVDD AVDD VSS lvlshift
Xshift_rdy RDY RDY3 RDY3B DVDD AVDD VSS lvlshift

* RE bypass
* The Rf-Cf corner sits near 1.4 kHz, below the cell pole of Cdl with Rs and the
* output resistance of op1, so op1 follows CE above it.
XRf1 RE rf1 VSS sky130_fd_pr__res_high_po w=0.35 l=1100 $ five legs of about 1.1 Mohm, 5.5 Mohm in all
XRf2 rf1 rf2 VSS sky130_fd_pr__res_high_po w=0.35 l=1100 $ leg
XRf3 rf2 rf3 VSS sky130_fd_pr__res_high_po w=0.35 l=1100 $ leg
XRf4 rf3 rf4 VSS sky130_fd_pr__res_high_po w=0.35 l=1100 $ leg
XRf5 rf4 FB VSS sky130_fd_pr__res_high_po w=0.35 l=1100 $ leg
XCf CE FB sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF

* Cf switch, closed until RDY
* Before WEN the cell current flows from CE through Rs, so a bypass that let Cf
* follow CE - RE would store Rs I_cell (12 mV at 1.2 uA) and hand it back
* through R_sw Cf once WE takes the current, and with WE held a resistor from RE
* to op1's input resonates with Cdl. Instead Cf is shorted through about
* 100 kohm: op1 follows V_in at CE, Cf holds its settled value of zero, and the
* float charge returns through Rs Cdl alone. Opening the switch then changes
* nothing, because Cf already holds that value.
XRsw CE sw VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ about 100 kohm, clears Cf in about 2 us, a resistor so the switch edges stay gentle
XMswn sw rdy3b_slow FB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on-resistance a few kohm, small against XRsw
XMswp sw rdy3_slow FB AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the upper CE range

* switch charge
* Whatever charge the switch leaves on FB stays on Cf, where 1 fC moves CE by
* 50 uV and drives about 5 nA into Cdl. Dummies on FB, driven by the opposite
* phase, take that charge back. The gates see RC edges of about 30 ns, slow
* against the switch's own channel, so nearly all of its charge goes to FB and
* the dummies are 0.8 of the switch rather than half. Much slower edges are
* worse. A switch that opens over a microsecond drains part of its charge
* through XRsw while the dummies take theirs from Cf a little later, and the WE
* current's 2 us mean moves by about 2 nA.
XRgn RDY3B rdy3b_slow VSS sky130_fd_pr__res_high_po w=0.35 l=30 $ about 30 kohm into 1 pF, edges of about 30 ns
XCgn rdy3b_slow VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
XRgp RDY3 rdy3_slow VSS sky130_fd_pr__res_high_po w=0.35 l=30 $ same as XRgn
XCgp rdy3_slow VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ same as XCgn
XMdumn FB rdy3_slow FB VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.8 of XMswn cancels its charge at tt, ss and ff with FB at V_WE
XMdump FB rdy3b_slow FB AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 0.8 of XMswp, sized with XMdumn

* op1 source boost, on until WEN
* A second copy of op1's output source lets CE lift RE, WE and the wiring out of
* the float at +1.2 uA before WEN, when op1's own source leaves only 0.7 uA at tt.
* It turns off at WEN, while the Cf switch still holds Cf at zero.
XMbst bst IB1 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ same as op1's XMsource, doubles the source current
XMbsw CE EN3 bst AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, off from WEN

* wire loads
Cw_ce CE VSS 200f
Cw_re RE VSS 200f
Cw_we WE VSS 200f
Cw_g G VSS 150f
Cw_vwe VWE VSS 100f
Cw_ip IP VSS 100f
Cw_in IN VSS 100f
Cw_ckp CKP VSS 50f
Cw_ckn CKN VSS 50f

.ends afe
