# Steer operating point

The steering mirror runs every PMOS unit at a source-drain voltage set by the reference branch. IB (0.4 uA, sunk by bias) flows through the mirror unit XPb1, the cascode unit XPb2 and a 1.5 Mohm res_high_po, and the cascode gates sit at the bottom of that resistor. Every mirror unit whose cascode matches XPb2 in density therefore gets about 0.6 V of V_SD. The mirror units are 16 um long for matching, so they run in strong inversion with about 0.35 V of V_SDsat, and the outputs (WE, X, IP, IN) keep more than 1.5 V of compliance below AVDD. Ms and its copies share one drain voltage, set by their cascodes at VCAS from bias (a replica cascode over 3.2 Mohm, VCAS 1.41 V at ff). The Ms units are 16 um long as well and need about 0.3 V of V_DS at their largest current.

The P side common-gate device XPcg has its gate at VSS and its body at X. A long, narrow device is used so that X stays far enough above IP at ff and 85 C, where its threshold is lowest.

## How the table was made

The steer_op testbench instantiates the whole analog top (afe) with the Randles cell at V_cell = 0 and draws I_cell out of WE through 10 Mohm, so OP2, bias and the rings are the real ones (the ring pair as extracted). Each point is an operating point, and the run refuses to print a margin if RDY is low at any point. The margin is |V_DS| - |V_DSsat| from the model's own vdsat.

```
signoff sim bench/steer_op.toml steer_op --samples 0 -j 1     # tt, ss, ff and ss with AVDD at 3.6 V
python3 -m measure.steer_op tt=RUN_LOG ...                    # writes the table below from the run logs
```

The run at ss with AVDD at 3.6 V is the crossing that the specification's ranges allow (ss process, 0 C, AVDD 3.6 V, DVDD 1.62 V). The least margin is 257 mV at tt, 261 mV at ss, 304 mV at the crossing and 151 mV at ff (XPnc at +1.2 uA), so every cascode and mirror keeps the 100 mV that the design asks for.

## Margins

Each cell gives the least margin in mV of the group at I_cell = -1.2 / 0 / +1.2 uA (no mismatch), from the steer_op runs of commit d4f2e8b's design (bench/steer_op.toml). The table is written by measure/steer_op.py from the four run logs.

| Devices | Role | tt | ss (3.0 / 1.62 V, 0 C) | ss at 3.6 / 1.62 V, 0 C | ff (3.6 / 1.98 V, 85 C) |
|---|---|---|---|---|---|
| XPb1 | reference mirror | 408 / 408 / 408 | 442 / 442 / 442 | 448 / 448 / 448 | 366 / 366 / 366 |
| XPb2 | reference cascode | 536 / 536 / 536 | 593 / 593 / 593 | 588 / 588 / 588 | 422 / 422 / 422 |
| XPr | EI_ref mirror | 411 / 411 / 411 | 444 / 444 / 444 | 452 / 452 / 452 | 372 / 372 / 372 |
| XPrc | EI_ref cascode | 1300 / 1300 / 1300 | 1092 / 1092 / 1092 | 1483 / 1483 / 1483 | 1483 / 1483 / 1483 |
| XPf | fixed source mirror | 411 / 410 / 410 | 443 / 442 / 441 | 452 / 451 / 450 | 373 / 372 / 371 |
| XPfc | fixed source cascode | 1251 / 1023 / 869 | 869 / 642 / 491 | 1454 / 1230 / 1080 | 1649 / 1411 / 1247 |
| XPcg | P common gate | 358 / 325 / 315 | 405 / 376 / 367 | 404 / 375 / 366 | 276 / 233 / 222 |
| XMs | Ms | 317 / 398 / 538 | 385 / 460 / 592 | 400 / 475 / 605 | 218 / 311 / 473 |
| XMc | Ms cascode | 450 / 438 / 401 | 305 / 295 / 261 | 490 / 480 / 447 | 596 / 583 / 539 |
| XMp | P copy | 317 / 398 / 539 | 386 / 462 / 594 | 400 / 476 / 606 | 217 / 311 / 474 |
| XMpc | P copy cascode | 499 / 715 / 832 | 528 / 745 / 861 | 518 / 732 / 849 | 430 / 654 / 774 |
| XMn | N copy | 318 / 399 / 540 | 386 / 462 / 594 | 402 / 476 / 607 | 219 / 313 / 476 |
| XMnc | N copy cascode | 1055 / 1203 / 1400 | 651 / 794 / 988 | 1233 / 1375 / 1568 | 1484 / 1643 / 1848 |
| XPn | N input mirror | 257 / 408 / 646 | 297 / 442 / 673 | 304 / 448 / 675 | 200 / 366 / 628 |
| XPnc | N input cascode | 698 / 536 / 283 | 749 / 593 / 347 | 743 / 587 / 344 | 599 / 422 / 151 |
| XPo | N output mirror | 262 / 413 / 654 | 300 / 446 / 678 | 309 / 454 / 683 | 207 / 374 / 639 |
| XPoc | N output cascode | 1694 / 1733 / 1791 | 1351 / 1390 / 1447 | 1942 / 1980 / 2036 | 2024 / 2065 / 2126 |
