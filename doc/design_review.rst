Design review of the channel
============================

The plan went through a design review before any block was sized, working
from the specification and the plan alone, and through a second reading later.
The first cut of the whole channel was then read against the waveforms and
files of its CI run. Each finding below has its failing case, its severity,
the fix that the design carries (or why there is none), and the testbench or
run that shows it. "CI" means the run is part of ``signoff run`` on
signoff/chan.toml or signoff/cco.toml at tt, ss and ff, and its figures are in
doc/results.md, which names the run. Since the core is drawn, every chan
testbench simulates cco as extracted from its layout (Magic, capacitance only)
with the other blocks as schematics, so span, inl, span_mc, inl_mc and
core_span are extracted figures. Runs outside CI are named where they are
used.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - PMOS-diode ring inputs on DVDD left the steer cascodes in triode at ss and 1.62 V, so P and N erred differently and tracked DVDD.
     - blocks span, inl, function
     - Ring inputs are NMOS diodes fed from cascoded PMOS sources on AVDD. Ms and its copies are cascoded to one drain voltage set by VCAS. Each ring current passes one NMOS copy of Ms and one cascoded PMOS device: a mirror for N, and for P the fixed 2k EI_ref source with a common-gate cascode, which is the topology the steer budget assumes. Every source into IP and IN is off when EN3 is low.
     - steer_op on the whole channel at tt, ss, ff and ss at 3.6 / 1.62 V (doc/steer_op.md), and at the six crossings (doc/crossings.md). transfer, CI.
   * - R2
     - The RE loop pole is Cdl with Rs plus OP1's output resistance, near 3.2 kHz, so a plain unity-gain OP1 has 33 degrees.
     - blocks pm_op1, wake
     - Rf (5.5 Mohm res_high_po) from RE and Cf (20 pF MIM) from CE to OP1's inverting input, corner near 1.4 kHz. OP1 follows CE above it.
     - loops at both window ends with the cell current through OP1, CI.
   * - R3
     - V_WE restarted from 0 V while OP2 and Ms were live, so Ms charged V_cell about 24 mV negative and the tail took 60 us.
     - blocks wake
     - seq holds RDY low for 10 to 20 us over the corners and crossings (shift_seq, doc/crossings.md). Until then OP2 is parked, Ms and EI_ref are off and WE floats.
     - wake from electrodes at 0 V, CI. Not met: the float before RDY still lets the bench current charge Cdl, and the RE loop's Rf-Cf tail adds to it (doc/failures.md, listed as pending).
   * - R4
     - Waking away from rest charges Cdl through WE at EI_ref at most, which takes hundreds of microseconds.
     - blocks wake outside its stated condition
     - The specified wake starts from rest. Other starts are to be a recorded run and a datasheet figure.
     - Recorded runs at ss (``make records``, records/records.toml): 751 us to V_cell = -0.7 V and 1115 us to +0.8 V from a cell at rest, 502 us with Cdl left at +0.3 V, and no settling within 600 us with Cdl at -0.3 V. All miss 100 us, as the finding expects; the datasheet lists them.
   * - R5
     - The ring filter started from its rail and needed 8 to 9 tau of 6.3 us at ss, so wake reached 101 to 117 us.
     - blocks wake at ss
     - The filter resistor is bypassed until RDY, and tau is about 1.1 us (under 1.5 us at ss). Because EN3 follows RDY, the filter starts from the diode voltage with no ring current and settles within 8 tau after RDY.
     - wake at ss, both polarities, CI. The filters no longer set the wake time: the rings follow the WE current within a few microseconds, and the tail comes from the potentiostat.
   * - R6
     - Any V_cell change after wake shows as Cdl dV/dt at WE, so an untrimmed offset settling with tau 27 us still costs 20 nA at 100 us.
     - degrades wake margin
     - Loops settle well under 20 us (crossovers of 35 and 23 kHz at tt).
     - Recorded wake over 8 fixed-seed mismatch samples at tt, +1.2 uA (``make records``): 186, 167, 214 and 163 us in four samples, and four not settled within the 250 us run, where the N ring at 0.2 uA starts late. The datasheet lists them.
   * - R7
     - OP2 compensated at the largest gm of Ms lost its margin at +0.8 V, where Ms carries 0.37 uA.
     - blocks pm_op2
     - OP2 has 2.2 pF with a 120 kohm zero resistor, with the gates of Ms and its copies as the load.
     - loops at both window ends, CI. Recorded sweep of the WE loop at seven cell potentials from -0.7 to +0.8 V at tt, ss and ff (``make records``, the loops testbench with a longer list): the margin is least at +0.8 V (65.6, 65.4 and 62.9 degrees) and at least 76 degrees elsewhere.
   * - R8
     - The first plan's benches came to about 2,200 CPU-minutes with mismatch and faults.
     - blocks every row
     - No maximum step below 1 ns, interpolated crossings, 9 transfer points, faults on the short pd bench, only measured nodes saved. The ring benches need reltol = 1e-4 (doc/failures.md), which costs about 2.4 CPU-s per simulated microsecond, so wake runs over its 5 CPU-minute budget.
     - Each testbench's run time in the CI run is in doc/results.md, and the whole run's wall time in the README. wake and transfer run over the 5 minute budget (listed as pending), and chan took 203 to 250 s a corner in the CI run of commit ba06416. The model bench prints the CPU time of its ngspice runs (cpu_s), 221 to 238 s a corner in the CI run of commit ba06416.
   * - R9
     - 4096 samples at 1 kHz hold 40.96 cycles of 10 Hz, so an ideal channel reads 23 dB.
     - blocks sndr
     - 4000 samples holding exactly 40 cycles.
     - tests/test_model.py: the SNDR routine on an ideal 12-bit quantized sine (within 0.5 dB of 74.0 dB) and on a tone with -60 dB HD3. model, CI.
   * - R10
     - 1% end-point INL leaves under 1 dB of SNDR margin.
     - degrades sndr margin
     - INL design target 0.5%.
     - transfer at every corner and over 8 mismatch samples, and model (SNDR from the fitted rings), CI. The 64,000-sample spectrum of ``make model-records`` at tt puts HD3 at -52.5 dBc.
   * - R11
     - The power table mixed operating points, leaving a 3% margin.
     - degrades power margin
     - k = 1/2 and every branch budgeted at -1.2, 0 and +1.2 uA.
     - power at the three currents with an ammeter in each block's supply, CI (F2 below).
   * - R12
     - Floating electrodes drift toward a rail in power-down, and a bench that sets RE to V_in hides the recovery.
     - hides a wake failure
     - CE and WE are clamped to VSS in power-down, so the electrodes rest at 0 V. Floating, they settled 1.3 to 1.8 V above ground and the wake took up to 213 us.
     - wake from the power-down operating point and from 0 V by .ic, both polarities, CI.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - S1
     - A V_in DAC ratiometric to AVDD scales V_cell with the supply (0.727 V at 3.0 V for a +0.8 V code), a gain error that a bench comparing V_cell with that run's V_WE - V_in never sees.
     - blocks vcell_err at ss and ff
     - V_in is specified as r AVDD - V_cell, where only the first term tracks AVDD and r is the divider ratio (1/3). The vcell testbench drives V_in that way and compares V_cell with the commanded value.
     - vcell at tt, ss and ff, CI.
   * - S2
     - Current injected into WE from outside the cell never passes Rs and OP1, so OP1 is never asked to source 1.2 uA.
     - hides a vcell_err failure
     - The vcell testbench forces the extra current between WE and the cell's RE node, so the whole cell current flows through Rs and OP1, at -1.2 and +1.2 uA at both window ends and at V_cell = 0.
     - vcell, CI.

Review of the first cut
-----------------------

These findings were read from the waveforms and files of the first cut's CI
run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - F1
     - transfer averaged the rings' start-up into each point. The first edges come 0.5 to 1.2 us into a point and the first periods are short (at ff, point 8, CKN's first period was 230 ns against 871 ns settled), so f_N read 2.9% high and INL at ff read 0.450%.
     - wrong inl figure
     - Each ring frequency is taken from settled periods only: the edges after the last period more than 1% off the settled period, at least 10 of them (measure/rings.py).
     - tests/test_rings.py and tests/test_transfer.py, with a 230 ns first period ahead of 871 ns ones. transfer, CI.
   * - F2
     - power did not run at its stated currents. Under uic OP1's feedback node started at 0 V, so Cf held 1.1 V and OP1 sat at its source limit. The WE ammeter read -3.13, -1.93 and -0.73 uA where -1.2, 0 and +1.2 uA were set, and the P ring was off at two points.
     - wrong power figure
     - power starts from the settled operating point as transfer does, and the measurement fails when the WE current is more than 10 nA from the set current or the RDY hold carries current. Each block's supply pin has its own ammeter, and the split is printed with the total (the blocks must add up to it within 1%).
     - tests/test_supply.py and tests/test_bench_wiring.py. power, CI (power_blocks.csv in the run folder).
   * - F3
     - The datasheet quoted 413 counts for +1.0 uA at 20 kHz, from windows still inside the wake tail.
     - wrong datasheet figure
     - The datasheet quotes the count from the settled transfer of the CI run.
     - transfer, CI.
   * - F4
     - The Randles cell and its stimulus were typed into eight testbenches, and the copies differed (V_in through 10 kohm in transfer and wake, 1 kohm in chan).
     - benches disagree
     - One file, bench/cell.inc, holds the cell, the WE ammeter and the injection, with one source resistance for each pin (V_in 10 kohm, PD and FS 1 kohm, IREF 1 Gohm). Every testbench includes it.
     - Every testbench, CI.
   * - F5
     - The same figures were typed into the README, the datasheet and this review, where they drift apart.
     - documents disagree
     - One results table, doc/results.md, is written by doc/results.py from signoff's values of a named CI run, and every other document points to it.
     - tests/test_results.py. ``make test`` prints the table of its own run.
   * - F6
     - No licence, no SPDX lines or pin directions in the sources, implicit nets allowed in the logic, and two junction rules (0.5 um of diffusion in op1, op2 and bias, 0.29 um elsewhere).
     - hygiene
     - Apache-2.0 (as the PDK), an SPDX line in each source file, a ``*.PININFO`` line under each ``.subckt``, ```default_nettype none`` in rtl/, and 0.29 um of diffusion for every MOS.
     - tests/test_rtl_lint.py (Verilator lint, and a planted implicit net that it must refuse), tests/test_license.py.
   * - F7
     - bench/loops.sp repeats afe's wiring by hand to open the two loops, so a change to afe could leave loops measuring another circuit. power.sp and steer_rout.sp now repeat it too.
     - hides a pm failure
     - A test compares every device and wire load of afe with each of these testbenches, apart from the loop breaks, ammeters and probes.
     - tests/test_loops_wiring.py and tests/test_bench_wiring.py, each with cases that must fail.
   * - F8
     - While wake is pending, the first valid code at FS above about 10 kHz comes before the channel has settled. At 20 kHz the first valid window starts 100 to 150 us after PD falls, and wake takes longer.
     - misleads a user
     - The README and the datasheet say so plainly.
     - wake and chan, CI.
   * - F9
     - At I_cell near 0 the two rings seemed to hold a fixed phase (f_P - f_N of 0.095 kHz at +0.59 nA), a possible dead band of about 5 LSB at 1 kHz.
     - would block sndr
     - The lock is numerical: two rings that share no net lock the same way at a 20 ns step cap and reltol 1e-4, and neither pair locks at a 0.5 ns cap or at reltol 1e-5. The netlists are unchanged, and transfer caps its step at 0.5 ns.
     - bench/ring_lock.sp, doc/ring_lock.md (schematic, cco alone and the whole chain at tt).
   * - F10
     - The corners move every range together, so a block that fails only with its supplies or its passives apart would pass.
     - hides any row
     - Each block's shortest testbench runs at six crossings outside CI (``make crossings``). seq's timer reached 22 us with high passives at ff and 85 C, and its capacitor is now gate oxide held in inversion.
     - doc/crossings.md.
   * - F11
     - Interdigitating the two rings' input diodes and bias branches needs each split into fingers. Split into 0.5 um fingers, their narrow-width threshold shift against the 1 um starving units raised INL to 0.9%.
     - degrades matching
     - Every finger of a mirror now has one size (w=1 l=4 for NMOS, w=2 l=4 for PMOS) and one current. Each ring's input diode, bias NMOS and bias PMOS are two such fingers (in series for the two bias devices), common-centroid with the other ring's at the centre (P N N P, N P P N and P N N P) with shorted dummies at the row ends, and every starving unit is repeated fingers of the same size.
     - LVS and core_span on the extracted core, cco.toml, CI. transfer at tt (signoff sim, before F12): 0.24% INL.
   * - F12
     - With equal PMOS and NMOS starving currents, the slow ring at 0.2 uA (ff, 85 C) started from its DC point into a small-swing mode near 20 MHz, which the clock buffer did not follow, so core_span at ff had no value. Schematic runs of one ring put the mode between PMOS to NMOS current ratios of about 0.85 and 1.0.
     - would block core_span
     - Each stage has three PMOS starving fingers to the two of the bias PMOS, so the PMOS side carries 1.5 times the ring current, well clear of that window. The transfer curve also straightened, from 0.24% to 0.08% INL at tt. The bias NMOS and bias PMOS were then made two-finger stacks, which cut the bias branch from the whole ring current to about a quarter and cco from 12.1 to 9.8 uW at tt. One starving PMOS finger carries about twice the stack's current, and the stage ratio reads 1.38 to 1.41 from 0.2 to 1.4 uA at tt and ff (schematic).
     - core_span at tt, ss and ff on the extracted core, cco.toml, CI. transfer at tt with the mirrors 1:1 and 1.5:1 and with the stacks (signoff sim). Stage ratio from bench/ring_bias.toml.

Review of the model and the logic
---------------------------------

These findings came up while the model and the logic's own testbenches were
built, and were read from their runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - M1
     - The plan sweeps steer and cco for the model's fits with bias and op2 alone. With WE loaded only by its wire capacitance, the WE loop oscillated near 4.5 MHz at ss and pulled the slow ring by 3%.
     - wrong model fits at ss
     - The sweep runs on the whole analog top with the Randles cell as WE's load, at about 2.5 CPU-s per simulated microsecond. model_agree then compares two runs of one circuit at different step caps, so it checks the fits, their interpolation and the step, and no longer a second circuit.
     - model at tt, ss and ff, CI (agree_pct under 0.15%).
   * - M2
     - Taking the largest sample of the background-subtracted scan as the peak gave 1.24 mV of error at tt with 0.75 nA rms of estimated noise.
     - degrades peak margin
     - The peak finder fits a parabola through the samples above 80% of the top, and fails when the peak does not fall to half its height on both sides.
     - tests/test_model.py (a known peak, a mirrored reduction peak, a truncated record). model, CI.
   * - M3
     - The planted N-mirror fault (one input unit of the N path's PMOS mirror left out, k of 1 on the N ring) reads 47.1 dB of SNDR at ff, above the row.
     - the fault escapes one corner
     - None needed: the fault reads 37.9 dB at tt and 33.3 dB at ss, so the sndr row catches it.
     - [[fault]] tests/faults/steer_n_mirror_input.patch, CI.
   * - M4
     - ngspice has no periodic noise analysis, so the rings' jitter can't be simulated.
     - model noise is an estimate
     - The front end's noise at IP and IN from .noise, referred to each ring's current and frequency, stands in as white frequency noise from a seeded generator. The rings' own phase noise is left out, and every output calls the figure an estimate. Two level-shifter NMOS that are fully on give nan noise (the kit's negative thermal noise) and are left out of the sum with a note in the log.
     - model, CI (noise_estimate_na about 1.1 nA rms, 0.4 dB of SNDR at tt).
   * - L1
     - With PD high from time zero, conv's asynchronous reset sees no rising edge, so the first testbench run gave unknown codes.
     - hides a reset failure in the testbench
     - The testbench raises PD out of X at 1 ns. The product resets on the edge of PD as its header says.
     - logic (logic_bench and logic_reset), CI.
   * - L2
     - A ring edge at the same instant as an FS edge may fall in either window in a zero-delay simulation.
     - false failures in logic_bench
     - The reference model allows one count of error for such a coincident edge at each bound of a window, and counts edges 1 ps apart exactly.
     - logic, CI, and the planted fault tests/faults/conv_valid_early.patch.


Review of the built channel and of the wake sequence
----------------------------------------------------

The channel as built (every row met but wake) was read against its netlists
and waveforms, and the revised wake sequence was worked by hand. The findings
below were then built and run. Figures named here come from the runs that the
last column names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - W1
     - OP1's start-up left about 3 mV on Cf, which returned through Rf Cf = 110 us.
     - blocks wake
     - Cf is shorted through about 100 kohm of res_high_po and a g5v0d10v5 transmission gate from release until RDY, so op1 follows V_in at CE and Cf holds its settled value of zero. The plan's switch across Rf was built first and replaced: before WEN the cell current flows through Rs, so a Cf that follows CE - RE stores Rs I_cell (12 mV at 1.2 uA) and must hand it back through R_sw Cf once WE takes the current, at 15 us or more because of finding W4 (doc/failures.md).
     - wake prints the voltage on Cf and the Rs current at RDY against their final values, CI.
   * - W2
     - The wake testbench drove the cell current from time zero into floating electrodes, took its reference while it still drifted, and judged single periods.
     - makes the wake figure untrue
     - The cell current starts as WEN rises (finding W11), with a 10 ns edge. Each polarity is its own ngspice run of 240 us after release, at least three times the figure. The reference is the mean f_d over the last 40 us, refused when its halves differ by more than 0.05%, and f_d is averaged over two periods of the slow ring, placed at the end of its window.
     - wake, CI. tests/test_wake.py has a drifting reference that gives no value and a run shorter than three times its figure.
   * - W3
     - The EI_ref cascodes turned on while G slewed up from VSS, so WE took about 1 uA for a microsecond.
     - blocks wake
     - While parked, op2's output device is a diode on its own source current, so G, the first stage and Cc start near the zero-current operating point, and steer switches the Ms cascodes with the PMOS ones, so EI_ref and Ms start together at WEN. G is still about 0.1 V short of its operating point at -1.2 uA and 0.03 V long at +1.2 uA, which the WE loop takes up in some 30 us.
     - wake prints the WE current in the first 2 us after WEN, CI.
   * - W4
     - OP1 with its input tied straight to RE and WE held has about 10 degrees of margin.
     - blocks wake and pm_op1
     - The switch is a resistor and no longer ties op1's input to RE. A resistor from RE to op1's input with WE held makes RE look like an inductance Rs R_sw Cf, damped only by Rs with zeta = 0.5 sqrt(R_sw Cf / Rs Cdl); at 200 kohm the loops testbench found 10 to 31 degrees. Across Cf the switch makes op1 a follower of V_in at CE.
     - loops in the three states (switch closed with WE floating, switch closed with WE held, switch open), both window ends, CI.
   * - W5
     - With the divider's 1.2 pF filter, V_WE was still 97 mV short 4 us after release at ss.
     - blocks wake
     - No filter capacitor on V_WE. While WE floats, op2's input pair still couples RE's rise into V_WE, so WEN waits for the slowest of those settlings.
     - wake prints V_WE's error just before WEN, CI. shift_seq prints t_we, the time V_WE takes to settle and t_rdy - t_we, and its crossing row t_we_margin holds WEN after that settling.
   * - W6
     - The float charge returned after RDY, which left Cf 4 mV off.
     - blocks wake
     - RDY's delay starts at WEN from a second RC of the same leg, capacitor and trip stage. The float charge is gone with finding W11, and RDY is now placed by finding W14.
     - wake prints the Rs current at RDY, CI. shift_seq prints t_we and t_rdy - t_we.
   * - W7
     - VALID rose on the third FS window whatever the rings did.
     - blocks function
     - conv raises VALID on the first window that starts after both counters have left reset, synchronized into the FS domain, and after a blanking parameter (default 0).
     - logic with late rings, CI. The planted faults tests/faults/conv_valid_early.patch and tests/faults/conv_release_ungated.patch, CI. chan's first-window check follows the same rule, CI.
   * - W8
     - INL over 8 mismatch samples reached 0.95% against 0.26% on the nominal die, while sndr and the datasheet use the nominal fits only.
     - degrades inl_mc margin, sndr unmeasured on a mismatched die
     - The device groups that set the spread were found one at a time over 8 fixed seeds (doc/mismatch.md, `make mismatch`). steer's PMOS mirror units and Ms family went to L = 16 um, and every ring mirror to fingers of one size and one current with the input diodes and bias branches common-centroid. INL over 8 samples is now 0.10 to 0.41% and the offset sigma 32.9 nA, so the 0.3% and 25 nA aims stay open (signoff/pending, mismatch_linearity). The model's worst SNDR over mismatch fits is not built yet (model_mismatch).
     - transfer over 8 samples, CI run of commit 2e8b43a (inl_mc 0.41%, ioffset 32.9 nA). Group study, `make mismatch` on commit d4f2e8b's cells. The model over mismatch is not run yet.
   * - W9
     - model_agree compares the fits with a second run of the same chain at the same injection, so it shows interpolation error only.
     - makes model_agree weak
     - Not built yet: the agreement run is to have the Randles cell itself carry +-1.0 uA (signoff/pending, model_agree_cell).
     - model, CI, as built today. The run against the cell is not made yet.
   * - W10
     - At the ss_cold_high crossing vcell reads 0.18 uA where +1.2 uA is forced.
     - may hide a start-up fault
     - Not run: the transient from the nodeset state stays open (signoff/pending).
     - none yet.


Review of the wake sequence as built
------------------------------------

The sequence above (CI run of commit ef6cdb9) was read again with each ring
cut to its input diode, filter and bypass, at tt and ff. The findings below
were then built. Figures are from ``signoff sim signoff/chan.toml wake`` runs
of commit 9b93648 with the extracted core, unless the last column says
otherwise; the CI figures are in doc/results.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - W11
     - The wake testbench drew +-1.2 uA from the WE side from PD's fall while WE floated until WEN, putting 4.5 to 4.7 pC on Cdl, although a floating electrode carries no net faradaic current.
     - makes the wake figure untrue
     - The current starts as the channel's own WEN rises, through an RC copy of WEN with an edge of about 10 ns, at the WE pin as in transfer. On the sequence as it then stood, the wake at tt fell from 94.7 to 54.2 us. The current from PD release is kept as a recorded stress run.
     - wake, CI. Recorded run from PD release (datasheet).
   * - W12
     - A current that crosses Rs at wake finds Cf held at zero rather than Rs I_cell, and Cf relaxes through Rf Cf afterwards.
     - degrades wake outside its stated condition
     - None in the design: the specified wake starts at rest, where only the background crosses Rs. The interface case is a recorded figure.
     - Recorded runs of +-1.2 uA and 100 nA across the interface from WEN at tt (datasheet).
   * - W13
     - The Cf short's charge at RDY (1.1 to 1.6 fC) stepped CE by 46 to 53 uV and drove several nA into Cdl.
     - blocks wake margin
     - Dummies on FB at 0.8 of the switch, driven by the opposite phase, and RC gate edges of about 30 ns. Half-size dummies and edges of about 1 us both left 2 nA or more (doc/failures.md).
     - bench/cf_switch.toml at tt, ss and ff, with RDY still about 60 us after WEN: the step on Cf falls from 49, 24 and 60 uV to -3.0, -4.8 and -2.6 uV, under 0.5 nA into Cdl. The same testbench at tt on commit 9b93648, with RDY 23.5 us after WEN, reads +3.8 uV. wake prints the move of the WE current's 2 us mean in the 10 us after RDY, CI, which at RDY about 23 us after WEN is dominated by the WE loop's own settling (23 to 44 nA).
   * - W14
     - RDY came at 13 to 14 t_we, 52 to 85 us after PD over corners and crossings, so the figure was at least RDY plus about 10 us.
     - blocks wake at the crossings
     - RDY's timer has three capacitor units instead of eight, so RDY comes 22.7, 23.5 and 24.7 us after WEN at ff, tt and ss, after the first lobe of the WE loop's step and before the wake figure.
     - wake at every corner, CI. shift_seq at the six crossings (commit 9b93648): RDY 18.4 to 30.5 us after WEN against the crossing row t_gap of 15 to 30 us, missed at ff_passive_high by 0.45 us (signoff/pending, crossing_seq).
   * - W15
     - With G preset at the zero-current point, the charge that reaches Cdl while the WE loop takes the step returns through Rs Cdl, and the WE current was inside 6 nA only 53 to 60 us after WEN.
     - blocks the 40 us target
     - op2's Cc is 1.1 pF (from 2.2 pF) with a 200 kohm zero resistor, which doubles the WE loop's crossover at the smallest Ms current (23 to 44 kHz at tt) and keeps 56 degrees at the largest at ff. The wake reads 40.7, 42.1 and 42.2 us at tt, ss and ff, which meets 60 us. The undershoot of the WE current (50 to 110 nA near 20 us after WEN) still sets the figure, so the 40 us target stays open (doc/failures.md).
     - wake at every corner and loops in every state, CI.
   * - W16
     - A PD pulse shorter than the time the clamps need could leave the timers part-full, so WEN came back 0.7 us after a 20 ns pulse at tt while PD3 had cut the bias.
     - may corrupt valid codes
     - PD sets a clear latch in seq that holds both clamps and the ring enable for at least 0.4 us and releases once PD is low, so any pulse that reaches PD3 runs the sequence again from empty. conv resets on PD asynchronously, so VALID falls and follows its own rule again. After a pulse V_WE is 0.3 to 1.3 mV off as WEN rises again, because op1 restarts from its operating point (signoff/pending, glitch_vwe).
     - shift_seq with PD pulses of 20 ns, 100 ns and 1 us at tt, ss and ff (crossing rows pd_glitch and pd_glitch_rerun, outside CI). logic, CI, with the same pulses at three FS phases.
