# Steer operating point

The steering mirror runs every PMOS unit at a source-drain voltage set by the reference branch. IB (0.4 uA, sunk by bias) flows through the mirror unit XPb1, the cascode unit XPb2 and a 1.1 Mohm res_high_po, and the cascode gates sit at the bottom of that resistor. Every mirror unit whose cascode matches XPb2 in density therefore gets about 0.43 V of V_SD, which leaves the outputs (WE, X, IP, IN) more than 2 V of compliance below AVDD. The N input branch is diode-connected around its own cascode, so the same 0.43 V is also the V_SD of XPnc1-2, less the difference in V_SG between the two mirror densities.

The P side common-gate device XPcg has its gate at VSS and its body at X. A long, narrow device is used so that X stays far enough above IP at ff and 85 C, where its threshold is lowest.

## How the table was made

The testbench holds WE at V_WE = 0.3 x AVDD with a gain-1000 stand-in for OP2 on G, draws I_cell out of WE with a bench current source, and loads IP and IN with the cco. IB3 is a bench sink of 0.4 uA, and VCAS is 1.35 V through 10 kohm. Each point is a separate `.op`. The margin is |V_DS| - |V_DSsat| from the model's own vdsat.

```
signoff sim CONFIG steer_op --corner tt    # also ss, ff and ss36
```

CONFIG is a models configuration that lists steer and cco as cells and bench/steer_op.sp as a bench. The corner ss36 is the crossing that the specification's ranges allow: ss process, 0 C, AVDD 3.6 V and DVDD 1.62 V.

## Margins

Each cell gives the least margin in mV of the group at I_cell = -1.2 / 0 / +1.2 uA (schematic, no mismatch).

| Devices | Role | tt | ss (3.0 / 1.62 V, 0 C) | ss36 (3.6 / 1.62 V, 0 C) | ff (3.6 / 1.98 V, 85 C) |
|---|---|---|---|---|---|
| XPb1 | reference mirror | 259 / 259 / 259 | 287 / 287 / 287 | 287 / 287 / 287 | 229 / 229 / 229 |
| XPb2 | reference cascode | 617 / 617 / 617 | 684 / 684 / 684 | 683 / 683 / 683 | 492 / 492 / 492 |
| XPr1-4 | EI_ref mirror | 264 / 264 / 264 | 290 / 290 / 290 | 292 / 292 / 292 | 236 / 236 / 236 |
| XPrc1-4 | EI_ref cascode | 1741 / 1741 / 1741 | 1519 / 1519 / 1519 | 1938 / 1938 / 1938 | 1945 / 1945 / 1945 |
| XPf1-4 | fixed source mirror | 264 / 263 / 262 | 289 / 288 / 287 | 292 / 291 / 290 | 236 / 235 / 235 |
| XPfc1-4 | fixed source cascode | 1584 / 1355 / 1201 | 1194 / 969 / 818 | 1792 / 1567 / 1416 | 1998 / 1757 / 1591 |
| XPcg | P common gate | 322 / 271 / 247 | 370 / 323 / 300 | 370 / 323 / 299 | 236 / 176 / 149 |
| XMs1-2 | Ms | 253 / 304 / 399 | 210 / 258 / 346 | 211 / 258 / 346 | 314 / 372 / 483 |
| XMc1-2 | Ms cascode | 525 / 514 / 476 | 493 / 483 / 449 | 673 / 663 / 629 | 521 / 507 / 462 |
| XMp | P copy | 253 / 304 / 400 | 211 / 258 / 347 | 211 / 258 / 347 | 314 / 373 / 484 |
| XMpc | P copy cascode | 682 / 899 / 1016 | 818 / 1033 / 1150 | 819 / 1034 / 1150 | 468 / 695 / 815 |
| XMn | N copy | 255 / 306 / 401 | 212 / 259 / 347 | 212 / 259 / 348 | 316 / 375 / 486 |
| XMnc | N copy cascode | 1577 / 1638 / 1719 | 1259 / 1318 / 1399 | 1858 / 1918 / 1998 | 1897 / 1960 / 2044 |
| XPn1-2 | N input mirror | 172 / 259 / 406 | 203 / 287 / 427 | 203 / 287 / 427 | 132 / 229 / 392 |
| XPnc1-2 | N input cascode | 693 / 617 / 477 | 757 / 684 / 550 | 756 / 683 / 550 | 574 / 492 / 337 |
| XPo1-2 | N output mirror | 177 / 265 / 413 | 206 / 291 / 432 | 209 / 293 / 434 | 140 / 237 / 401 |
| XPoc1-2 | N output cascode | 1959 / 2011 / 2085 | 1613 / 1665 / 1738 | 2212 / 2264 / 2337 | 2296 / 2351 / 2427 |

| Corner | min_margin_mv | Steer AVDD current at -1.2 / 0 / +1.2 uA, IB included (uA) |
|---|---|---|
| tt | 172 | 6.42 / 5.22 / 4.02 |
| ss | 203 | 6.42 / 5.22 / 4.02 |
| ss36 | 203 | 6.42 / 5.22 / 4.02 |
| ff | 132 | 6.43 / 5.23 / 4.03 |

The least margin is in the N mirror units at I_cell = -1.2 uA, where each of them carries 0.7 uA. Every cascode keeps more than 300 mV except XPcg, which keeps 149 mV at ff and +1.2 uA. Without IB the steer draws 6.0 uA at I_cell = -1.2 uA, as budgeted.

The Ms drains (0.34 to 0.56 V here) follow the bench VCAS. With the VCAS from bias they must be checked again, because a drain near 0.3 V takes margin from Ms and its copies directly.
