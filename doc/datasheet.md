# bogmoss-redox datasheet

The macro is the measurement channel of an implantable dopamine monitor on SKY130. It holds a three-electrode cell at a potential from -0.7 to +0.8 V, converts the working-electrode current of up to +-1.2 uA into the frequency difference of two current-starved ring oscillators, and delivers the count difference per sample period as a signed 16-bit code with a valid flag.

The characteristics over the corners are in doc/results.md, with the CI run that made them. There the ring pair (cco) is simulated as extracted from its drawn layout (Magic, capacitance only), and every other block from its schematic with junction areas and estimated wire loads. No figure comes from the model yet. The figures quoted below come from the same CI run unless another run is named.

## Pins

| Pin | Domain | Direction | Function |
|---|---|---|---|
| CE, RE, WE | AVDD | analog | counter, reference and working electrodes, high impedance in power-down |
| VIN | AVDD | analog in | cell potential input, RE follows it |
| IREF | AVDD | current in | reference current, 1.0 uA sunk into the macro |
| FS | DVDD | in | sample clock, 1 to 20 kHz |
| PD | DVDD | in | power-down, high = down, also the logic's reset |
| CODE[15:0] | DVDD | out | count of the P ring minus the N ring over one FS period, two's complement |
| VALID | DVDD | out | CODE holds a valid sample |
| AVDD, DVDD, VSS | | supply | 3.0 to 3.6 V, 1.62 to 1.98 V, ground |

## Operating conditions

| Parameter | Range |
|---|---|
| AVDD | 3.0 to 3.6 V |
| DVDD | 1.62 to 1.98 V |
| temperature | 0 to 85 C |
| V_cell = V_WE - V_RE | -0.7 to +0.8 V |
| I_cell (out of WE into the cell) | -1.2 to +1.2 uA |
| V_WE | AVDD / 3 (1.0 V at 3.0 V, 1.1 V at 3.3 V) |

V_WE is made on chip from AVDD, so the cell potential is V_cell = AVDD / 3 - V_in. The DAC that drives VIN must therefore give V_in = AVDD / 3 - V_cell, with only the first term tracking AVDD. A DAC that is fully ratiometric to AVDD scales V_cell with the supply (about 9% over the AVDD range).

## Conversion

The code is the count difference of the rings over one FS period, so its gain is the span divided by 2.4 uA and by FS. At tt the span is 12.36 MHz for 2.4 uA, about 5.15 kHz of f_P - f_N per nA, so one LSB is about 0.19 nA of I_cell at FS = 1 kHz and 3.9 nA at 20 kHz. The settled transfer gives 5.17 MHz at +1.0 uA, about 258 counts at FS = 20 kHz. The chan testbench reads 263, 260 and 261 for +1.0 uA in its first three valid windows, which lie inside the wake tail, where f_d settles from above (see the wake curve below). Over 8 fixed-seed mismatch samples at tt the current offset has a sigma of 65.7 nA and the potential offset a sigma of 6.1 mV. Both offsets are left untrimmed, because the background scan is subtracted.

## Wake-up and sampling

When PD falls, bias, V_WE and OP1 start, and the rings are enabled. RDY rises about 14 us later at tt (10 to 20 us over the corners and crossings, doc/crossings.md). Until then OP2 is parked, Ms and EI_ref are off, WE floats, and each ring's filter resistor is bypassed.

FS rising edges are numbered from 1 after PD falls. The window from edge k to edge k+1 is presented as CODE at edge k+2. VALID rises at edge 5 with window 3 and stays high until PD rises. At FS = 20 kHz the first valid window starts 100 to 150 us after the release.

The wake-up specification is not met yet. From a cell at rest with +-1.2 uA flowing, the differential frequency settles to 0.5% in 161 to 207 us (206.7, 185.0 and 160.7 us at tt, ss and ff), against 100 us. At 20 kHz the first valid window starts 100 to 150 us after PD falls, so the first valid code at an FS above about 10 kHz comes before the channel has settled, and the host must discard the first codes of a scan until the wake row is met. The bench current charges Cdl while WE floats before RDY, and the RE loop settles through the Rf-Cf bypass with a time constant of 110 us. doc/failures.md has the analysis and the attempts.

## Power

The active power of both supplies is 47.1 uW at tt (worst of -1.2, 0 and +1.2 uA). Each block's supply pin has its own ammeter in the power testbench, which gives the split below at the worst point.

| Block | Supply | Power at I_cell = -1.2 uA (uW) |
|---|---|---|
| op1 | AVDD | 8.42 |
| op2 | AVDD | 4.63 |
| bias | AVDD | 3.73 |
| steer | AVDD | 21.38 |
| cco | DVDD | 8.95 |
| seq | DVDD | 0.00 |
| lvlshift (PD and RDY) | both | 0.00 |
| total | | 47.12 |

The steer is the largest block, because it sources EI_ref into WE and both ring currents from AVDD. Its share falls to 17.4 uW at 0 and 13.5 uW at +1.2 uA, where the total is 43.1 and 39.0 uW.

## Layout

The drawn core is the ring pair with its input diodes, starving mirrors, filters and clock buffers (9222.6 um2). The two rings are mirror images side by side, their input diodes and bias branches sit side by side at the centre with dummies at the row ends, and a substrate guard ring surrounds each ring and the core. Magic extracts 86 devices and 469 fF of wiring capacitance, which makes the rings about 35% slower than the schematic at the same current.

![layout](cco_layout.png)

## Curves

Ring frequencies and INL against I_cell at tt, extracted core:

![transfer](transfer_tt.png)

Wake-up at tt, error of the cycle-by-cycle differential frequency, extracted core:

![wake](wake_tt.png)

Active power by block at tt:

![power](power_tt.png)

The plots are generated by doc/plots.py from the run folders of the transfer, wake and power testbenches, and the layout picture by layout/render.py.
