conv logic through d_cosim, clocked by bench sources in place of the rings
* SPDX-License-Identifier: Apache-2.0

.param fp=9.1meg fn=3.3meg
.param tpd=10u tfs=15u tstep=266u
.param cclk={18*1.788f + 10f}

Vdvdd dvdd 0 {vdd}

* ring stand-ins
* Each clock is two stacked pulse trains, the first stopped by its pulse count
* and the second started at tstep, so P and N swap frequencies there and the
* code changes sign as it does for the current step of the chan bench.
Vp1 ckp_low 0 PULSE(0 {vdd} 0 1n 1n {0.5/fp - 1n} {1/fp} {floor(tstep*fp)})
Vp2 ckp_src ckp_low PULSE(0 {vdd} {tstep} 1n 1n {0.5/fn - 1n} {1/fn})
Rp ckp_src ckp 1k
Cp ckp 0 {cclk}
Vn1 ckn_low 0 PULSE(0 {vdd} 0 1n 1n {0.5/fn - 1n} {1/fn} {floor(tstep*fn)})
Vn2 ckn_src ckn_low PULSE(0 {vdd} {tstep} 1n 1n {0.5/fp - 1n} {1/fp})
Rn ckn_src ckn 1k
Cn ckn 0 {cclk}

* sample clock and power-down
Vfs fs_src 0 PULSE(0 {vdd} {tfs} 5n 5n 25u 50u)
Rfs fs_src fs 1k
Cfs fs 0 20f
Vpd pd_src 0 PWL(0 {vdd} {tpd} {vdd} {tpd + 5n} 0)
Rpd pd_src pd 1k
Cpd pd 0 20f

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
