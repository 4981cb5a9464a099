* wake timer: WEN some us after PD falls, RDY a second delay after WEN, both cleared by any PD pulse
* SPDX-License-Identifier: Apache-2.0
.subckt seq PD EN WEN RDY DVDD VSS
*.PININFO PD:I EN:O WEN:O RDY:O DVDD:B VSS:B

* clear latch
* A PD pulse shorter than the clamps need would leave part of the charge on the
* timer capacitors, so the timers would restart part way or not fall at all
* while PD3 has cut the bias. PD sets CLR, and CLR holds the clamps on and EN
* low until PD has fallen and CLR has been high for one unit leg on one unit
* capacitor (0.4 us at tt), then lets go. The hold runs while PD is high, so
* a power-down longer than the hold releases as PD falls and t_we is unchanged.
XMPA1 CLR_TOP PD DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with XMPA2 or XMPA3, wide for the stack, L for leakage
XMPA2 CLRB CLR CLR_TOP DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XMPA1
XMPA3 CLRB HELDB CLR_TOP DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XMPA1
XMNA1 CLRB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, L for leakage
XMNA2 CLRB CLR CLR_MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the latch trips high on CLR
XMNA3 CLR_MID HELDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMNA2
XMPC CLR CLRB DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives both clamps in about a ns, L for leakage
XMNC CLR CLRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same reason

* hold timer of the latch
* The hold starts from an inverter that trips low on CLR, well below the
* latch's own trip point, so the hold ends any state with CLR part way up.
* Without that the latch has a DC solution with CLR near 0.8 V and PD low,
* which the solver finds from the awake benches' nodesets.
XMPG HOLD_GATE CLR DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak against XMNG for the low trip point
XMNG HOLD_GATE CLR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong, L for leakage
XMPH HOLD_TOP HOLD_GATE DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, small against the leg
XRH HOLD_TOP HOLD VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XMCH DVDD HOLD DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=20 l=16.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit capacitor
XMNH HOLD HOLD_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the hold within tens of ns after release
XMPT HELDB HOLD DVDD DVDD sky130_fd_pr__pfet_01v8 w=1.26 l=4 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ trip stage as the timers', near a third of DVDD, long L for the slow ramp
XMNT HELDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same length as XMPT

* ring enable and the supply of the WEN timer
XMPE EN CLR DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5 cuts off-state leakage at ff, 85 C tenfold against minimum L
XMNE EN CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same reason

* WEN timer from EN
* WEN must wait until V_WE is within 0.5 mV of its final value. While WE floats,
* op1's start moves RE and WE by about 1 V, which op2's input pair couples into
* V_WE, so V_WE settles 2.9 to 4.9 us after PD over the corners and crossings,
* well past eight of its own time constants (about 0.4 us each at tt). Six unit
* legs on two capacitor units put WEN 3.7 to 5.8 us after PD.
XRW1 EN TW1 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg of both timers, about 300 kohm, short enough to size in steps of 6%
XRW2 TW1 TW2 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRW3 TW2 TW3 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRW4 TW3 TW4 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRW5 TW4 TW5 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRW6 TW5 TW VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
* The capacitor units are low-threshold PMOS gate oxide, gate on the timer node
* and channel on DVDD, in strong inversion up to the trip point. Over the corners
* and crossings they follow the V_WE settling more closely than MIM units would
* (the ratio of settling time to leg delay spreads by 1.5 against 1.9).
XMCW1 DVDD TW DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=20 l=16.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit capacitor, about 2.8 pF
XMCW2 DVDD TW DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=20 l=16.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit capacitor
XMCLW TW CLR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the capacitor within 100 ns of CLR

* WEN trip stage
* The inverter trips near 0.6 V, a third of DVDD, because the PMOS threshold is
* much higher than the NMOS one. Both timers use the same stage, so the trip
* point cancels in t_rdy / t_we.
XMPW1 WB TW DVDD DVDD sky130_fd_pr__pfet_01v8 w=1.26 l=4 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ long L holds the crowbar current of the slow ramp to a few uA
XMNW1 WB TW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same length as XMPW1
XMPW2 WEN WB DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the WEN shifter and the RDY timer, L for leakage
XMNW2 WEN WB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same reason

* RDY timer from WEN
* RDY opens op1's Cf switch and the ring filter bypasses. It comes just after
* the WE loop has taken the cell current step at WEN and the charge that
* reached Cdl meanwhile has mostly returned through Rs (about two Rs Cdl), but
* well before the wake figure. Twenty-one unit legs on three capacitor units
* put it about 23 us after WEN at tt.
XRR1 WEN TR1 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRR2 TR1 TR2 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRR3 TR2 TR3 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRR4 TR3 TR4 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRR5 TR4 TR5 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRR6 TR5 TR6 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRR7 TR6 TR7 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRR8 TR7 TR8 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRR9 TR8 TR9 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRR10 TR9 TR10 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRR11 TR10 TR11 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRR12 TR11 TR12 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRR13 TR12 TR13 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRR14 TR13 TR14 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRR15 TR14 TR15 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRR16 TR15 TR16 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRR17 TR16 TR17 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRR18 TR17 TR18 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRR19 TR18 TR19 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRR20 TR19 TR20 VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XRR21 TR20 TR VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ unit leg
XMCR1 DVDD TR DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=20 l=16.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit capacitor
XMCR2 DVDD TR DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=20 l=16.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit capacitor
XMCR3 DVDD TR DVDD DVDD sky130_fd_pr__pfet_01v8_lvt w=20 l=16.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit capacitor
XMCLR TR CLR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, empties the larger RDY capacitor as fast as XMCLW empties its own

* RDY trip stage, as WEN's
XMPR1 RB TR DVDD DVDD sky130_fd_pr__pfet_01v8 w=1.26 l=4 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ same as XMPW1
XMNR1 RB TR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMNW1
XMPR2 RDY RB DVDD DVDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the RDY shifter and both ring bypasses, L for leakage
XMNR2 RDY RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same reason
.ends seq
