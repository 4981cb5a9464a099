# Ring locking at small cell currents

The two rings of cco share their supplies, the EN net from seq (the stage-1 enable devices, both EN inverters and both XPup devices hang on it) and the RDY net. Two oscillators with a common node and nearly equal frequencies can pull each other into a fixed phase, which would leave the converter a dead band around zero cell current. The CI run of the transfer testbench looked like that: at its zero point (0.59 nA through the WE ammeter) f_P - f_N read 0.095 kHz, where the 8.1 kHz/nA gain of the channel gives 4.8 kHz, and the relative phase of the rings stayed at 0.469 cycles for 56 periods.

The lock is numerical. It comes from the time step that the two rings share in one simulation, not from any coupling in the circuit, and the ring netlists are unchanged. The transfer zero point was not a lock at all, as the last section shows.

## How it was separated

cco was simulated alone at tt on bench current sources, 0.8 uA +- I_cell / 2 with 1 Gohm, so the differential ring current equals I_cell. EN and RDY were driven high through a PMOS like seq's output devices (W/L 1/0.5), and the clock outputs carried the counter load of 42.2 fF. Each run lasted 60 or 100 us. The rings started either in phase or with stage 3 of the N ring set high by `.ic` (start phase 1 below).

The beat is the slope of the P ring's edge count less the N ring's count (measure/lock.py, edges after 5 us). With no lock it follows 8.1 kHz/nA. The pair case at reltol 1e-4 with the 20 ns and 0.5 ns caps is kept as bench/ring_lock.sp, and the other rows came from copies of it. Three arrangements were run:

| Case | Coupling between the rings |
|---|---|
| pair | cco as drawn: one EN net and one RDY net, each from one seq-like driver |
| split | two rings, each with its own EN and RDY source through 10 kohm, so no shared net at all |
| single | one ring per simulation, so not even a shared time step |

Note that an `option reltol` inside a control block is undone by `reset`, so each reltol needs its own `.option` card in the deck.

## Beat against the step cap and reltol

Beat in kHz, from the phase slope. The expected values are -24.3, -8.1, 0, +8.1 and +24.3 kHz. At zero the rings are identical, so a beat there is the solver's asymmetry.

| Case | Step cap | reltol | Start | -3 nA | -1 nA | 0 | +1 nA | +3 nA |
|---|---|---|---|---|---|---|---|---|
| pair | 20 ns | 1e-3 | 0 | -27.7 | -18.5 | -0.04 | +6.3 | +17.4 |
| split | 20 ns | 1e-3 | 0 | -19.3 | -6.4 | -0.74 | +4.0 | +31.0 |
| pair | 20 ns | 1e-4 | 0 | -22.4 | -0.35 | -0.40 | +0.89 | +21.1 |
| pair | 20 ns | 1e-4 | 1 | -21.3 | -0.44 | +0.01 | +0.05 | +19.8 |
| split | 20 ns | 1e-4 | 0 | -16.3 | -0.68 | +0.54 | +0.39 | +20.5 |
| pair | 20 ns | 1e-5 | 0 | -24.4 | -8.15 | 0.00 | +8.17 | +24.4 |
| pair | 1 ns | 1e-3 | 0 | -24.4 | -8.01 | 0.00 | +8.10 | +24.4 |
| pair | 1 ns | 1e-3 | 1 | -24.6 | -8.07 | -0.06 | +7.90 | +24.5 |
| split | 1 ns | 1e-3 | 0 | -24.5 | -8.11 | 0.00 | +8.10 | +24.5 |
| pair | 1 ns | 1e-4 | 0 | -24.4 | -8.06 | 0.00 | +8.05 | +24.4 |
| pair | 0.5 ns | 1e-4 | 0 | -24.5 | -8.15 | 0.00 | +8.13 | +24.5 |

At reltol 1e-4 with the 20 ns cap of the transfer testbench, the pair locks at +-1 nA (relative phase within 0.06 cycles over 60 us) and pulls the 3 nA beat 8 to 33% low. The split rings, which share no net, do the same, so the coupling is not EN, RDY or XPup. At reltol 1e-3 and 20 ns the per-period scatter is 3.6% and the beat is simply noise.

Closer to balance, a residual pull remains at a 1 ns cap:

| Case | Step cap | reltol | 0.2 nA (expected 1.62) | 0.5 nA (expected 4.05) | 1 nA (expected 8.1) |
|---|---|---|---|---|---|
| pair | 1 ns | 1e-4 | 0.57 | 3.94 | 8.05 |
| split | 1 ns | 1e-4 | 0.60 | 3.95 | |
| pair | 20 ns | 1e-4 | 0.17 | | 0.89 |
| pair | 0.5 ns | 1e-4 | 1.61 | | 8.13 |

At 0.5 ns nothing is left of the lock. The pair and split rings agree at every cap, which again points at the solver.

Each ring in its own simulation (single) at reltol 1e-4 and the 20 ns cap, where the pair locks, gives a beat of 8.75 kHz at +-1 nA and 25.4 kHz at +-3 nA from the differences of the separate runs. These are 4 to 8% high, because each run carries its own 0.14% period scatter, but nothing is locked.

A single ring on its own shows the step's other cost, a bias of the mean frequency (reltol 1e-4, 0.8 uA, 6.25 MHz):

| Step cap | 20 ns | 5 ns | 2 ns | 1 ns | 0.5 ns |
|---|---|---|---|---|---|
| Frequency (MHz) | 6.2412 | 6.2414 | 6.2359 | 6.2465 | 6.2498 |
| Period scatter (rms) | 0.14% | 0.14% | 0.04% | 0.011% | 0.011% |

## The whole channel

The transfer testbench (afe, reltol 1e-4, settled operating point) was run at tt for 60 us at three injections:

| Step cap | -2.41 nA | +0.59 nA | +3.59 nA |
|---|---|---|---|
| 1 ns | -22.74 | +0.28 | +26.04 |
| 0.5 ns | | +1.71 | |

The outer points give 8.13 kHz/nA and put the zero point at 1.65 kHz (the steer's own offset takes the ring currents 0.39 nA off I_cell). With a 1 ns cap the zero point is still pulled to 0.28 kHz, and with 0.5 ns it lies on the line.

The channel also shows a coupling that cco alone does not. At the transfer point of -0.3 uA (f_P 5.1 MHz, f_N 7.5 MHz, 0.5 ns cap) the P ring's period scatters by 0.18% rms, and the long periods fall at two fixed phases of the N ring, 0.2% long, once for each N edge. In cco alone the same analysis gives under 0.005% at any phase. A path through the steer's shared cascode gates (VPCS) is possible, and so is the solver with the channel's many more nodes. This modulation is at twice the N frequency, so it does not pull the rings into a 1:1 lock, and the zero point above shows no pull. Its source has not been separated.

## The transfer zero point

A transfer point lasts 11.5 us, in which a beat of 1.6 kHz moves the relative phase by 0.02 cycles, so a constant phase over 56 periods says nothing about a lock. The steer also has an offset of its own: at tt its ring sources give IP - IN = 0.20 nA at I_cell = 0.59 nA, so about 1.6 kHz is expected there rather than 4.8 kHz. Counting the start-up moves the reading by several kHz (the testbench as it stood reads -5.73 kHz with every edge and +1.84 kHz from its settled periods), so the CI reading of 0.095 kHz says little either way.

| Run at tt (schematic) | Zero point f_P - f_N (kHz) | span (MHz) | INL (%) | offset (nA) |
|---|---|---|---|---|
| 20 ns cap, every edge (the former testbench and measurement) | -5.73 | 19.331 | 0.284 | -1.30 |
| 20 ns cap, settled periods only | +1.84 | 19.338 | 0.233 | -0.36 |
| 0.5 ns cap, settled periods only (the testbench now) | +1.44 | 19.326 | 0.291 | -0.41 |

The settled periods (measure/rings.py) remove the start-up bias. The two caps then give INL 0.06% apart, and the 0.5 ns run is the converged one (in cco alone the mean frequency moves by 0.05% from 1 to 0.5 ns and by 0.14% from 20 ns). The INL curve is an S of +-0.29% with its extremes at +-0.9 uA, made by the rings' own bow, and the offset of -0.41 nA is the steer's.

## What changed

The transfer testbench caps the step at 0.5 ns (`tran 0.5n`), so that neither the lock nor the frequency bias of a coarser step enters its figures. In the whole channel that costs 3.2 CPU-s per simulated microsecond against 2.25 with the 20 ns cap. The core testbench, whose rings run 1.4 and 11 MHz apart, caps it at 1 ns. The wake testbench keeps 20 ns, since its rings are 1.2 uA from balance and its 0.5% band is well above the 0.14% scatter. The chan testbench compares codes with the edges of the same run, so the step does not bias its figure.

No lock testbench was added, because the circuit showed no lock to guard.
