<!-- Written by mismatch/table.py from the results of mismatch/study.py; do not edit. -->
# Mismatch by device group

Schematic figures at tt. Each group's devices draw their own threshold mismatch over the same 8 fixed seeds while every other device stays nominal. INL and offset are the transfer testbench's figures (end-point fit over +-1.2 uA, offset referred to the input), and the sigma is taken over the 8 seeds. The ring groups run on the ring pair alone, the steer groups as operating points of the whole channel whose ring currents go through the nominal ring curve; two seeds of each also run the whole transfer testbench.

## Design of commit 85d48ba, before the resize (mismatch/study.py run at that commit's cells)

Ring pair alone on bench currents (mismatch/core_sweep.sp). Nominal: span 19.315 MHz, INL 0.312%, offset 0.0 nA.

| Group | Devices | Seeds | INL max (%) | INL mean (%) | Offset sigma (nA) | Span mean (MHz) | Span sigma (MHz) |
|---|---|---|---|---|---|---|---|
| ring_diodes | the rings' input diodes | 8 | 0.625 | 0.433 | 27.2 | 19.202 | 0.172 |
| ring_bias | the PMOS bias branches (XNb, XPb) | 8 | 0.490 | 0.380 | 14.4 | 19.340 | 0.057 |
| ring_starving | the NMOS and PMOS starving units | 8 | 0.393 | 0.343 | 9.1 | 19.275 | 0.101 |
| ring_delay | the delay devices | 8 | 0.343 | 0.328 | 2.6 | 19.305 | 0.021 |
| ring_all | every FET of the ring pair | 8 | 0.689 | 0.434 | 32.0 | 19.181 | 0.245 |

Operating points of the whole channel through the nominal ring curve (mismatch/steer_dc.sp). Nominal: span 19.327 MHz, INL 0.289%, offset -0.4 nA.

| Group | Devices | Seeds | INL max (%) | INL mean (%) | Offset sigma (nA) | Span mean (MHz) | Span sigma (MHz) |
|---|---|---|---|---|---|---|---|
| steer_ms | steer's Ms family with its cascodes | 8 | 0.692 | 0.490 | 45.3 | 19.255 | 0.381 |
| steer_pmos | steer's PMOS mirrors with their cascodes | 8 | 0.763 | 0.451 | 58.7 | 19.360 | 0.283 |
| steer_pmos_ref | EI_ref, the fixed 2k source and the reference branch | 8 | 0.403 | 0.332 | 33.6 | 19.328 | 0.008 |
| steer_pmos_npath | the N path's PMOS mirror | 8 | 0.670 | 0.449 | 39.4 | 19.358 | 0.283 |
| steer_all | every FET of steer | 8 | 0.853 | 0.555 | 77.2 | 19.288 | 0.465 |

The same draws through the transfer testbench (schematic core), as the short testbench's figure and then transfer's:

| Group | Seed | INL (%) | Offset (nA) | Span (MHz) |
|---|---|---|---|---|
| ring_all | 1 | 0.453 / 0.431 | -15.9 / -16.5 | 18.935 / 18.954 |
| ring_all | 2 | 0.689 / 0.657 | 83.0 / 83.2 | 19.530 / 19.535 |
| steer_all | 1 | 0.732 / 0.722 | -114.4 / -114.5 | 19.984 / 19.985 |
| steer_all | 2 | 0.478 / 0.482 | 59.3 / 59.4 | 19.382 / 19.383 |

## Design of commit d4f2e8b, resized (`make mismatch` on the cells of that commit)

Ring pair alone on bench currents (mismatch/core_sweep.sp). Nominal: span 25.135 MHz, INL 0.131%, offset -0.1 nA.

| Group | Devices | Seeds | INL max (%) | INL mean (%) | Offset sigma (nA) | Span mean (MHz) | Span sigma (MHz) |
|---|---|---|---|---|---|---|---|
| ring_diodes | the rings' input diodes | 8 | 0.557 | 0.298 | 28.1 | 25.192 | 0.164 |
| ring_bias | the PMOS bias branches (XNb, XPb) | 8 | 0.169 | 0.144 | 0.5 | 25.119 | 0.029 |
| ring_starving | the NMOS and PMOS starving units | 8 | 0.245 | 0.172 | 6.0 | 25.164 | 0.136 |
| ring_delay | the delay devices | 8 | 0.202 | 0.157 | 2.5 | 25.106 | 0.065 |
| ring_all | every FET of the ring pair | 8 | 0.612 | 0.303 | 26.0 | 25.183 | 0.189 |

Operating points of the whole channel through the nominal ring curve (mismatch/steer_dc.sp). Nominal: span 25.123 MHz, INL 0.149%, offset -0.1 nA.

| Group | Devices | Seeds | INL max (%) | INL mean (%) | Offset sigma (nA) | Span mean (MHz) | Span sigma (MHz) |
|---|---|---|---|---|---|---|---|
| steer_ms | steer's Ms family with its cascodes | 8 | 0.252 | 0.200 | 12.9 | 25.111 | 0.128 |
| steer_pmos | steer's PMOS mirrors with their cascodes | 8 | 0.261 | 0.198 | 13.5 | 25.122 | 0.068 |
| steer_pmos_ref | EI_ref, the fixed 2k source and the reference branch | 8 | 0.179 | 0.162 | 7.8 | 25.115 | 0.015 |
| steer_pmos_npath | the N path's PMOS mirror | 8 | 0.265 | 0.192 | 9.1 | 25.130 | 0.061 |
| steer_all | every FET of steer | 8 | 0.285 | 0.211 | 19.3 | 25.109 | 0.137 |

The same draws through the transfer testbench (schematic core), as the short testbench's figure and then transfer's:

| Group | Seed | INL (%) | Offset (nA) | Span (MHz) |
|---|---|---|---|---|
| ring_all | 1 | 0.205 / 0.222 | -12.2 / -12.4 | 24.866 / 24.851 |
| ring_all | 2 | 0.306 / 0.316 | -19.2 / -19.5 | 25.266 / 25.244 |
| steer_all | 1 | 0.285 / 0.284 | -30.0 / -30.1 | 25.308 / 25.301 |
| steer_all | 2 | 0.154 / 0.148 | 10.8 / 10.8 | 25.184 / 25.176 |

