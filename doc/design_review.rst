Design review of the channel
============================

The plan went through a design review before any block was sized, working
from the specification and the plan alone, and through a second reading later. Each
finding below has its failing case, its severity, the fix that the design
carries (or why there is none), and the testbench or run that shows it. "CI"
means the run is part of ``signoff run signoff/chan.toml`` at tt, ss and ff.
Figures are schematic (ngspice on the transistor netlists); none is from an
extracted layout yet. The results of each run are in the README.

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
     - steer_op on the whole channel at tt, ss, ff and ss at 3.6 / 1.62 V: least margin 175, 204, 137 and 207 mV (doc/steer_op.md). transfer in CI, and once at ss with AVDD at 3.6 V: span 19.01 MHz, INL 0.13%.
   * - R2
     - The RE loop pole is Cdl with Rs plus OP1's output resistance, near 3.2 kHz, so a plain unity-gain OP1 has 33 degrees.
     - blocks pm_op1, wake
     - Rf (5.5 Mohm res_high_po) from RE and Cf (20 pF MIM) from CE to OP1's inverting input, corner near 1.4 kHz. OP1 follows CE above it.
     - loops at both window ends with the cell current through OP1, CI. pm1_deg 89.9 / 89.3 / 90.7 at tt / ss / ff.
   * - R3
     - V_WE restarted from 0 V while OP2 and Ms were live, so Ms charged V_cell about 24 mV negative and the tail took 60 us.
     - blocks wake
     - seq holds RDY low for about 15 us (15.0 / 13.7 / 16.8 us at tt / ss / ff). Until then OP2 is parked, Ms and EI_ref are off and WE floats.
     - wake from electrodes at 0 V, CI: 182 / 160 / 204 us at tt / ss / ff, not met. The float before RDY still lets the bench current charge Cdl, and the RE loop's Rf-Cf tail adds to it (doc/failures.md, listed as pending).
   * - R4
     - Waking away from rest charges Cdl through WE at EI_ref at most, which takes hundreds of microseconds.
     - blocks wake outside its stated condition
     - The specified wake starts from rest. Other starts are to be a recorded run and a datasheet figure.
     - Recorded wake at -0.7 V, +0.8 V and Cdl at +-0.3 V, at ss: not built yet (listed as pending).
   * - R5
     - The ring filter started from its rail and needed 8 to 9 tau of 6.3 us at ss, so wake reached 101 to 117 us.
     - blocks wake at ss
     - The filter resistor is bypassed until RDY, and tau is about 1.1 us (under 1.5 us at ss). Because EN3 follows RDY, the filter starts from the diode voltage with no ring current and settles within 8 tau after RDY.
     - wake at ss, both polarities, CI. The filters no longer set the wake time: the rings follow the WE current within a few microseconds, and the tail comes from the potentiostat.
   * - R6
     - Any V_cell change after wake shows as Cdl dV/dt at WE, so an untrimmed offset settling with tau 27 us still costs 20 nA at 100 us.
     - degrades wake margin
     - Loops settle well under 20 us (crossovers of 35 and 23 kHz at tt).
     - Recorded wake over 8 fixed-seed mismatch samples at tt: not built yet (listed as pending).
   * - R7
     - OP2 compensated at the largest gm of Ms lost its margin at +0.8 V, where Ms carries 0.37 uA.
     - blocks pm_op2
     - OP2 has 2.2 pF with a 120 kohm zero resistor, with the gates of Ms and its copies as the load.
     - loops at both window ends, CI. pm2_deg 65.7 / 65.4 / 62.9 at tt / ss / ff. The recorded sweep of Ms current outside CI is not built yet.
   * - R8
     - The first plan's benches came to about 2,200 CPU-minutes with mismatch and faults.
     - blocks every row
     - No maximum step below 1 ns, interpolated crossings, 9 transfer points, faults on the short pd bench, only measured nodes saved. The ring benches need reltol = 1e-4 (doc/failures.md), which costs about 2.4 CPU-s per simulated microsecond, so wake runs over its 5 CPU-minute budget.
     - Each testbench's run time at tt, ss and ff is in the README. wake takes about 20 minutes, chan 6 to 7 and transfer at ss 5.1, over the 5 minute budget (listed as pending). The whole CI run took 26 minutes on 8 cores.
   * - R9
     - 4096 samples at 1 kHz hold 40.96 cycles of 10 Hz, so an ideal channel reads 23 dB.
     - blocks sndr
     - 4000 samples holding exactly 40 cycles.
     - The model and its SNDR routine are not built yet (listed as pending).
   * - R10
     - 1% end-point INL leaves under 1 dB of SNDR margin.
     - degrades sndr margin
     - INL design target 0.5%.
     - transfer at every corner, CI: 0.244 / 0.160 / 0.450% at tt / ss / ff, and at most 0.75% over 8 mismatch samples.
   * - R11
     - The power table mixed operating points, leaving a 3% margin.
     - degrades power margin
     - k = 1/2 and every branch budgeted at -1.2, 0 and +1.2 uA.
     - power at the three currents, CI: 58.4 uW at tt for both supplies in total. An ammeter in each block's supply is not built yet (listed as pending).
   * - R12
     - Floating electrodes drift toward a rail in power-down, and a bench that sets RE to V_in hides the recovery.
     - hides a wake failure
     - The wake bench starts every electrode and Cdl at 0 V.
     - wake from 0 V, CI. The recorded run from AVDD is not built yet (listed as pending).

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
     - vcell at tt, ss and ff, CI: err_mv 0.55 / 0.51 / 0.64.
   * - S2
     - Current injected into WE from outside the cell never passes Rs and OP1, so OP1 is never asked to source 1.2 uA.
     - hides a vcell_err failure
     - The vcell testbench forces the extra current between WE and the cell's RE node, so the whole cell current flows through Rs and OP1, at -1.2 and +1.2 uA at both window ends and at V_cell = 0.
     - vcell, CI.

Cases still to be shown
-----------------------

The runs named "not built yet" above are on the pending list in signoff/pending.
