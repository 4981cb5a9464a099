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

Every figure below is from the schematic (ngspice on the transistor netlists with junction areas and estimated wire loads), made by `signoff run signoff/chan.toml` in the CI run recorded under "Continuous integration". No layout has been drawn yet, so nothing here is extracted, and the model's figures do not exist yet. Rows that are not met stand in signoff/pending.

RESULTS_TABLE

CPU time of one run of each testbench (single thread):

CPU_TABLE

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
