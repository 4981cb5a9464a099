# bogmoss-redox: measurement channel of an implantable dopamine monitor

bogmoss-redox is a hard macro on SKY130 that measures the cell current of a three-electrode electrochemical cell during fast-scan cyclic voltammetry. A potentiostat (OP1 and OP2, g5v0d10v5 devices on AVDD of 3.0 to 3.6 V) holds the cell potential V_cell = V_WE - V_RE anywhere from -0.7 to +0.8 V, and a cascoded steering mirror splits the WE current into two current-starved ring oscillators on DVDD (1.62 to 1.98 V). Two Gray counters integrate the ring phases, and the logic differences them once per sample, so each code is the P ring's count minus the N ring's count over one FS period: a first-order noise-shaped time-domain quantizer for +-1.2 uA. The channel powers down between scans and wakes to a defined first valid sample.

```
 VIN --> OP1 --> CE ~~[Rs]~~ RE ~~[Rct || Cdl]~~ WE <-- EI_ref = 1.6 uA (cascoded PMOS)
         ^ ^-- Cf -- CE                           |
         '---- Rf -- RE              OP2 --> G --> Ms (sinks EI_ref - I_cell)
                                                  |
                 steer: Ms copies at one drain voltage, PMOS sources on AVDD
                    | k(EI_ref + I_cell)           | k(EI_ref - I_cell), k = 1/2
              ring P (NMOS diode input,      ring N (same)
              RC-filtered bias, 5 stages)
                    | CKP                          | CKN
              conv: Gray counters, FS capture, decode, first difference
                    --> CODE[15:0] (P - N), VALID
 PD --> seq (WEN about 4.5 us after PD falls, RDY about 23 us after WEN) --> lvlshift (PD3, EN3, RDY3 on AVDD)
```

I_cell is the current leaving the WE pin into the cell, positive for oxidation (V_cell > 0), and CODE is positive for positive I_cell.

## Results

The results table is doc/results.md, and the datasheet (doc/datasheet.md) carries the same table. Both are written by doc/results.py from signoff's values of the CI run of commit 2e8b43a (`bash .ci/run` in a fresh clone on 8 cores), and results.md also gives the run time of every testbench run. `make test` prints the same table for its own run. Rows that are not met stand in signoff/pending, which CI prints.

The ring pair (cco) is drawn (layout/cco.py, every mirror in fingers of one size, the two rings' input diodes and bias branches common-centroid, with a LEF written by layout/lef.py) and passes DRC in KLayout's deck and Magic's full rules and LVS in signoff/cco.toml. Neither deck checks licon.15 (npc encloses each poly contact by 0.1 um) on the drawn npc: KLayout's has it only inside areaid:core, and Magic ignores npc on reading a layout. So tests/test_layout_npc.py checks it on the drawn core: the gate contacts have 0.1 um and the filter resistors' contact slots 0.175 um. Every transistor testbench of signoff/chan.toml simulates cco as extracted from that layout (Magic, capacitance only) with the other blocks as schematics with junction areas and estimated wire loads, so span, inl, span_mc, inl_mc and core_span are extracted figures and the other transistor rows are schematic figures with the extracted core. afe keeps its estimated wire loads on the nets between the blocks (IP, IN, CKP and CKN among them), which lie outside the drawn core. The wiring of the core (703 fF in all) makes the rings about 40% slower than the schematic, so the span at tt is 14.4 MHz (CI run of commit 2e8b43a) against 25.1 MHz on the schematic core (`make mismatch` nominal run).

sndr, peak and model_agree are model figures. The model (model/) fits both rings at each corner to a sweep of the whole analog chain with the extracted core, adds the mismatch offset and an estimate of the front end's noise from .noise, and integrates and counts the ring phases as the counters do. logic_bench and logic_reset come from conv's own testbench and reset test in Icarus (rtl/tb/), and flow_violations, setup_slack and hold_slack from the stock OpenROAD flow on sky130hd (flow/), which also reports the counter power and the cells' leakage.

The channel wakes in two steps. In power-down two clamps hold CE and WE at VSS, so the cell rests with every electrode at 0 V. seq raises WEN about 4.5 us after PD falls, once op1 has lifted RE and V_WE has settled, and RDY about 23 us after WEN. Until WEN op2 is parked with G at its operating point and WE floats; until RDY op1's Cf is shorted through 100 kohm, and the Cf switch's charge is taken back by dummies when it opens. A floating electrode carries no net faradaic current, so the wake testbench switches the cell current on as WEN rises. It runs each polarity from the operating point that power-down leaves and from electrodes set to 0 V, and the worst of the four runs reads 48.8 us at tt, 48.6 us at ss and 50.8 us at ff in the CI run of commit 2e8b43a. That meets the specification's 100 us and the 60 us aim, while the design target of 40 us is not met (doc/failures.md records the attempts). The CI figures of every row are in doc/results.md. Over 8 mismatch samples at tt INL is 0.10 to 0.41% and the current offset 32.9 nA sigma, after the resize of steer's mirrors and the ring mirrors (0.95% and 62.3 nA before). The aims of 0.3% on every sample and 25 nA stay open, with three attempts in doc/failures.md. Four planted faults (the level shifter, the steer's N mirror, VALID one window early, and VALID without the counter-release gating) are caught by signoff, and a fifth in the drawn core is caught by LVS.

Other runs: each block's shortest testbench at six crossings of the specification's ranges (doc/crossings.md, `make crossings`), the recorded wake-up runs away from rest, from drifted electrodes and over mismatch samples and the WE loop over the Ms current range (`make records`, in the datasheet), the model's long records (`make model-records`, in the datasheet), the ring-locking study (doc/ring_lock.md), the steer operating point at the corners (doc/steer_op.md, `signoff sim bench/steer_op.toml steer_op --samples 0`), the mismatch of each device group (doc/mismatch.md, `make mismatch`) and the charge of op1's Cf switch at RDY (`signoff sim bench/cf_switch.toml cf_switch --corner tt --samples 0`).

The curves below are from the same CI run, drawn by doc/plots.py from its run folders at tt.

![transfer](doc/transfer_tt.png)

![wake](doc/wake_tt.png)

![power](doc/power_tt.png)

![spectrum](doc/model_spectrum_tt.png)

![CV scan](doc/cv_scan_tt.png)

![layout](doc/cco_layout.png)

## Running it

On a fresh machine with the tools of the chip image (ngspice 45, Verilator, Icarus Verilog, Yosys and OpenROAD with the OpenROAD flow scripts in $FLOW_HOME, KLayout's Python module, Magic and netgen, signoff, the SKY130 PDK under $PDK_ROOT):

```
make layout      # draws the ring pair into build/layout/cco.gds, with its LEF
make chan        # the whole channel at the typical corner, printing its codes
make test        # co-simulation library, layout, pytest, every signoff configuration and the results table
make crossings   # every block's shortest testbench at the crossings of the ranges (outside CI)
make records     # wake-up away from rest and over mismatch, the WE loop over Ms current (outside CI, hours)
make model-records   # the model testbench at tt, then linearity at 1,000 points, a long spectrum and a CV scan
make mismatch    # mismatch of one device group at a time over 8 seeds, and its table (outside CI, about 45 minutes)
```

`bash .ci/run` installs the Debian and Python packages that the tests use (and Icarus Verilog from Debian where the image has none), checks the tools of the image, and then calls `make test`.

The project needs the sign-off command `signoff`, which is installed on the machine image and is not part of this repository. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block: op1, op2, bias, steer, ring, cco, lvlshift, seq and the analog top afe |
| rtl/ | conv.sv (counters, capture, decode, difference, VALID) and its d_cosim wrapper; tb/ holds the Icarus testbench, its reference model and the reset test |
| flow/ | the stock-flow script for conv on sky130hd, its constraints and its report script |
| model/ | the channel model, its figures, the model testbench's driver and the long records |
| records/ | the configuration and decks of the recorded wake-up runs |
| mismatch/ | the study of mismatch by device group: renamed kit FET models with a per-instance draw, its two short testbenches and the writer of doc/mismatch.md |
| layout/ | the klayout.db script that draws cco, and the renderer of its picture |
| bench/ | ngspice testbenches, the shared cell and pin sources (cell.inc), and design benches (op1_icmr, steer_op, steer_rout, ring_lock, shift_seq, conv_check, and cf_switch and ring_bias with their own configurations) |
| measure/ | post-processing of the testbenches (edges, settled frequencies, INL, settling, codes, power by block), with tests in tests/ |
| signoff/ | chan.toml, the locked chan.limits.toml, cco.toml (the drawn core) and pending |
| crossings/ | the configuration of the crossing runs and the writer of doc/crossings.md |
| doc/ | datasheet, results, design review, failures, crossings, ring locking, steer operating point, mismatch by device group |

## Blocks

| Block | Supply | Function |
|---|---|---|
| op1 | AVDD | two-stage Miller op-amp, PMOS input in its own well, drives CE so that RE follows VIN |
| op2 | AVDD | two-stage Miller op-amp, holds WE at V_WE through Ms, parked with G at its operating point until WEN |
| bias | AVDD | IREF diode (1.0 uA in), sinks of 0.2, 0.2 and 0.4 uA, VCAS, V_WE = AVDD / 3 with no filter capacitor |
| steer | AVDD | EI_ref into WE, Ms and its cascoded copies, ring currents k(EI_ref +- I_cell) |
| ring, cco | DVDD | two current-starved five-stage rings with RC-filtered bias and full-swing buffers, the drawn core |
| lvlshift | DVDD to AVDD | PD, WEN and RDY to AVDD, no static current |
| seq | DVDD | ring enable and the wake timer: WEN a few us after PD falls, RDY from a second RC started at WEN, both emptied after any PD pulse by a clear latch that holds for at least 0.4 us |

V_WE is AVDD / 3, so V_in must be driven as AVDD / 3 - V_cell, where only the first term tracks AVDD. OP1's input range at ss, 3.0 V, 0 C is 0.034 to 2.044 V (bench/op1_icmr.sp), which holds RE from V_WE - 0.8 V to V_WE + 0.7 V with 116 mV to spare at the bottom and 294 mV at the top.

The logic presents the code of window k (FS rising edge k to edge k+1, counted from the fall of PD) at edge k+2. VALID rises on the first window that starts after both ring counters have left reset, as seen through a synchronizer in the FS domain, and after a blanking of BLANKING windows (a parameter of conv, 0 by default); it stays high until PD rises. With rings that start at once, VALID rises at edge 5 with window 3.

`make chan` runs the chan testbench (afe with conv through d_cosim, FS at 20 kHz, +1.0 uA for three valid windows and then -1.0 uA) and prints each valid window's code beside the ring edges counted in it. At tt it prints (CI run of commit 8d95b59):

```
VALID rises 205.001 us after PD falls
both counters leave reset 7.501 us after PD falls
window 3: code 258, counted 258
window 4: code 259, counted 259
window 5: code 260, counted 260
window 6: code -233, counted -233
window 7: code -257, counted -257
window 8: code -257, counted -257
code_err_lsb = 0
```

Window 6 holds the step from +1.0 to -1.0 uA.

The run time of one run of each testbench in CI is in doc/results.md. The testbenches added with the drawn core took, single thread: core 39 to 45 s a corner (CI), steer_rout 6 s a crossing or corner, and the ring-locking study ring_lock 790 s at tt (both outside CI). shift_seq, which runs one wake, three PD pulses and one power-down (338 us), takes 3.5 to 4 minutes a corner on one core. The model testbench prints the CPU time of its ngspice runs (cpu_s): 306.1, 303.4 and 296.7 s at tt, ss and ff in the CI run of commit 8d95b59, at the 5 CPU-minute budget, with up to two ngspice runs at a time, and each polarity of wake took 614 to 645 CPU-s. The logic testbench takes about 200 s and the flow script about 3 minutes of CPU on 2 cores. The whole of `bash .ci/run` took 47 minutes (2795 s) on 8 cores for commit 8d95b59, with other runs sharing the machine for its first ten minutes, and its longest runs were wake and transfer.

## Notes

The d_cosim library is built by ngspice's vlnggen with Verilator; vlnggen names its output after the first `.v` source, so the Makefile renames it. Every testbench that needs an awake operating point holds RDY high through 10 kohm and gives nodesets, because ngspice otherwise falls back to a transient operating point with the wake timer empty (doc/failures.md). The transfer testbench caps its time step at 0.5 ns, because two rings near balance lock in the solver at a coarser step (doc/ring_lock.md). The plots need matplotlib (`python3 -m pip install matplotlib`), which the tests do not use.

The project is licensed under Apache-2.0, as the PDK is (LICENSE).
