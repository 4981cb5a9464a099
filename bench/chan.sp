whole channel with conv: +1.0 uA for three valid windows, then -1.0 uA
* SPDX-License-Identifier: Apache-2.0
.include ip/afe.spice

* V_WE divider ratio of bias
.param vratio={1/3}
.param vwe={vratio*avdd}
.param tpd=10u tfs=15u ton=40u tstep=266u
.param icell=1.0u
.param cclk={18*1.788f + 10f}

* supplies
Vavdd avdd 0 {avdd}
Vdvdd dvdd 0 {vdd}

* macro
Xafe ce re we vin iref pd ckp ckn avdd dvdd 0 afe

* counter clock pins and wire on each ring output
Cckp ckp 0 {cclk}
Cckn ckn 0 {cclk}

* cell and pin sources
.include bench/cell.inc

* cell current
* The injection stays near zero until the WE loop is closed, because the
* electrodes float before that and 1 uA would pull them far below ground. It
* then pulls icell out of WE (I_cell = +icell), and reverses just after the
* FS edge that starts window 6.
Vinj inj_drive 0 PWL(0 {vwe} {ton} {vwe} {ton + 1u} {vwe - icell*rinj}
+ {tstep} {vwe - icell*rinj} {tstep + 100n} {vwe + icell*rinj})

* cell potential input at V_WE
Vvin vin_drive 0 {vwe}

* sample clock and power-down
Vfs fs_src 0 PULSE(0 {vdd} {tfs} 5n 5n 25u 50u)
Rfs fs_src fs {rfs}
Cfs fs 0 20f
Vpd pd_drive 0 PWL(0 {vdd} {tpd} {vdd} {tpd + 5n} 0)

* conv
aadc [pd fs ckn ckp] [pd_d fs_d ckn_d ckp_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
acosim [pd_d fs_d ckn_d ckp_d] [valid_d code15_d code14_d code13_d code12_d code11_d code10_d code9_d code8_d
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] conv_logic
.model conv_logic d_cosim(simulation="$ROOT/build/cosim/conv_cosim.so" delay=100p)
adac [valid_d code15_d code14_d code13_d code12_d code11_d code10_d code9_d code8_d
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [valid code15 code14 code13 code12 code11 code10 code9 code8
+ code7 code6 code5 code4 code3 code2 code1 code0] to_analog
* Outputs are recorded as 0 and 1 V so that the control block can weigh the bits.
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

* cell at rest: electrodes and Cdl at 0 V
.ic v(ce)=0 v(re)=0 v(we_cell)=0

.control
set wr_singlescale
set wr_vecnames
set numdgt=8
* ngspice cuts trtol to 1 when a deck holds XSPICE devices, which makes the
* rings several times slower to simulate. Restore the default of the analog
* benches, so that the rings also run as they do there.
set xtrtol=7
save v(ckp) v(ckn) v(fs) v(pd) v(valid) v(code15) v(code14) v(code13) v(code12) v(code11) v(code10)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 10n 470u
let code = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)
+ + 64*v(code6) + 128*v(code7) + 256*v(code8) + 512*v(code9) + 1024*v(code10) + 2048*v(code11)
+ + 4096*v(code12) + 8192*v(code13) + 16384*v(code14) + 32768*v(code15)
wrdata chan.txt v(ckp) v(ckn) v(fs) v(pd) v(valid) code
.endc
.end
