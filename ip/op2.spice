* op2: two-stage Miller op-amp holding WE at VWE through the gate of Ms
.subckt op2 INP INN OUT IB EN3 EN3B AVDD VSS

* bias mirror, 0.2 uA from IB
XMbias bias bias AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 $ unit, long for matching
XMfeed bias EN3B IB AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ switch, opens the IB sink while parked
XMtail1 tail bias AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 $ two units give 0.4 uA tail
XMtail2 tail bias AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 $ two units give 0.4 uA tail

* input pair
XMinp first INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41 $ wide for low offset at 0.2 uA
XMinn diode INN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=10 as=10 pd=41 ps=41 $ matches XMinp
XMload1 diode diode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 $ long mirror for gain and matching
XMload2 first diode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 $ matches XMload1

* output stage into the Ms gates, about 0.8 uA at tt
XMdrive OUT first VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=4 ad=6 as=6 pd=25 ps=25 $ six load widths, low systematic offset
XMsource OUT bias AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 ad=6 as=6 pd=25 ps=25 $ puts the pole at G, loaded by four Ms units, well above the WE crossover

* compensation
XRzero first zero VSS sky130_fd_pr__res_high_po w=0.35 l=120 $ about 120 kohm, a left-half-plane zero near 600 kHz
XCc zero OUT sky130_fd_pr__cap_mim_m3_1 w=33 l=33 $ 2.2 pF

* parking
XMoff1 bias EN3 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ small switch, parks the PMOS gates at AVDD
XMoff2 first EN3B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ small switch, turns XMdrive off
XMoff3 OUT EN3B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5 $ holds G at VSS so Ms is off

.ends op2
