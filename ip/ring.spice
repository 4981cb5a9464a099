* Current-starved five-stage ring with RC-filtered bias and clock buffer
* SPDX-License-Identifier: Apache-2.0
.subckt ring ICTRL EN RDY CK DVDD VSS
*.PININFO ICTRL:I EN:I RDY:I CK:O DVDD:B VSS:B

* input diode and filter
* Every finger of the NMOS mirror is w=1 l=4 and every finger of the PMOS mirror
* w=2 l=4, so all fingers of a mirror share one width and the ratios are set by
* finger counts and stacks. Diode fingers narrower than the starving units bent
* the transfer curve through their narrow-width threshold shift.
XNda ICTRL ICTRL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input finger of the NMOS mirror, long for matching
XNdb ICTRL ICTRL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input finger of the NMOS mirror, long for matching
XRf ICTRL VN VSS sky130_fd_pr__res_high_po w=0.35 l=510 $ about 500 kohm, tau near 1 us with the diode
XCf VN VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ about 1.6 pF
XNbyp ICTRL RDYB VN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bypasses the filter before RDY
XNoff ICTRL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to keep its leakage off the weak ring current

* control inverters
XPen ENB EN DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, low leakage
XNen ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, low leakage
XPrdy RDYB RDY DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, low leakage
XNrdy RDYB RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, low leakage

* PMOS starving bias
* The bias NMOS and the bias PMOS are each two fingers in series. A stack of two
* equal fingers carries about half of what one finger carries, so the branch
* takes about a quarter of the ring current, and a single PMOS finger on VP
* carries about twice the stack's current. Each stage's three PMOS starving
* fingers then give about 1.5 times the ring current. With equal PMOS and NMOS
* stage currents the slow ring at 0.2 uA (ff, 85 C) started from its DC point
* into a small-swing mode near 20 MHz that the buffer missed.
XNba VP VN NSTACK VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ upper finger of the bias stack, which halves a finger's current to save the branch's power
XNbb NSTACK VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lower finger of the bias stack, which halves a finger's current to save the branch's power
XPba PSTACK VP DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ upper finger of the PMOS bias stack, which halves a finger's current to save the branch's power
XPbb VP VP PSTACK DVDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lower finger of the PMOS bias stack, which halves a finger's current to save the branch's power
XPup VP EN DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to keep its leakage low

* stage 1, gated by EN
XPs1a P1 VP DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of three starving fingers, each twice the bias stack
XPs1b P1 VP DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of three starving fingers, each twice the bias stack
XPs1c P1 VP DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of three starving fingers, each twice the bias stack
XPw1 Y1 Y5 P1 DVDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate area sets the stage delay
XNw1 Y1 Y5 E1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate area sets the stage delay
XNe1 E1 EN N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable, short to add little
XNs1a N1 VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of two starving fingers, 1:1 with the input diode
XNs1b N1 VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of two starving fingers, 1:1 with the input diode
XPe1 Y1 EN DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds Y1 high when stopped

* stage 2
XPs2a P2 VP DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of three starving fingers, each twice the bias stack
XPs2b P2 VP DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of three starving fingers, each twice the bias stack
XPs2c P2 VP DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of three starving fingers, each twice the bias stack
XPw2 Y2 Y1 P2 DVDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate area sets the stage delay
XNw2 Y2 Y1 N2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate area sets the stage delay
XNs2a N2 VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of two starving fingers, 1:1 with the input diode
XNs2b N2 VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of two starving fingers, 1:1 with the input diode

* stage 3
XPs3a P3 VP DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of three starving fingers, each twice the bias stack
XPs3b P3 VP DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of three starving fingers, each twice the bias stack
XPs3c P3 VP DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of three starving fingers, each twice the bias stack
XPw3 Y3 Y2 P3 DVDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate area sets the stage delay
XNw3 Y3 Y2 N3 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate area sets the stage delay
XNs3a N3 VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of two starving fingers, 1:1 with the input diode
XNs3b N3 VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of two starving fingers, 1:1 with the input diode

* stage 4
XPs4a P4 VP DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of three starving fingers, each twice the bias stack
XPs4b P4 VP DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of three starving fingers, each twice the bias stack
XPs4c P4 VP DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of three starving fingers, each twice the bias stack
XPw4 Y4 Y3 P4 DVDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate area sets the stage delay
XNw4 Y4 Y3 N4 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate area sets the stage delay
XNs4a N4 VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of two starving fingers, 1:1 with the input diode
XNs4b N4 VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of two starving fingers, 1:1 with the input diode

* stage 5
XPs5a P5 VP DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of three starving fingers, each twice the bias stack
XPs5b P5 VP DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of three starving fingers, each twice the bias stack
XPs5c P5 VP DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of three starving fingers, each twice the bias stack
XPw5 Y5 Y4 P5 DVDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate area sets the stage delay
XNw5 Y5 Y4 N5 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate area sets the stage delay
XNs5a N5 VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of two starving fingers, 1:1 with the input diode
XNs5b N5 VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of two starving fingers, 1:1 with the input diode

* output buffer
XPsba PB VP DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of three starving fingers, each twice the bias stack, bounds the crowbar current
XPsbb PB VP DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of three starving fingers, each twice the bias stack, bounds the crowbar current
XPsbc PB VP DVDD DVDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one of three starving fingers, each twice the bias stack, bounds the crowbar current
XPwb B1 Y1 PB DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on Y1
XNwb B1 Y1 NB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on Y1
XNsba NB VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of two starving fingers, 1:1 with the input diode
XNsbb NB VN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one of two starving fingers, 1:1 with the input diode
XNhb B1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds B1 low when stopped
XPb2 B2 B1 DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L=0.5 keeps the power-down leakage at ff, 85 C in pA
XNb2 B2 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in power-down, so L=0.5 for leakage
XPb3 CK B2 DVDD DVDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives the counter clock pins, off in power-down, so L=0.5 for leakage
XNb3 CK B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives the counter clock pins, same length as XPb3
.ends ring
