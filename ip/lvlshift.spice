* level shifter, DVDD to AVDD, no static current
* SPDX-License-Identifier: Apache-2.0
.subckt lvlshift IN OUT OUTB DVDD AVDD VSS
*.PININFO IN:I OUT:O OUTB:O DVDD:B AVDD:B VSS:B

* input inverter at DVDD
XMPI INB IN DVDD DVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS width for a centred threshold, L=0.5 for leakage at ff, 85 C
XMNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, L for leakage

* latch pull-downs, driven from 1.62 V at worst
XMN1 X IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide and short: 1.62 V gate drive must overpower the PMOS at ss, 0 C
XMN2 Y INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMN1

* cross-coupled loads
XMP1 X Y AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow so the NMOS wins at ss, 3.6 V
XMP2 Y X AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMP1

* output buffers at AVDD
XMPO OUT X AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a few gates in ns
XMNO OUT X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XMPB OUTB Y AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XMPO
XMNB OUTB Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
.ends lvlshift
