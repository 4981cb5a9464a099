# Design failures

Each entry is a failure met while designing the channel, with its cause and the fix that went in.

## seq: wake timer fired after 9 us instead of 15 us
The first timer inverter (PMOS W/L 0.42/4 against NMOS 0.42/2) tripped near 0.6 V, not at DVDD/2, because the PMOS threshold of sky130_fd_pr__pfet_01v8 is far higher than the NMOS one. RDY rose 8.7 us after PD at tt. The RC was raised to about 37 us (seven 800 um legs of res_high_po and 20 pF of gate capacitance) for that trip point, giving 15.0 us at tt, 13.7 us at ss and 16.8 us at ff.

## seq and lvlshift: 140 nA of DVDD leakage in power-down at ff, 85 C
Minimum-length 1.8 V inverters (L = 0.15 um) leaked about 50 nA each when off at ff and 85 C, against 5 nA budgeted for both blocks. Every static logic device in both blocks now has L = 0.5 um, and the power-down DVDD current of seq and both shifters fell to about 20 pA at ff, 85 C.

## ring: 128 nA of DVDD leakage in power-down at ff, 85 C
The clock buffer of each ring used minimum-length devices (L = 0.15 um). In power-down its second inverter's NMOS and the output PMOS are off with the full supply across them, and together they leaked about 64 nA per ring, so the pd bench read 129 nA at ff against the specification's 100 nA. Both buffer inverters now have L = 0.5 um with the widths doubled, and the pd bench reads 1.6 nA at ff (1.4 nA of it at AVDD).

## transfer: frequencies biased by the integration error
With ngspice's default reltol of 1e-3, the cycle-by-cycle period of a ring at 10 MHz scattered by 1 to 3% and the mean frequency moved by up to 0.5% with the time step, which alone gave the chain an INL of 0.85% at tt. At reltol = 1e-4 the scatter falls to 0.1% and the mean settles within 0.05%. The transfer and wake benches run at reltol = 1e-4, which costs about 2.4 CPU-s per simulated microsecond of the whole channel.
