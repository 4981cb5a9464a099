shift_seq: level shifters and wake timer through one wake, three PD pulses and one power-down
* SPDX-License-Identifier: Apache-2.0
.include ip/afe.spice
.param rwe = {1/3}
.param tfall = 2u
.param tglitch = 96u tspace = 80u
.param width1 = 20n width2 = 100n width3 = 1u
.param trise = {tglitch + 3*tspace}
.csparam tstop = {trise + 2u}

* supplies
VAVDD AVDD 0 {avdd}
VDVDD DVDD 0 {vdd}

* cell and pin sources
.include bench/cell.inc

* power-down, released at tfall and asserted again at trise, 5 ns edges
* Between them, once RDY is high, three PD pulses start at tglitch and every
* tspace after it. Each width runs from the start of its rising edge to the
* start of its falling edge, so it is also the width at DVDD / 2. tspace must
* leave room for RDY up to 70 us after a pulse ends.
.param tpulse1 = {tglitch} tpulse2 = {tglitch + tspace} tpulse3 = {tglitch + 2*tspace}
VPD pd_drive 0 PWL(0 {vdd} {tfall} {vdd} {tfall + 5n} 0
+ {tpulse1} 0 {tpulse1 + 5n} {vdd} {tpulse1 + width1} {vdd} {tpulse1 + width1 + 5n} 0
+ {tpulse2} 0 {tpulse2 + 5n} {vdd} {tpulse2 + width2} {vdd} {tpulse2 + width2 + 5n} 0
+ {tpulse3} 0 {tpulse3 + 5n} {vdd} {tpulse3 + width3} {vdd} {tpulse3 + width3 + 5n} 0
+ {trise} 0 {trise + 5n} {vdd})

* cell potential input at V_WE, no cell current once the loops close
VVIN vin_drive 0 {rwe*avdd}
VINJ inj_drive 0 {rwe*avdd}

Xafe CE RE WE VIN IREF PD CKP CKN AVDD DVDD 0 afe

* counter clock pins, 18 dfrtp_1 at 1.788 fF plus 10 fF of wire
CCKP CKP 0 42.2f
CCKN CKN 0 42.2f

* R_sw and Cf of the Cf switch, copied
* Loose copies of XRsw and XCf give R_sw Cf at the run's corner, so they must
* keep the geometry of afe's devices. The resistor sits at V_WE with 100 mV
* across it, as XRsw does at rest, and the capacitor takes a 0.05 V/us ramp.
VRSW rsw_top 0 {rwe*avdd + 0.05}
VRSWB rsw_bottom 0 {rwe*avdd - 0.05}
XRswcopy rsw_top rsw_bottom 0 sky130_fd_pr__res_high_po w=0.35 l=100
VCF cf_top 0 PWL(0 0 100u 5)
VCFB cf_bottom 0 0
XCfcopy cf_top cf_bottom sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* cell at rest
.ic v(CE)=0 v(RE)=0 v(WE_CELL)=0 v(WE)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=9
save PD xafe.en xafe.wen xafe.rdy xafe.pd3 xafe.pd3b xafe.en3 xafe.en3b xafe.rdy3 xafe.rdy3b xafe.vwe vrsw#branch vcfb#branch
* The first microsecond settles the start from uic and is not recorded.
tran 10n $&tstop 1u uic
wrdata shift_seq.txt v(PD) v(xafe.en) v(xafe.wen) v(xafe.rdy) v(xafe.pd3) v(xafe.pd3b) v(xafe.en3) v(xafe.en3b)
+ v(xafe.rdy3) v(xafe.rdy3b) v(xafe.vwe) i(vrsw) i(vcfb)
.endc
.end
