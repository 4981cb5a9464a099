* op2: two-stage Miller op-amp holding WE at VWE through the gate of Ms
* SPDX-License-Identifier: Apache-2.0
.subckt op2 INP INN OUT IB EN3 EN3B AVDD VSS
*.PININFO INP:I INN:I OUT:O IB:I EN3:I EN3B:I AVDD:B VSS:B

* bias mirror, 0.2 uA from IB
* The mirror runs whenever bias sinks IB, parked or not, so the output stage
* can preset G before WEN. In power-down the IB sink is off and the diode
* leaves every copy at the sink's leakage.
XMbias IB IB AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, long for matching
XMtail1 tail IB AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units give 0.4 uA tail
XMtail2 tail IB AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units give 0.4 uA tail

* input pair
XMinp first INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for low offset at 0.2 uA
XMinn diode INN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XMinp
XMload1 diode diode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long mirror for gain and matching
XMload2 first diode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMload1

* output stage into the Ms gates, about 0.8 uA at tt
XMdrive OUT first VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ six load widths, low systematic offset
XMsource OUT IB AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ puts the pole at G, loaded by four Ms units, well above the WE crossover

* compensation
* Cc is as small as the margin at the largest Ms current allows (56 degrees at
* ff), because at the smallest Ms current the WE loop crosses near the Rs zero
* and its speed sets how much of the cell current step at WEN lands on Cdl.
XRzero first zero VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm, left-half-plane zero near 1 MHz, lead at the high-gm crossover
XCc zero OUT sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.1 pF

* parking
* While parked XMdrive is a diode on XMsource's current, so G, the first-stage
* output and Cc start at their operating point when WEN closes the loop. Ms is
* held off meanwhile by steer's switched cascodes, not by G.
XMpark OUT EN3B first VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small switch, its channel charge moves G by a few mV at WEN

.ends op2
