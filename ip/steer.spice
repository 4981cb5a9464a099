* Cascoded steering mirror: EI_ref into WE, Ms family, P and N ring sources
* SPDX-License-Identifier: Apache-2.0
.subckt steer WE G IP IN IB VCAS EN3 EN3B AVDD VSS
*.PININFO WE:B G:I IP:O IN:O IB:I VCAS:I EN3:I EN3B:I AVDD:B VSS:B

* reference branch on IB
XPb1 MB VPB AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS mirror unit, 0.4 uA; long, so strong inversion and a large gate keep the unit's current within about 1%
XPb2 VPB IB MB AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS cascode unit
XRb VPB IB VSS sky130_fd_pr__res_high_po w=0.35 l=1500 $ about 1.5 Mohm, 0.6 V of V_SD for every mirror unit, room for the long units' V_SDsat

* cascode gate switch
XNsw IB EN3 VPCS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes VPC, carries no DC current
XPsw IB EN3B VPCS AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes VPC, carries no DC current
XPoff VPCS EN3 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts every switched cascode
* The Ms cascodes switch with the PMOS ones, so EI_ref and Ms start together at
* WEN with G already preset by op2.
XNcsw VCAS EN3 VCASS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes VCAS, carries no DC current
XPcsw VCAS EN3B VCASS AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes VCAS, carries no DC current
XNcoff VCASS EN3B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts every Ms cascode

* EI_ref into WE, four units
XPr1 SR VPB AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS mirror unit, as XPb1
XPr2 SR VPB AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS mirror unit, as XPb1
XPr3 SR VPB AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS mirror unit, as XPb1
XPr4 SR VPB AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS mirror unit, as XPb1
XPrc1 WE VPCS SR AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS cascode unit
XPrc2 WE VPCS SR AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS cascode unit
XPrc3 WE VPCS SR AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS cascode unit
XPrc4 WE VPCS SR AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS cascode unit

* Ms and its cascodes, two units
XMs1 DM G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Ms unit; long, so strong inversion keeps the copies' ratio within about 1%
XMs2 DM G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Ms unit; long, so strong inversion keeps the copies' ratio within about 1%
XMc1 WE VCASS DM VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Ms cascode unit
XMc2 WE VCASS DM VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Ms cascode unit

* N path: Ms copy into a cascoded PMOS mirror, two units a side
XMn DN G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Ms unit, k = 1/2
XMnc VPN VCASS DN VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Ms cascode unit
XPn1 SN VPN AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS mirror unit, as XPb1
XPn2 SN VPN AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS mirror unit, as XPb1
XPnc1 VPN VPCS SN AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS cascode unit
XPnc2 VPN VPCS SN AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS cascode unit
XPo1 SO VPN AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS mirror unit, as XPb1
XPo2 SO VPN AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS mirror unit, as XPb1
XPoc1 IN VPCS SO AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS cascode unit
XPoc2 IN VPCS SO AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS cascode unit

* P path: fixed 2k EI_ref source, Ms copy, common-gate cascode into IP
XPf1 SF VPB AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS mirror unit, as XPb1
XPf2 SF VPB AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS mirror unit, as XPb1
XPf3 SF VPB AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS mirror unit, as XPb1
XPf4 SF VPB AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS mirror unit, as XPb1
XPfc1 X VPCS SF AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS cascode unit
XPfc2 X VPCS SF AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS cascode unit
XPfc3 X VPCS SF AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS cascode unit
XPfc4 X VPCS SF AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS cascode unit
XMp DP G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Ms unit, k = 1/2
XMpc X VCASS DP VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Ms cascode unit
XPcg IP VSS X X sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so X sits high enough above IP at ff; own well at X
.ends steer
