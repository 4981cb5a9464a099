* wake timer: RDY about 14 us after PD falls, cleared at once by PD
* SPDX-License-Identifier: Apache-2.0
.subckt seq PD EN RDY DVDD VSS
*.PININFO PD:I EN:O RDY:O DVDD:B VSS:B

* ring enable and the timer's supply
XMPE EN PD DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5 cuts off-state leakage at ff, 85 C tenfold against minimum L
XMNE EN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same reason

* RC timer from EN
XRT1 EN T1 VSS sky130_fd_pr__res_high_po w=0.35 l=800 $ seven 800 um legs, RC near 29 us with the capacitor
XRT2 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=800 $ same leg
XRT3 T2 T3 VSS sky130_fd_pr__res_high_po w=0.35 l=800 $ same leg
XRT4 T3 T4 VSS sky130_fd_pr__res_high_po w=0.35 l=800 $ same leg
XRT5 T4 T5 VSS sky130_fd_pr__res_high_po w=0.35 l=800 $ same leg
XRT6 T5 T6 VSS sky130_fd_pr__res_high_po w=0.35 l=800 $ same leg
XRT7 T6 TIMER VSS sky130_fd_pr__res_high_po w=0.35 l=800 $ same leg
* The timer capacitor is low-threshold PMOS gate oxide, gate on TIMER and
* channel on DVDD, which stays in strong inversion over the whole ramp. An
* NMOS gate on TIMER passed its threshold during the ramp, and a MIM adds its
* own corner to the resistor's, so either one let t_seq reach 22 us with high
* passives at ff, 85 C.
XMCT1 DVDD TIMER DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=20 l=16.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ C follows the oxide only
XMCT2 DVDD TIMER DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=20 l=16.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second half of the timer capacitor
XMCLR TIMER PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the capacitor within 100 ns of PD

* threshold and output
* The inverter trips near 0.6 V, a third of DVDD, because the PMOS threshold is
* much higher than the NMOS one; the RC is sized for that trip point.
XMP1 SLOWB TIMER DVDD DVDD sky130_fd_pr__pfet_01v8 w=1.26 l=4 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ long L holds the crowbar current of the slow ramp to a few uA
XMN1 SLOWB TIMER VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same length as XMP1
XMP2 RDY SLOWB DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the RDY shifter and both ring bypasses, L for leakage
XMN2 RDY SLOWB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same reason
.ends seq
