# bogmoss-redox datasheet

The macro is the measurement channel of an implantable dopamine monitor on SKY130. It holds a three-electrode cell at a potential from -0.7 to +0.8 V, converts the working-electrode current of up to +-1.2 uA into the frequency difference of two current-starved ring oscillators, and delivers the count difference per sample period as a signed 16-bit code with a valid flag.

Every figure below names the run that made it and where it comes from. In the channel's testbenches the ring pair (cco) is simulated as extracted from its drawn layout (Magic, capacitance only), and every other block from its schematic with junction areas and estimated wire loads. Model figures come from the Python model, whose ring fits are made at each corner from the whole analog chain with the extracted core. Logic figures come from Icarus and from the stock OpenROAD flow on sky130hd.

## Pins

| Pin | Domain | Direction | Levels | Function |
|---|---|---|---|---|
| CE, RE, WE | AVDD | analog | 0 to AVDD; in power-down CE and WE are held at VSS through about 20 kohm and RE follows through the cell | counter, reference and working electrodes |
| VIN | AVDD | analog in | AVDD / 3 - V_cell (0.2 to 1.9 V over the supply range) | cell potential input, RE follows it |
| IREF | AVDD | current in | 1.0 uA sunk, pin near one NMOS V_GS | reference current |
| FS | DVDD | in | CMOS, 0 / DVDD | sample clock, 1 to 20 kHz |
| PD | DVDD | in | CMOS, 0 / DVDD | power-down, high = down, also the logic's reset |
| CODE[15:0] | DVDD | out | CMOS, 0 / DVDD | count of the P ring minus the N ring over one FS period, two's complement |
| VALID | DVDD | out | CMOS, 0 / DVDD | CODE holds a valid sample |
| AVDD, DVDD, VSS | | supply | 3.0 to 3.6 V, 1.62 to 1.98 V, 0 V | potentiostat, rings and logic, ground |

## Operating conditions

| Parameter | Range |
|---|---|
| AVDD | 3.0 to 3.6 V |
| DVDD | 1.62 to 1.98 V |
| temperature | 0 to 85 C |
| V_cell = V_WE - V_RE | -0.7 to +0.8 V |
| I_cell (out of WE into the cell) | -1.2 to +1.2 uA |
| V_WE | AVDD / 3 (1.0 V at 3.0 V, 1.1 V at 3.3 V) |
| FS | 1 to 20 kHz |

V_WE is made on chip from AVDD, so the cell potential is V_cell = AVDD / 3 - V_in. The DAC that drives VIN must therefore give V_in = AVDD / 3 - V_cell, with only the first term tracking AVDD. A DAC that is fully ratiometric to AVDD scales V_cell with the supply (about 9% over the AVDD range).

## Conversion

The code is the count difference of the rings over one FS period, so its gain is the span divided by 2.4 uA and by FS. At tt the span is 14.39 MHz for 2.4 uA, about 6.0 kHz of f_P - f_N per nA, so one LSB is about 0.17 nA of I_cell at FS = 1 kHz and 3.3 nA at 20 kHz. The end-point INL is 0.12%, 0.22% and 0.24% at tt, ss and ff. Over 8 fixed-seed mismatch samples at tt (CI run of commit 2e8b43a) the INL is 0.10 to 0.41% and the current offset has a sigma of 32.9 nA, against 0.95% and 62.3 nA before the mirrors were resized (see Matching). The potential offset has a sigma of 5.1 mV over the same samples. Both offsets are left untrimmed, because the background scan is subtracted.

The code is a first difference of two integrated phases, so each ring's quantization error is carried into the next sample and the error spectrum rises with frequency (first-order shaping).

## Matching

A mismatched die loses linearity because the rings' curvature no longer cancels in f_P - f_N once their currents or gains differ. doc/mismatch.md gives the offset and INL spread of each device group alone over 8 fixed seeds (schematic, `make mismatch`). Before the resize the steer's PMOS mirror units and its Ms family set most of the offset (59 and 45 nA sigma), with the rings' input diodes next (27 nA). The steer's units are now 16 um long, where the current error of a unit falls with 1/L, and each group is down to 13 to 14 nA. Every ring mirror is now drawn in fingers of one size and one current, which also removed the bend that the narrow 0.5 um bias NMOS put into each ring's curve. The input diodes, two fingers a ring, are now the largest group at 28 nA, because one diode's threshold sets the current of every stage of its ring.

| Figure at tt | Before the resize (CI run of commit 8d95b59) | Now (CI run of commit 2e8b43a) |
|---|---|---|
| INL, nominal die (%) | 0.26 | 0.12 |
| INL over 8 mismatch samples (%) | 0.32 to 0.95 | 0.10 to 0.41 |
| current offset, sigma of 8 samples (nA) | 62.3 | 32.9 |

The aims of at most 0.3% INL on every sample and an offset sigma under 25 nA are not met (one sample at 0.41%, sample 4 at 0.29%). The three attempts are in doc/failures.md.

## Model

The model (model/) reduces the channel to its two rings and their counters. Each ring's frequency is a polynomial in the cell current, fitted at the corner of the run to a sweep of 9 currents over +-1.2 uA on the whole analog chain with the extracted core. The model integrates both ring phases, floors each at every FS edge as the 16-bit counters do, and differences the count changes as conv does. It also holds the input offsets of three fixed-seed mismatch samples, which are reported, while the figures below use the nominal fits (whose own offset is inside them). The noise is an estimate of the front end's: the output noise at each ring input from .noise, referred to a frequency noise and replaced by a seeded white sequence. ngspice has no periodic noise analysis, so the rings' own phase noise is not in it, and the noise figure is an estimate.

| Figure (model) | tt | ss | ff | Limit |
|---|---|---|---|---|
| SNDR, +-1.0 uA 10 Hz sine, FS = 1 kHz, 4000 samples (dB) | 59.9 | 53.1 | 52.6 | at least 40, stretch 50 |
| peak location error on a 100 mV/s scan (mV) | 0.006 | 0.008 | 0.008 | at most 10 |
| agreement with the transistors at +-1.0 uA (%) | 0.19 | 0.13 | 0.11 | at most 2 |
| estimated noise, referred to I_cell, 0.25 to 500 Hz (nA rms) | 0.94 | 0.97 | 0.88 | reported |
| mismatch offset, sigma of 3 samples (nA) | 52.8 | 59.4 | 49.7 | reported |

The figures are from the CI run named under Results, and the table there has them. The SNDR is set by the rings' third-order bow, which the resize straightened at tt more than at ss and ff.

![spectrum](model_spectrum_tt.png)

The CV scan runs from -0.7 to +0.8 V and back at 100 mV/s. A thin-layer oxidation peak of 0.226 uA at +0.1 V and its mirrored reduction peak sit on the Randles background (Cdl dV/dt plus V/Rct, -1.08 to +1.23 uA). The codes are turned back into current by a two-point calibration, and a scan without the peak is subtracted before the peak finder locates it.

![CV scan](cv_scan_tt.png)

Records too long for CI run on the model with `make model-records`, which first runs the model testbench at tt. On its run from commit a10baf5:

| Record (model, tt) | Result |
|---|---|
| end-point INL of the mean code at 1,000 currents over +-1.2 uA | 0.273% (0.265% from the fits alone) |
| 64,000-sample spectrum of the same sine | SNDR 52.1 dB, HD3 -52.5 dBc, HD2 below the noise floor |
| whole CV scan | oxidation peak at +99.99 mV (228 nA), reduction peak at +100.01 mV |

## Wake-up and sampling

In power-down two NMOS clamps hold CE and WE at VSS, so RE follows CE through Rs and Cdl relaxes to zero through Rs and the clamps, with a time constant near 50 us. The wake therefore starts from the same state whatever the cell did before. When PD falls, the clamps open, bias, V_WE and OP1 start, and the rings are enabled. OP1's Cf is shorted through 100 kohm, so OP1 follows V_in at CE. WE floats, OP2 is parked with G preset at its zero-current operating point, and Ms and EI_ref are off. WEN rises about 4.5 us later (4.35 to 4.85 us at ff, tt and ss), once V_WE has settled: OP2 closes the WE loop, EI_ref and Ms start together, and the rings get their currents. RDY rises from a second timer started at WEN, about 23 us later (22.7 to 24.7 us at ff, tt and ss). It opens the Cf switch and each ring's filter bypass. Any PD pulse, however short, clears both timers through a latch in seq that holds them empty for at least 0.4 us, so the sequence runs again from the start.

FS rising edges are numbered from 1 after PD falls. The window from edge k to edge k+1 is presented as CODE at edge k+2. VALID rises on the first window that starts after both ring counters have left reset, as seen through a synchronizer in the FS domain, and after BLANKING windows (0 by default). It stays high until PD rises. With both rings running from WEN, VALID rises at edge 5 with window 3, which at FS = 20 kHz starts 100 us after the release.

With +-1.2 uA switched on at the WE pin as WEN rises, the differential frequency comes within 0.5% of its settled value in 48.8 us at tt, 48.6 us at ss and 50.8 us at ff after PD falls (CI run of commit 2e8b43a, extracted core). Each figure is the worst of four runs: both polarities, each from the operating point that power-down leaves (PD high at time zero, so CE and WE clamped to VSS) and from every electrode and Cdl set to 0 V. The runs are listed below.

| Start | Current | tt | ss | ff |
|---|---|---|---|---|
| power-down state | +1.2 uA | 48.76 us | 48.64 us | 50.58 us |
| power-down state | -1.2 uA | 46.06 us | 46.05 us | 46.62 us |
| electrodes and Cdl at 0 V | +1.2 uA | 47.58 us | 48.15 us | 50.82 us |
| electrodes and Cdl at 0 V | -1.2 uA | 46.36 us | 46.15 us | 46.52 us |

A floating electrode carries no net faradaic current, so at rest the cell current can begin only once WE is held. What sets the figure is the WE loop's step at WEN: the charge that reaches Cdl before OP2 and Ms take the new current returns through Rs Cdl, and the WE current undershoots near 20 us after WEN. The long Ms units need a large swing of G for that step, so V_cell moves by up to 5 mV after WEN at -1.2 uA (tt). The host should wake the channel with V_in at rest (V_in = V_WE), ramp at the scan rate, and discard codes from the first 55 us after PD falls. At FS = 20 kHz the first valid window starts 100 us after the release, well after that.

![wake](wake_tt.png)

The recorded runs below (`make records`, transistors with the extracted core, outside CI) ran on the tree of commit 1024343, whose design is that of commit e140dec: the present timers and WE loop, before the Cf switch's dummies and seq's clear latch. Each switches its current on as WEN rises, as the wake testbench does, unless it says otherwise.

| Run | Corner | Current | Wake-up |
|---|---|---|---|
| cell at rest, 8 mismatch samples | tt | +1.2 uA at the WE pin | 47.3 to 73.9 us, every sample within 100 us |
| cell at rest, current from PD release into the floating WE (stress) | tt | +1.2 uA at the WE pin | 78.1 us |
| the same | tt | -1.2 uA at the WE pin | 48.7 us |
| current across the interface, returning through Rs and CE | tt | +1.2 uA | 321.3 us |
| the same | tt | -1.2 uA | 318.9 us |
| the same | tt | +100 nA | no value: the reference still drifts 0.18% at the end of the 600 us run |

A current that crosses the interface at wake is not held by the sequence. It flows through Rs while op1's Cf is held at zero until RDY, so after RDY Cf must charge to Rs I_cell through Rf Cf = 110 us, and the code takes about 320 us to settle from a +-1.2 uA step. At rest the current across the interface is the background only, a few nA, so this case matters only for a host that wakes the channel during a reaction. The stress run shows what an electrode that drew current while floating would cost: about 5 pC on Cdl (1.2 uA for t_we) that returns through WE.

The WE loop swept at seven cell potentials from -0.7 to +0.8 V (run ms_sweep of commit cf41e63, the same design), so that Ms carries its whole current range, keeps 61.6, 55.6 and 56.0 degrees at tt, ss and ff, least at -0.7 V, where Ms carries the most current, and 87 degrees or more at +0.8 V. Its phase passes about -165 degrees near 2 kHz, where the loop gain is about 60 dB, so the loop is conditionally stable. The starts away from rest (V_cell commanded to -0.7 or +0.8 V, Cdl left at +-0.3 V) and the start from electrodes at AVDD, which the clamps now rule out after a power-down, were not rerun with the present sequence. Their earlier figures (commit 98aca50, single-timer sequence) were 751 and 1115 us to -0.7 and +0.8 V at ss, 502 us with Cdl at +0.3 V, and no settling within the run for Cdl at -0.3 V or electrodes at AVDD. These starts charge up to 0.8 nC through WE, which even an ideal potentiostat needs about 9.5 Rs Cdl to settle.

## Power

The active power of both supplies is 47.95 uW at tt (worst of -1.2, 0 and +1.2 uA, CI run of commit 2e8b43a). Each block's supply pin has its own ammeter in the power testbench, which gives the split below at the worst point.

| Block | Supply | Power at I_cell = -1.2 uA (uW) |
|---|---|---|
| op1 | AVDD | 8.42 |
| op2 | AVDD | 4.62 |
| bias | AVDD | 3.72 |
| steer | AVDD | 21.26 |
| cco | DVDD | 9.92 |
| seq | DVDD | 0.00 |
| lvlshift (PD, WEN and RDY) | both | 0.00 |
| total | | 47.95 |

The steer is the largest block, because it sources EI_ref into WE and both ring currents from AVDD. Its share falls to 17.3 uW at 0 and 13.3 uW at +1.2 uA, where the total is 44.0 and 39.9 uW. In power-down the analog blocks draw 0.27, 0.28 and 2.27 nA at tt, ss and ff (ipd).

![power](power_tt.png)

The counters and the rest of the logic, from the stock flow at the typical Liberty with both ring clocks at the channel's mean ring frequency of 4.12 MHz and FS at 20 kHz, draw 16.9 uW more, and the standard cells leak 3.5 nW.

## Logic

conv was checked by its own testbench in Icarus against a reference model that counts the ring edges of every window. The run drives both ring clocks at set and random frequencies from 1 to 25 MHz with jitter, FS at 1 and 20 kHz, counts through the 16-bit wrap and PD at random phases. It checked 389 valid windows over 92 power-down events with no failure, and the reset test found no unknown output. Through the stock flow (sky130hd, clocks of 40 ns on CKP, CKN and FS, slow and fast corners with a 5% derate) the routed block has no violation, 22.6 ns of setup slack and 0.108 ns of hold slack (740 cells).

## Layout

The drawn core is the ring pair with its input diodes, starving mirrors, filters and clock buffers (16,248 um2). Every mirror is drawn in fingers of one size, 1 um wide for NMOS and 2 um for PMOS, both 4 um long. The two rings are mirror images side by side, each with its filter below it. At the centre, the rings' input diodes and bias branches are common-centroid, P N N P for the diodes and the bias PMOS and N P P N for the bias NMOS, with shorted dummies at the row ends. The bias NMOS and the bias PMOS of each ring are stacks of two fingers in series, so the bias branch carries about a quarter of the ring current, and each ring has the upper finger of a stack in its own half. A substrate guard ring surrounds each ring and the core. The schematic has 128 devices (124 transistors, two resistors and two MIM capacitors). Magic extracts them with the four dummies and 703 fF of wiring capacitance, which makes the rings about 40% slower than the schematic at the same current (8.36 against 14.50 MHz at 1.4 uA in the core testbench at tt).

`make layout` also writes the LEF abstract (build/layout/cco.lef, CLASS BLOCK, 309.92 by 52.425 um, lower-left corner at the origin), which signoff's lef check compares with the layout. All other metal is listed as obstruction.

signoff/cco.toml runs DRC with KLayout's deck and Magic's full rules. Neither checks licon.15 (npc encloses each poly contact by 0.1 um) on the drawn npc: KLayout's deck has it only inside areaid:core, and Magic ignores npc on reading a layout. So tests/test_layout_npc.py checks it on build/layout/cco.gds: npc encloses the gate contacts by 0.1 um and the resistor heads' contact slots by 0.175 um.

| Pin | Layer | Direction | Use | Place |
|---|---|---|---|---|
| IP, IN | met3 | input | analog | top edge |
| EN, RDY | met3 | input | signal | top edge |
| CKP, CKN | met2 | output | clock | left and right edge |
| DVDD | met1 | inout | power | rail along the PMOS rows |
| VSS | met1 | inout | ground | rail along the NMOS rows, joined to the guard ring |

![layout](cco_layout.png)

## Results

<!-- results table: generated by doc/results.py from signoff's spec/values.csv -->
Figures of CI run of commit 2e8b43a. In chan, cco is simulated as extracted from its layout (Magic, capacitance only) and every other block from its schematic; signoff labels such a mixed run schematic. wake is the worst of four runs at each corner: +1.2 and -1.2 uA, each from the operating point that power-down leaves (CE and WE clamped to VSS) and from every electrode and Cdl set to 0 V.

| Configuration | Row | Limit | Unit | tt | ss | ff | Other | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| chan | vcell_err | at most 10 | mV | 0.61 | 0.5056 | 0.6954 |  | schematic | met |
| chan | span | at least 5 | MHz | 14.39 | 13.68 | 12.87 |  | schematic | met |
| chan | span_mc | at least 5 over 8 samples | MHz |  |  |  | tt sample 1 14.11, tt sample 2 14.46, tt sample 3 14.17, tt sample 4 14.23, tt sample 5 14.31, tt sample 6 14.37, tt sample 7 14.34, tt sample 8 14.13 | schematic | met |
| chan | inl | at most 1 | % | 0.1193 | 0.2183 | 0.2393 |  | schematic | met |
| chan | inl_mc | at most 1 over 8 samples | % |  |  |  | tt sample 1 0.09682, tt sample 2 0.1833, tt sample 3 0.4059, tt sample 4 0.2876, tt sample 5 0.2067, tt sample 6 0.2704, tt sample 7 0.2234, tt sample 8 0.1489 | schematic | met |
| chan | sndr | at least 40 | dB | 59.93 | 53.07 | 52.62 |  | model | met |
| chan | wake | at most 100 | us | 48.76 | 48.64 | 50.82 |  | schematic | met |
| chan | ipd | at most 100 | nA | 0.2666 | 0.2827 | 2.266 |  | schematic | met |
| chan | power | at most 80 | uW | 47.95 |  |  |  | schematic | met |
| chan | function_tt | at most 2 | LSB | 0 |  |  |  | schematic | met |
| chan | function | at most 2 | LSB | 0 | 0 | 0 |  | schematic | met |
| chan | pm_op1 | at least 45 | deg | 70.34 | 71.7 | 68.94 |  | schematic | met |
| chan | pm_op2 | at least 45 | deg | 71.51 | 77.1 | 62.27 |  | schematic | met |
| chan | model_agree | at most 2 | % | 0.1893 | 0.1306 | 0.1097 |  | model | met |
| chan | peak | at most 10 | mV | 0.006168 | 0.007949 | 0.008053 |  | model | met |
| chan | logic_bench | at most 0 | count | 0 |  |  |  | RTL (Icarus) | met |
| chan | logic_reset | at most 0 | count | 0 |  |  |  | RTL (Icarus) | met |
| chan | flow_violations | at most 0 | count | 0 |  |  |  | stock flow | met |
| chan | setup_slack | at least 0 | ns | 23.42 |  |  |  | stock flow | met |
| chan | hold_slack | at least 0 | ns | 0.1135 |  |  |  | stock flow | met |
| chan | inl_stretch | at most 0.3 | % | 0.1193 | 0.2183 | 0.2393 |  | schematic | stretch met |
| chan | sndr_stretch | at least 50 | dB | 59.93 | 53.07 | 52.62 |  | model | stretch met |
| chan | ioffset | reported over 8 samples (sigma) | nA |  |  |  | tt, sigma of 8 samples 32.89 | schematic | reported |
| chan | voffset | reported over 8 samples (sigma) | mV |  |  |  | tt, sigma of 8 samples 5.11 | schematic | reported |
| chan | counter_power | reported | uW | 17 |  |  |  | stock flow | reported |
| chan | cell_leakage | reported | nW | 3.54 |  |  |  | stock flow | reported |
| cco | core_span | at least 5 | MHz | 14.39 | 13.68 | 12.83 |  | extracted | met |
<!-- end of the generated results table -->

The run time of every testbench run is in doc/results.md.

## Curves

Ring frequencies and INL against I_cell at tt, extracted core:

![transfer](transfer_tt.png)

The plots are generated by doc/plots.py from the run folders of the transfer, wake, power and model testbenches of the CI run, and the layout picture by layout/render.py.
