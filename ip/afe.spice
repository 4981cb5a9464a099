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

* electrode clamps
* In power-down CE and WE are held at VSS, so RE follows CE through Rs and Cdl
* relaxes to zero. Floating electrodes would settle where drain leakage puts
* them, 1.3 to 1.8 V over the corners and above V_WE. From there op1's start and
* the WE loop's step at WEN leave charge on Cdl that only EI_ref less the cell
* current returns, and the wake took up to 213 us.
XMclce CE PD3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 20 kohm on; long, so its off leakage stays under 3 pA at ff, 85 C
XMclwe WE PD3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMclce; Cdl empties through Rs and both clamps with a time constant near 50 us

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
* Cf is shorted through about 100 kohm while op1 starts and while the WE loop
* takes the cell current at WEN, so op1 follows V_in at CE and Cf holds its
* settled value of zero whatever CE does meanwhile. A resistor from RE to op1's
* input instead would resonate with Cdl once WE is held, and whatever the
* bypass stored would come back through Rf Cf = 110 us.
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
