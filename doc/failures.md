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

## steer: N input cascode in triode
The cascode gates of the steering mirror first came from two stacked PMOS diodes. The diode-connected N input branch then left its cascode with a V_SD of 0.12 V against a V_DSsat of 0.16 V. A 1.1 Mohm res_high_po now sits under the cascode unit of the IB branch, so every mirror unit gets about 0.43 V of V_SD and the N input cascode keeps at least 337 mV at every corner.

## steer: common-gate margin at ff
With the P-side common-gate device at W/L = 4/1, its source sat too close to IP at ff and 85 C and kept only 79 mV of margin. At W/L = 1/4 it keeps at least 137 mV over the corners.

## ring: DVDD current of the starving bias
A 1:1 PMOS bias branch drew 2.56 uA per ring at 0.8 uA of ring current. The branch now runs at half the ring current. Both rings with buffers still draw about 4.1 uA at tt against the 3.7 uA budgeted, about 0.7 uW more.

## op2: WE loop unstable at V_cell = -0.7 V
When OP1 sourced the cell current, its output device had only 0.9 uA left and its output resistance rose, which lifted the WE loop gain above the RE crossover. The margin was -34 degrees at 1.2 MHz. OP1's output stage was widened from W = 20 to 30 um and OP2's zero resistor raised from 50 to 120 kohm, giving 66 to 69 degrees.

## bias: VCAS too high at ss
The first VCAS replica put the Ms drains at 0.556 V at ss and 0.1 uA per unit, above the 0.55 V window. The replica resistor legs were shortened from 1200 to 1050 um, and the drains now stay between 0.316 and 0.525 V.

## Operating points falling back to a transient start
In the HSPICE-compatible mode that signoff sets, each DC point and each AC run solves its own operating point. With seq in the channel, Newton, gmin stepping and source stepping all failed at some points. ngspice then fell back to a short transient, where the wake timer was still empty, so RDY was low and the WE path was off. The transfer bench then read I_cell of +1.36 uA where -0.9 uA was injected. The testbenches that need an awake operating point (vcell, loops, transfer, steer_op) now give nodesets and hold RDY high through 10 kohm. At a converged point the hold carries no current, and vcell, loops and steer_op check that both loops are closed. The root cause inside the combination of seq and the rest was not found.

## ngspice control blocks: comparison operators
Inside an ngspice `if` or `let`, `>` and `<` are taken as file redirection, so the first loop checks of the vcell and loops testbenches never ran. They now use `gt` and `lt`.

## conv: co-simulation library named .so
vlnggen takes the library name from the first `.v` argument, so with SystemVerilog sources it wrote a hidden file called `.so`. The Makefile renames it to conv_cosim.so and fails if it is missing.

## chan: waveform files of 271 MB and a run of 14 CPU-minutes
A transient step argument of 1 ns also set the maximum step to 1 ns, and every code bit was its own column. The bench now uses a 10 ns step argument, records the 16 code bits as one weighted column, and restores trtol to 7 with `set xtrtol=7`, because any XSPICE device makes ngspice cut trtol to 1.

## chan and wake: V_in away from V_WE
The divider ratio is 1/3, while the first testbenches drove V_in at 0.30 x AVDD. With V_in 0.11 V below V_WE, OP2 sat at its low rail, Ms was off and the N ring carried nothing. Every testbench now uses the ratio 1/3.

## wake: 182 us against the specification's 100 us (open)
The wake testbench at tt reads 182 us for +1.2 uA and 156 us for -1.2 uA. Two causes were found. First, the bench current flows while WE floats before RDY, so it charges Cdl by about 20 mV, and for +1.2 uA only EI_ref - I_cell = 0.4 uA is left to bring WE back, which takes about 50 us more. The N ring does not start until 95 us. Second, once the loops close, the RE loop returns to its DC value through the Rf-Cf bypass, whose time constant is Rf Cf = 110 us, and each millivolt of V_cell still moving shows at WE as Cdl dV/dt. The tail was still 0.7% at 100 us for -1.2 uA.

Three attempts are recorded, all at tt. The later two judged the WE ammeter current against 0.5% of 1.2 uA (6 nA) at default reltol, which costs a third of the ring run and follows the same current that the rings see.

| Attempt | Change | Last time outside the band, +1.2 / -1.2 uA |
|---|---|---|
| 1 | design as built, ring edges, reltol 1e-4 | 182.3 / 155.7 us |
| 1, ammeter | the same design, WE ammeter current | 163.1 / 121.0 us |
| 2 | Rf-Cf corner raised from 1.4 to 7.2 kHz (Rf 2.2 Mohm, Cf 10 pF) | 245.0 / 149.2 us |
| 3a | bench current switched on at 25 us, after RDY, with the corner at 7.2 kHz | 140.0 / 113.2 us |
| 3b | bench current switched on at 25 us, with the corner at 1.4 kHz as built | 139.5 / 134.9 us |

None of them reaches 100 us, so the design is kept as built and the row stays open. The recovery is set by the potentiostat rather than by the rings. Moving the Rf-Cf corner trades the RE loop's tail against the WE loop's margin: at 14.5 kHz the WE loop kept only 40 degrees at ff.

## transfer: start-up periods counted
Every edge from 0.5 us on was averaged, including each ring's first periods, which are short while the ring leaves its DC balance point. At ff, point 8, CKN's first period was 230 ns against 871 ns settled, and INL read 0.450%. The frequency of each ring is now taken from its settled periods only (measure/rings.py), and INL at ff reads 0.205% on the schematic.

## transfer: rings locked through the shared time step
At reltol 1e-4 and a 20 ns step cap, two rings within about 1 nA of balance held a fixed phase, whether or not they shared EN and RDY. Rings in separate simulations did not lock, and neither did the pair at a 0.5 ns cap or at reltol 1e-5, so the lock is the solver's. The transfer testbench caps its step at 0.5 ns, which costs about 3.2 CPU-s per simulated microsecond of the whole channel instead of 2.25. doc/ring_lock.md has the runs.

## ngspice: option in a control block undone by reset
An `option reltol` inside the control block is undone by `reset`, so a reltol swept that way silently ran at the default 1e-3. Each reltol needs its own `.option` card.

## power: op1 at its source limit
Under uic, op1's feedback node started at 0 V, so Cf held 1.1 V and op1 sat at its class-A source limit. The WE ammeter read -3.13, -1.93 and -0.73 uA where -1.2, 0 and +1.2 uA were set. The testbench now starts from the settled operating point and fails when the WE current is more than 10 nA off.

## benches: eight copies of the cell
The Randles cell and its stimulus were typed into eight testbenches, and the copies had drifted (V_in through 1 kohm in chan, 10 kohm elsewhere). They now include bench/cell.inc.

## cco layout: input diodes split into fingers
Each ring's input diode and bias PMOS were first split into two 0.5 um fingers, placed P N N P about the centre. The narrow-width threshold shift made the mirror ratio to the 1 um starving units fall at low current, and INL rose to 0.9% against 0.22% on the schematic. Each diode is one 1 um device again, with the two rings' diodes side by side at the centre in mirror image.

## cco layout: ring frequency halved by its wiring
The first layout routed all ring nodes in a channel of 16 adjacent tracks, with the clock buffer far from stage 1. Ring nodes carried 6.5 to 14.5 fF, and neighbours switching in opposite directions coupled through their Miller capacitance, so the rings ran at 2.57 MHz at zero current and the slow ring gave too few edges at +-1.2 uA. The channel now has 10 tracks with a static or empty track beside every switching one, VP shielded by VN, minimum-width signal wires and the buffer beside stage 1. Ring nodes carry 4.4 to 9.7 fF, and the rings run about 35% slower than the schematic.

## cco layout: rule faults while drawing
li.5 (li enclosure of the source and drain contacts), licon.2 and ct.2 (contacts doubled where guard strips cross) and off-grid via3 in the MIM contact array were found by the DRC decks and fixed in the script.

## cco layout: npc short of the lower resistor heads' contacts
The filter resistors' lower heads had their 0.19 x 2.0 um contact slot flush with the poly's end, where the npc reaches only 0.095 um past the poly (npc.5), so 40 slots were enclosed by 0.095 um against the 0.1 um of licon.15. Neither DRC deck in signoff/cco.toml checks that rule on the drawn npc. Both heads now draw the slot 0.08 um short of the poly's end, as the upper heads did, so npc encloses every slot by 0.175 um; tests/test_layout_npc.py checks the rule on the drawn core.

## seq: timer past 20 us with high passives
With the timer capacitor as NMOS gates on TIMER, the gate passed its threshold during the ramp, so the capacitance changed along the ramp, and t_seq reached 22 us at ff, 85 C with high passives. The capacitor is now NMOS gate oxide held in inversion (gate on DVDD, channel on TIMER), whose capacitance follows the oxide over the whole ramp.

## transfer: too few edges at the end points of the extracted core
With the extracted core, two of the eight mismatch samples at tt gave no span or INL: at -1.2 uA the slow ring ran near 0.45 MHz and gave only 10 edges in the 22 us end-point run, against 11 needed for ten settled periods. The end points now run for 40 us. Those two samples then read an INL of 0.84% and 0.90%, the worst of the eight, because the slow ring is least linear near 0.2 uA.


## logic testbench: no reset from time zero
With PD set high at time zero, the first run of the Icarus testbench gave unknown codes in four windows. conv's asynchronous reset acts on the rising edge of PD, and a level held from time zero gives no edge. The testbench now raises PD out of X at 1 ns. The RTL was not at fault.

## flow: counter power a thousand times too high
The first power figure of the flow script was 57 mW. OpenSTA's `set_power_activity -density` counts transitions per Liberty time unit (ns), not per second. The densities are now given per ns, and the figure is 16.9 uW.

## flow: OpenROAD crash in the fanout check
`sta::max_fanout_violation_count` stops OpenROAD 26Q2 with signal 11 on conv. The fanout count is left out of flow.violations, because sky130hd sets no fanout limit.

## model: WE loop oscillating in a sweep of the blocks alone
The first model sweep simulated bias, op2, steer and cco with WE loaded only by its 200 fF wire load. At ss the WE loop oscillated near 4.5 MHz, growing fivefold each microsecond to 15 nA peak to peak of WE current, and pulled the slow ring by 3% over its last periods. The sweep now runs on the whole analog top with the Randles cell as WE's load.

## model: silent ngspice crash on an inner node
ngspice 45 stopped with signal 11 and no message on a current source tied to a top-level node `ip`, which exists only inside afe. The deck now names the node `xafe.ip`.

## model: sweep too short at ff
At ff and 85 C the slow ring at +-1.2 uA runs at 0.80 MHz, slower than at tt, so 10 us left only 4 periods after settling and the bench failed. Each point now runs for 3 us plus six periods of the slow ring at ff (11 us at the end points).

## model: peak finder limited by noise
Taking the largest sample of the background-subtracted scan as the peak gave 1.24 mV of error at tt with 0.75 nA rms of estimated noise in the record. A parabola through the samples above 80% of the top gives 0.006 mV.

## model: over the CPU budget
The first model bench took 316 CPU-s at tt with four mismatch seeds and 9 us agreement points. Three seeds, 8.5 us agreement points and shorter sweep points bring it to 221 to 238 CPU-s a corner in the CI run of commit ba06416.

## records: wake away from rest and over mismatch
The recorded wake runs miss the specification's 100 us, as the design review expected for starts away from rest: 751 us to V_cell = -0.7 V and 1115 us to +0.8 V at ss, 502 us with Cdl left at +0.3 V, and no settling within 600 us at -0.3 V. From rest over 8 mismatch samples at tt, four samples settle in 163 to 214 us and four not within 250 us, because a low N-ring current at +1.2 uA starts that ring late. These stay open with the wake row.

## wake: RE, WE and their wiring drained by the cell current before op1 starts
In the first run of the new sequence (WEN 2.5 us and RDY about 20 us after PD falls at tt, R_sw 200 kohm), the +1.2 uA bench current, switched on as PD falls, drew RE, WE and everything on them down to -0.45 V before op1 could source it, and op1's 1.9 uA source, less the 1.2 uA drawn, lifted them at only about 0.4 V/us. RE was still 0.3 V low at WEN, so op2 drove G down to 0.5 V, Ms stayed off for 30 us and the N ring started only at 45 us. WEN now comes about 4 us after PD falls, after RE has arrived, and a second copy of op1's output source is switched onto CE until WEN.

## wake: V_WE coupled from the floating WE
Without the divider's filter capacitor, V_WE should settle within 0.5 mV in about 2.5 us. While WE floats and follows RE, the input pair of op2 couples that motion through its gate capacitance into V_WE's 1 Mohm, which stood 65 mV high at 2.5 us. The WEN timer now waits for the slowest of those settlings at the corners (the timer comments give the margin).

## wake: RE switch resonance
With R_sw Cf = 4 us, the RE switch state is a second-order system in V_cell: op1 holding its input at V_in through R_sw and Cf makes RE look like an inductance Rs R_sw Cf, which resonates with Cdl and is damped only by Rs, with zeta = 0.32. The wake runs rang with a period near 40 us, and the loops testbench found 10 to 31 degrees in that state. R_sw was raised to one Rf leg (1.1 Mohm, zeta near 0.74) and then set at 900 kohm (zeta near 0.67), where pm_op2 is 50.2 degrees at ff; 700 kohm gave 39.9. The switch was later moved across Cf (attempt 5 of the next note), where no such resonance arises. The envelope of that settling is 2 Rs Cdl = 20 us whatever R_sw is.

## wake: attempts at the 40 us target
The wake-up was run after each change below (`signoff sim signoff/chan.toml wake`, with the extracted core, 240 to 360 us runs unless noted; attempt 1 at tt from a schematic-core deck of 150 us); each figure is the worse polarity.

| Attempt | Sequence | tt | ss | ff |
|---|---|---|---|---|
| 1 | WEN 2.5 us and RDY about 25 us after PD falls, R_sw 200 kohm, no op1 boost | about 125 us (tt only) | | |
| 2 | WEN about 4 us, op1 source boost until WEN, R_sw 1.1 Mohm, RDY 28 us | 132.4 us | 114.0 us | |
| 3 | as 2, RDY 60 us | 100.5 us | 107.3 us | 89.1 us |
| 4 | as 3, R_sw 900 kohm (700 kohm left pm_op2 at 39.9 degrees at ff), RDY 55 to 60 us | 99.8 us | 106.2 us | 113.1 us |
| 5 | switch across Cf (100 kohm) in place of the one across Rf, RDY 64 to 69 us | 94.7 us | 98.0 us (200 us runs) | 103.8 us (200 us runs) |
| 6 | as 5, op2's XMdrive 16 um wide, so G is preset 10 mV lower (for +1.2 uA) | | 99.3 us | 105.4 us |

In attempt 2 the -1.2 uA run still carried 404 nA of excess Rs current at RDY, because the WE loop was still taking up the cell current. G is preset at the zero-current operating point, about 0.1 V short of the one at -1.2 uA, and the WE loop moves it in some 30 us. The error then came back through Rf Cf = 110 us.

With a switch across Rf the floor is the handover of the cell current at WEN. Before WEN the cell current flows from CE through Rs, so Cf holds Rs I_cell, 12 mV at 1.2 uA. After WEN, WE carries it and Cf must return to zero through R_sw parallel Rf, while RE stands off V_in and moves V_cell. With WE held, the switch's damping is zeta = 0.5 sqrt(R_sw Cf / Rs Cdl), and pm_op2 at ff needs zeta near 0.67, so that relaxation has a time constant of at least about 15 us. Attempt 5 moves the switch across Cf, which then holds zero, its settled value, and the loops keep 60.8 degrees or more in every state. What remains is the float charge, about 5 pC at 1.2 uA, which at +1.2 uA can return only at the 0.4 uA that EI_ref leaves, so the WE loop winds up and V_cell overshoots by about 2 mV before it settles. Attempt 6 did not help and was reverted. Meeting 40 us needs a shorter float or more headroom on WE during the wake, and neither is in this sequence.


## loops: transient-fallback operating points passed the checks
With gmin stepping off, 16 AC runs at ss took ngspice's transient-fallback operating point, and the gain and follow checks accepted them (pm_op2 31.8 degrees at 1.6 MHz, 29.5 dB of RE gain instead of 60 dB). With gmin stepping on and a source-stepping retry the same circuit gives 95.5 degrees, and the measurement now refuses any run whose log shows a transient fallback.

## logic: the early-VALID fault hides behind blanking
With a blanking of two windows, taking VALID one FS edge early changes nothing, so a blanked copy of conv reports no failure for tests/faults/conv_valid_early.patch. The logic testbench keeps a copy at the default blanking of 0, which catches it.

## seq: RDY short of its rule after R_sw grew
With R_sw at 1.1 Mohm the first RDY timers (eight legs, then nineteen on eight capacitor units) left t_rdy 0.5 to 10 us short of 4 t_we + 2 R_sw Cf at six of nine corners and crossings. The RDY timer is now sized from the measured ratio of R_sw Cf to t_we, and shift_seq measures R_sw Cf on copies of afe's devices in the same run.

## shift_seq: record too short for the new RDY
At ss_cold_high RDY rose only 0.8 us before PD rose again, which read as a rail failure. The record now covers the longest t_rdy.

## wake: the testbench drew the cell current from a floating electrode
The wake testbench switched +-1.2 uA on as PD fell, while WE floated until WEN, so it put 4.5 to 4.7 pC on Cdl that a cell at rest never carries. A floating electrode carries no net faradaic current. The current now starts as the channel's own WEN rises, through an RC copy of WEN with a 10 ns edge. With the sequence unchanged the wake at tt fell from 94.7 to 54.2 us (signoff sim, 360 us runs). The current from PD release stays as a recorded stress run.

## wake: the WE loop too slow at the smallest Ms current
With the injection at WEN, the wake at tt was set by +1.2 uA, where Ms carries 0.4 uA and the WE loop crossed at 23 kHz, near the Rs zero. The charge that reached Cdl during the step came back through Rs Cdl with an undershoot of 35 to 60 nA near 30 us. Halving op2's Cc to 1.1 pF doubled that crossover, but left 38 degrees at the largest Ms current at ff. A 200 kohm zero resistor (up from 120 kohm) puts the left-half-plane zero near the high-gm crossover and gives 56 degrees at ff and 62 degrees at tt.

## wake: op1's source boost no longer needed
The second copy of op1's output source helped CE lift the electrodes while the bench current drained them before WEN. With no current before WEN the wake no longer needs it, and it was removed together with the move of RDY to about 23 us after WEN. The +1.2 uA wake at tt then went from 46.1 to 38.5 us. The two changes were not run apart. The RE loop's margin in the start state fell from 84.6 to 70.4 degrees at tt (69.0 at ff), because op1's output stage runs on its own source current alone.

## benches: removed devices stayed in the copies of afe's wiring
bench/loops.sp, bench/power.sp and bench/steer_rout.sp repeat afe's devices, and their wiring test checked only that every afe device was present. The boost removed from afe stayed in all three copies. The test now also flags any instance or wire load in a copy that afe no longer has.

## wake: review figures read on the switching edges
V_WE's error was read at the instant WEN crossed mid-supply, after the kick of the WEN edge had begun, and read 1.2 to 1.75 mV at ff where V_WE was 0.29 mV off just before the edge. The Rs current at RDY likewise caught the edge of RDY and read -818 nA at ff. V_WE is now read 0.1 us before WEN, and the state at RDY is the mean over the microsecond before it.

## steer: VCAS pulled down by the Ms cascodes at WEN
When WEN connects the Ms cascode gates to VCAS, charge sharing pulls VCAS from 1.30 to 1.00 V, and the replica (about 2.3 Mohm with 0.5 pF) brings it back with a time constant of about 3 us. A 2.5 pF XCcas left VCAS at 0.35 V at WEN, because its 0.2 uA could not charge it within t_we. A 50 fF capacitor from EN3 onto VCAS cancelled the droop at tt, but V_cell's excursion after WEN did not change (2.04 against 2.01 mV at -1.2 uA), because the Ms current is set by G and the WE loop, not by the cascode. Neither was kept.

## seq: timers restarted part-full after a short PD pulse
A 20 ns PD pulse pulled the WEN timer below its trip point without emptying it, so WEN came back 0.70 us after the pulse at tt (0.90 us at ss) instead of after t_we, while V_WE was still moving. PD now sets a clear latch (CLR) that holds both clamps and the ring enable for at least 0.4 us, one unit leg on one unit capacitor, and releases once PD is low. After pulses of 20 ns, 100 ns and 1 us both timers run again from empty at tt, ss and ff.

## seq: a second DC solution of the clear latch
The first latch had a DC solution with CLR at 0.74 to 0.83 V and PD low, which ngspice found from the nodesets of the awake testbenches: the clamps were half on and seq drew 6.8 uA at tt and 27 uA at ff. The hold is now started by an inverter that trips low on CLR, and the latch's NMOS stack is weak, so CLR = 0 is the only operating point with PD low (a DC sweep with the loop cut at tt, ss and ff).

## afe: the Cf switch's charge at RDY
The transmission gate left 1.1 to 1.6 fC on Cf when RDY opened it, stepping CE by 46 to 53 uV at tt and ff. Dummies on FB driven by the opposite phase take it back. With gate edges of about 1 us the switch drained part of its charge through XRsw while the dummies took theirs from Cf later, which left about 2 nA in the WE current. With edges of 10 to 100 ns nearly all of the channel charge lands on FB, so half-size dummies left 20 to 42 uV. The gates now see RC edges of about 30 ns and the dummies are 0.8 of the switch, which leaves -2.6 to -4.8 uV on Cf at tt, ss and ff (bench/cf_switch.toml).

## cf_switch: testbench stopped at time zero
The uic start lifts RDY to 0.9 V for about 1 ns, which met the testbench's stop condition on RDY. The stop is now armed only after 10 us.

## wake: attempts at the 40 us target with the current starting at WEN
After the testbench change above, each attempt was run with `signoff sim signoff/chan.toml wake` (extracted core, worse polarity). Attempts 1 to 3 ran 360 us, the rest 240 us after release.

| Attempt | Change | tt | ss | ff |
|---|---|---|---|---|
| 1 | sequence of commit ef6cdb9, current from WEN | 54.2 us | | |
| 2 | op2's Cc 1.1 pF, zero resistor 200 kohm | 46.1 us | | 47.8 us |
| 3 | op2's Cc 1.5 pF, zero resistor 200 kohm | 48.1 us | | |
| 4 | as 2, RDY about 23 us after WEN, op1's source boost removed | 43.0 us | 42.1 us | 44.9 us |
| 5 | as 4, with seq's clear latch and the Cf switch's dummies (commit 9b93648) | 40.7 us | 42.1 us | 42.2 us |

Two further changes were tried in short decks of the first 40 us after release at tt, and not kept. A capacitor that cancels VCAS's droop at WEN left V_cell's excursion unchanged (note above). op2's XMdrive narrowed from 12 to 8 um, which presets G 25 mV higher, cut V_cell's excursion at -1.2 uA from 1.54 to 1.16 mV but raised it at +1.2 uA from 1.00 to 1.26 mV, so the worse polarity barely moved.

What sets the figure now is the WE loop's own step at WEN. The charge that reaches Cdl before op2 and Ms take the new current (1 to 1.5 pC, most of it in the first 3 us) comes back through Rs Cdl, and the WE current undershoots by 50 to 110 nA near 20 us after WEN, which leaves the 6 nA band only 36 to 38 us after WEN. A Cc below 1.1 pF leaves under 45 degrees at the largest Ms current at ff, so meeting 40 us needs a faster op2 at the step (more output current or a class-AB output stage) within the power budget.

## ring: narrow bias NMOS bent each ring's curve
Each ring's PMOS bias NMOS (XNb) was a 0.5 um device at half the input diode's current. Its narrow-width threshold shift took the PMOS starving current down against the NMOS one at low ring current, so the ring's frequency per current fell 13% from 1.4 to 0.2 uA (schematic ring curve of the mismatch study), and that curvature is what a mismatched pair no longer cancels. With XNb at the diode's width the fall was 6%, and the INL that the ring curve alone gives dropped from 0.31 to 0.16% (schematic). Every finger of each ring mirror now has one width and one current.

## ring: mirrors at L = 8 um
Lengthening every ring mirror device from 4 to 8 um, to cut their mismatch, raised the ring's frequency per current by half at the top of the range and made the INL of the ring curve alone 0.65% (schematic, against 0.16% at L = 4 um). The longer starving devices need more V_GS and leave the delay devices less headroom, so the stage is no longer starved alike at every current. The mirrors stay at L = 4 um and gain area through fingers instead.

## steer: mirror mismatch set the offset
The group study put 59 nA of offset sigma on steer's PMOS mirrors (w=2 l=4 at 0.4 uA a unit) and 45 nA on the Ms family (w=5 l=4), against 32 nA for the whole ring pair (schematic, 8 seeds). Both run in moderate inversion, where a threshold step of a few mV is several percent of current. In strong inversion the current error of a unit falls with 1/L whatever its width (trial widths of 2.5, 5 and 10 um at L = 8 um all gave 25 nA for the Ms family), so both groups went to L = 16 um: 14 nA each. At ff with both supplies low the longer Ms then kept only 4.5 mV of V_DS margin at its largest current, and the N input mirror 79 mV. bias's Rx went from 2.1 to 3.2 Mohm (VCAS up by about 0.2 V) and steer's XRb from 1.1 to 1.5 Mohm (0.6 V of V_SD for each mirror unit), and the least margin at the crossings is now 149 mV (XPcg, ff with low supplies).
The kit's 5 V FET models stop at L = 20 um, so a 32 um unit does not simulate.

## steer: the long Ms slowed the WE step
With the Ms family at w=5 l=16 its gate area grew fourfold and the gate swing for the same current range grew, so op2 takes longer to move G at WEN. V_cell's excursion after WEN went from 1.9 to 5.0 mV at -1.2 uA and the wake at tt from 40.7 to 47.6 us, inside the 100 us of the wake row but further from the 40 us target.

## ring: small-swing mode with equal PMOS and NMOS starving currents
With every ring mirror 1:1, the slow ring at 0.2 uA (ff, 85 C) started from its DC point into an oscillation of about 20 MHz with Y between 0.45 and 1.3 V, which the clock buffer did not follow, so core_span at ff had no value on the extracted core. Started from an EN edge the same ring runs at full swing, so it is a second stable state. Schematic sweeps of one ring show the mode only with the PMOS side carrying about 0.85 to 1.0 times the NMOS current; the earlier design sat at about 1.25 through the narrow bias NMOS. Each stage now has three PMOS starving fingers to the two of the bias PMOS (1.5 times the ring current). core_span is 14.38, 13.68 and 12.98 MHz at tt, ss and ff, and the transfer curve straightened from 0.24 to 0.08% INL at tt. The price is about 3.5 uW more in cco.

## ring: bias branch at the whole ring current
With the bias NMOS fingers 1:1 with the input diode, each ring's PMOS bias branch carried the whole ring current, and the channel's active power rose from 46.8 to 50.3 uW at tt (cco from 8.6 to 12.1 uW), over the 48.8 uW that the resize was allowed. Both bias devices are now two equal fingers in series, so the branch carries about a quarter of the ring current and one PMOS starving finger about twice that. cco fell to 9.8 uW and the channel to 47.9 uW at tt. The PMOS to NMOS stage ratio is 1.38 to 1.42 (it was 1.48), INL at tt rose from 0.085 to 0.118% and core_span at ff went from 12.98 to 12.83 MHz.

## mismatch: resize attempts
The aims are at most 0.3% INL on each of 8 mismatch samples at tt and an offset sigma under 25 nA (0.32 to 0.95% and 62.3 nA in the CI run of commit 8d95b59). Three resizes were recorded, all with steer's PMOS mirror units and Ms family at L = 16 um.

| Attempt | Rings | Run | INL over 8 samples | Offset sigma |
|---|---|---|---|---|
| 1 | every mirror in two equal fingers, PMOS stages 1:1 | group study, schematic (trial folder) | nominal 0.65% on the schematic core | 20 nA from steer alone |
| 2 | equal fingers, three PMOS starving fingers to two bias fingers, bias branch at the whole ring current (commit a8ee55d) | `signoff sim` transfer at tt with its 8 samples | 0.09 to 0.35% | 32.7 nA |
| 3 | as 2 with the bias branches as two-finger stacks (commit d4f2e8b) | CI run of commit 0286d1e | 0.09 to 0.40% | 32.9 nA |

Attempt 1 put the slow ring near its small-swing mode and bent the ring curve, and attempt 2 ran 1.5 uW over the power budget. The best figure is attempt 2's 0.35%, and attempt 3 keeps the power at 47.9 uW for 0.05% more. In every attempt the worst sample is the one with the largest offset, because an offset moves the two rings apart on their curves and the third-order bow no longer cancels. The rings' input diodes now carry most of the offset (28 nA sigma in the group study). A diode's threshold sets every stage current of its ring, so halving that figure needs four times the diode area at the same current density, which with a 1:1 mirror means four fingers in every NMOS starving unit as well, and a longer mirror bent the ring curve (note above). That redraw is not done.

## mismatch study: bias stack fingers counted as starving units
The study chooses a device's group by its connections. In the run on commit d4f2e8b's cells (doc/mismatch.md), a bias finger counted as bias branch only when its drain was VP, so the lower NMOS finger and the upper PMOS finger of each bias stack were drawn with the starving units instead. That run's ring_bias row (0.5 nA) therefore holds half of each stack and its ring_starving row (6.0 nA) the other half; ring_all and every other row are as labelled. The group test now takes both fingers of a stack (the stacks' inner nodes NSTACK and PSTACK), and the two rows were not rerun.

## wake: floating electrodes started above V_WE
In power-down CE, RE and WE floated, and the DC operating point with PD high put them where the drain leakage of the PMOS devices on CE and WE holds them: 1.84 V at tt, 1.68 V at ss and 1.27 V at ff, all above V_WE. The wake testbench started every electrode at 0 V by .ic, the one side from which op1 lifts the cell and the sequence works, so it never showed the case. From the power-down state op1 first drives the floating cell up to about 2.6 V while its output stage starts ahead of its input stage, and then slews down at about 0.2 V/us through its 2 pF Cc, so the electrodes are still at 2.0 to 2.4 V at WEN. The WE loop then pulls WE down, rings for about 15 us and leaves Cdl at about -23 mV, op2's output G runs to VSS, and only EI_ref less the cell current (0.4 uA at +1.2 uA) returns that charge. With the power-down start the wake read 177.8 us at tt and 212.8 us at ss for +1.2 uA and 105.5 us at tt for -1.2 uA (runs of 400 us read with the testbench's averaging and reference); in the 250 us run of the testbench at tt, +1.2 uA, the reference still drifts 0.11% over the last 40 us, so it gives no value.

Two NMOS clamps (w = 1 um, l = 4 um, about 20 kohm on) now hold CE and WE at VSS while PD3 is high. RE follows CE through Rs, Cdl relaxes to zero, and the power-down state is the rest state from which the sequence was designed. The clamps open as PD3 falls, so WE still floats until WEN. The wake testbench runs each polarity from both starts, and the power-down start reads 47.9 and 46.1 us at tt, 47.9 and 46.1 us at ss and 50.6 and 46.6 us at ff for +1.2 and -1.2 uA (single runs on the extracted core, before the CI run). ipd at ff is 2.27 nA.

## vcell: no closed operating point at ss after the electrode clamps
With the clamps on CE and WE, the vcell testbench at ss found no operating point with both loops closed for -0.7 V with +1.2 uA forced (CI run of commit 1275b1e). ngspice starts each point from the last solution, and from the point before (-0.7 V with -1.2 uA, or the last sweep point) both solves, without and with gmin stepping, ended with op2's output at VSS and WE at 0.86 V. The same point solved first in a deck closes both loops at V_cell = -0.6997 V, and the clamps are off while awake (PD3 at 14 nV). Three changes were tried on the ss deck. A third solve from the injection source at zero and then at half ended in the same state. Taking +1.2 uA before -1.2 uA at each command closed every forced point when the forced run stood alone, but not after the sweep. A point that fails twice is now solved a third time after ngspice's reset of the circuit, and the ss deck then closes every point (err_mv 0.51 mV), with tt and ff unchanged.
