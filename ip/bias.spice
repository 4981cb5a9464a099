* bias: reference mirror, op-amp and steer sinks, VCAS and the V_WE divider
* SPDX-License-Identifier: Apache-2.0
.subckt bias IREF IB1 IB2 IB3 VCAS VWE PD3 PD3B AVDD VSS
*.PININFO IREF:I IB1:O IB2:O IB3:O VCAS:O VWE:O PD3:I PD3B:I AVDD:B VSS:B

* reference diode, five 0.2 uA units
XMref1 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 uA unit, long for matching
XMref2 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMref3 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMref4 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
XMref5 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit

* The sink gates are switched rather than the diode, so IREF keeps its own diode
* in power-down and the sinks see no leakage path from the pin.
XMpass IREF PD3B nbias VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC current, small
XMground nbias PD3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the sinks off in power-down
XCbias nbias VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, keeps switch and supply kicks off the sinks

* sinks
XMib1 IB1 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 0.2 uA for op1
XMib2 IB2 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 0.2 uA for op2
XMib3a IB3 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 0.4 uA for steer
XMib3b IB3 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second unit of IB3
XMib4 pbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit for the VCAS source

* VCAS: a cascode replica on a resistor
* VCAS sits one cascode VGS above 0.2 uA times Rx, so the Ms drains stay near
* 0.43 V less the VGS change of the cascodes with their current (0.31 to 0.53 V
* over 0.1 to 1.4 uA a unit, tt, ss and ff at 0 and 85 C).
XMpdiode pbias pbias AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit PMOS mirror
XMpoff pbias PD3B AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the PMOS gate in power-down
XMpcopy VCAS pbias AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 uA into the replica
XMcas VCAS VCAS rx VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same as one steer cascode
XRx1 rx rx2 VSS sky130_fd_pr__res_high_po w=0.35 l=1050 $ Rx about 3.2 Mohm in three legs, V_DS for the long Ms units at their largest current
XRx2 rx2 rx3 VSS sky130_fd_pr__res_high_po w=0.35 l=1050 $ second leg of Rx
XRx3 rx3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1050 $ third leg of Rx
XCcas VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF against coupling from the Ms drains

* V_WE divider, 1/3 of AVDD from six equal legs
* No filter capacitor: V_WE must settle within 0.5 mV before WEN, and the
* divider noise reaches the cell only through the cell pole.
XMtop top PD3 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ on-resistance near 1 kohm, 0.05% of the upper leg
XRd1 top d1 VSS sky130_fd_pr__res_high_po w=0.35 l=770 $ 770 kohm leg
XRd2 d1 d2 VSS sky130_fd_pr__res_high_po w=0.35 l=770 $ leg
XRd3 d2 d3 VSS sky130_fd_pr__res_high_po w=0.35 l=770 $ leg
XRd4 d3 VWE VSS sky130_fd_pr__res_high_po w=0.35 l=770 $ leg
XRd5 VWE d5 VSS sky130_fd_pr__res_high_po w=0.35 l=770 $ leg
XRd6 d5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=770 $ leg

.ends bias
