* op1: two-stage Miller op-amp driving CE, PMOS input in its own well
* SPDX-License-Identifier: Apache-2.0
.subckt op1 INP INN OUT IB PD3 PD3B AVDD VSS
*.PININFO INP:I INN:I OUT:O IB:I PD3:I PD3B:I AVDD:B VSS:B

* bias mirror, 0.2 uA from IB
XMbias IB IB AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, long for matching
XMtail1 tail IB AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units give 0.4 uA tail
XMtail2 tail IB AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units give 0.4 uA tail

* input pair, body on the common source
XMinp first INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion keeps VSG low for the upper ICMR
XMinn diode INN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XMinp
XMload1 diode diode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long mirror for gain and matching
XMload2 first diode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMload1

* class A output
* XMsource carries about 1.9 uA at tt rather than fifteen times IB, because the
* 2 um bias unit has a lower threshold than the wide device.
XMdrive OUT first VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ fifteen load widths, low systematic offset
XMsource OUT IB AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ sources 1.2 uA with 0.7 uA left in XMdrive, whose 1/gm sets the cell pole

* compensation
XRzero first zero VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kohm, moves the right-half-plane zero out
XCc zero OUT sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF

* power-down
XMoff1 IB PD3B AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small switch, parks the PMOS gates at AVDD
XMoff2 first PD3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small switch, turns the output device off

.ends op1
