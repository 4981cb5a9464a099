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
 PD --> seq (RDY 15 us after PD falls) --> lvlshift (PD3, EN3 on AVDD)
```

I_cell is the current leaving the WE pin into the cell, positive for oxidation (V_cell > 0), and CODE is positive for positive I_cell.

## Results

Every figure below is from the schematic (ngspice on the transistor netlists with junction areas and estimated wire loads), made by `signoff run signoff/chan.toml` in the CI run of commit 41cb571 (`bash .ci/run` in a fresh clone), unless a line names another run. No layout has been drawn yet, so nothing here is extracted, and the model's figures do not exist yet. Rows that are not met stand in signoff/pending.

| Row | Limit | tt | ss | ff | Testbench | Met |
|---|---|---|---|---|---|---|
| V_cell error, offset removed (vcell_err) | at most 10 mV | 0.55 | 0.51 | 0.64 | vcell | yes |
| differential span for +-1.2 uA (span) | at least 5 MHz | 19.34 | 19.11 | 15.63 | transfer | yes (schematic, not yet extracted) |
| span over 8 mismatch samples (span_mc) | at least 5 MHz | 18.99 to 19.53 | | | transfer | yes |
| INL, end-point, % of span (inl) | at most 1% | 0.244 | 0.160 | 0.450 | transfer | yes (schematic, not yet extracted) |
| INL over 8 mismatch samples (inl_mc) | at most 1% | 0.31 to 0.75 | | | transfer | yes |
| wake-up to 0.5% of settled f_d (wake) | at most 100 us | 182.3 | 159.9 | 203.7 | wake | no, pending |
| power-down current, both supplies (ipd) | at most 100 nA | 0.14 | 0.15 | 1.59 | pd | yes |
| active power, worst of -1.2, 0, +1.2 uA (power) | at most 80 uW | 58.4 | | | power | yes |
| code against counted ring edges (function_tt, function) | at most 2 LSB | 0 | 0 | 0 | chan | yes |
| RE loop phase margin (pm_op1) | at least 45 deg | 89.9 | 89.3 | 90.7 | loops | yes |
| WE loop phase margin (pm_op2) | at least 45 deg | 65.7 | 65.4 | 62.9 | loops | yes |
| SNDR, model agreement, peak (sndr, model_agree, peak) | | | | | model | not built, pending |
| logic testbench, reset test, flow (logic_bench, logic_reset, flow_violations, setup_slack, hold_slack) | | | | | logic, flow | not built, pending |
| current offset, sigma of 8 samples (ioffset, reported) | none | 58.5 nA | | | transfer | reported |

The stretch INL of 0.3% is met at tt and ss and missed at ff (0.450%). The potential offset (voffset, reported) has a sigma of 6.0 mV over 8 samples at tt. Further design runs: steer_op gives a least cascode margin of 175 mV at tt, 204 mV at ss, 137 mV at ff and 207 mV at ss with AVDD at 3.6 V (doc/steer_op.md), and transfer at ss with AVDD at 3.6 V gives a span of 19.01 MHz and an INL of 0.13%. The curves below are schematic runs at tt: transfer from `signoff sim signoff/chan.toml transfer --corner tt`, and wake from `signoff sim signoff/chan.toml wake --corner tt`, both drawn by doc/plots.py.

![transfer](doc/transfer_tt.png)

![wake](doc/wake_tt.png)

CPU time of one run of each testbench (single thread):

| Testbench | tt | ss | ff |
|---|---|---|---|
| vcell | 39 s | 175 s | 41 s |
| loops | 13 s | 12 s | 9 s |
| pd | 1 s | 1 s | 1 s |
| power | 102 s | | |
| transfer | 288 s | 304 s | 280 s |
| chan | 411 s | 419 s | 366 s |
| wake | 1193 s | 1253 s | 1075 s |

These are the run times in the CI run, where at most eight single-thread runs shared eight cores, so each is close to its CPU time. The ring testbenches are integrated at reltol = 1e-4 (doc/failures.md), so wake, chan and transfer at ss exceed the 5 CPU-minute budget of a testbench run. The whole of `bash .ci/run` took 26 minutes on 8 cores.

## Running it

On a fresh machine with the tools of the chip image (ngspice 45, Verilator, signoff, the SKY130 PDK under $PDK_ROOT):

```
make chan     # the whole channel at the typical corner, printing its codes
make test     # builds the co-simulation library, runs pytest and every signoff configuration
```

`bash .ci/run` installs the Debian and Python packages that the tests use and then calls `make test`.

The project needs the sign-off command `signoff`, which is installed on the machine image and is not part of this repository. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block: op1, op2, bias, steer, ring, cco, lvlshift, seq and the analog top afe |
| rtl/ | conv.sv (counters, capture, decode, difference, VALID) and its d_cosim wrapper |
| bench/ | ngspice testbenches, one for each row and a few design benches (op1_icmr, cco_span, steer_op, conv_check) |
| measure/ | post-processing of the testbenches (edges, frequencies, INL, settling, codes), with tests in tests/ |
| signoff/ | chan.toml, the locked chan.limits.toml, and pending |
| doc/ | design_review.rst, failures.md, steer_op.md |

## Blocks

| Block | Supply | Function |
|---|---|---|
| op1 | AVDD | two-stage Miller op-amp, PMOS input in its own well, drives CE so that RE follows VIN |
| op2 | AVDD | two-stage Miller op-amp, holds WE at V_WE through Ms, parked until RDY |
| bias | AVDD | IREF diode (1.0 uA in), sinks of 0.2, 0.2 and 0.4 uA, VCAS, V_WE = AVDD / 3 with a 1.4 us filter |
| steer | AVDD | EI_ref into WE, Ms and its cascoded copies, ring currents k(EI_ref +- I_cell) |
| ring, cco | DVDD | two current-starved five-stage rings with RC-filtered bias and full-swing buffers |
| lvlshift | DVDD to AVDD | PD and RDY to AVDD, no static current |
| seq | DVDD | ring enable and the wake timer (RDY 15 us after PD falls) |

V_WE is AVDD / 3, so V_in must be driven as AVDD / 3 - V_cell, where only the first term tracks AVDD. OP1's input range at ss, 3.0 V, 0 C is 0.034 to 2.044 V (bench/op1_icmr.sp), which holds RE from V_WE - 0.8 V to V_WE + 0.7 V with 116 mV to spare at the bottom and 294 mV at the top.

The logic presents the code of window k (FS rising edge k to edge k+1, counted from the fall of PD) at edge k+2. VALID first rises at edge 5 with window 3 and stays high until PD rises.

`make chan` runs the chan testbench (afe with conv through d_cosim, FS at 20 kHz, +1.0 uA for three valid windows and then -1.0 uA) and prints each valid window's code beside the ring edges counted in it. At tt it prints:

```
VALID rises 205.001 us after PD falls
window 3: code 414, counted 414
window 4: code 413, counted 413
window 5: code 412, counted 412
window 6: code -371, counted -371
window 7: code -410, counted -410
window 8: code -408, counted -408
code_err_lsb = 0
```

Window 6 holds the step from +1.0 to -1.0 uA.

## Notes

The d_cosim library is built by ngspice's vlnggen with Verilator; vlnggen names its output after the first `.v` source, so the Makefile renames it. Every testbench that needs an awake operating point holds RDY high through 10 kohm and gives nodesets, because ngspice otherwise falls back to a transient operating point with the wake timer empty (doc/failures.md). The plots need matplotlib (`python3 -m pip install matplotlib`), which the tests do not use.
