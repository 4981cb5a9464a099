# Steer operating point

The steering mirror runs every PMOS unit at a source-drain voltage set by the reference branch. IB (0.4 uA, sunk by bias) flows through the mirror unit XPb1, the cascode unit XPb2 and a 1.1 Mohm res_high_po, and the cascode gates sit at the bottom of that resistor. Every mirror unit whose cascode matches XPb2 in density therefore gets about 0.43 V of V_SD, which leaves the outputs (WE, X, IP, IN) more than 2 V of compliance below AVDD. Ms and its copies share one drain voltage, set by their cascodes at VCAS from bias (0.32 to 0.53 V over the corners).

The P side common-gate device XPcg has its gate at VSS and its body at X. A long, narrow device is used so that X stays far enough above IP at ff and 85 C, where its threshold is lowest.

## How the table was made

The steer_op testbench instantiates the whole analog top (afe) with the Randles cell at V_cell = 0 and draws I_cell out of WE through 10 Mohm, so OP2, bias and the rings are the real ones. Each point is an operating point; the run refuses to print a margin if RDY is low at any point. The margin is |V_DS| - |V_DSsat| from the model's own vdsat. These are schematic figures.

```
signoff sim CONFIG steer_op --corner tt        # also --corner ss, --corner ff
signoff sim CONFIG steer_op --corner ss --at avdd=3.6
python3 -m measure.steer_op tt=RUN_LOG ...     # writes the table below from the run logs
```

CONFIG is a models configuration that lists the leaf cells and bench/steer_op.sp as a bench. The run at ss with AVDD at 3.6 V is the crossing that the specification's ranges allow (ss process, 0 C, AVDD 3.6 V, DVDD 1.62 V). The least margin is 175 mV at tt, 204 mV at ss, 207 mV at the crossing and 137 mV at ff, so every cascode and mirror keeps the 100 mV that the design asks for.

## Margins

Each cell gives the least margin in mV of the group at I_cell = -1.2 / 0 / +1.2 uA (schematic, no mismatch). The table is written by measure/steer_op.py from the four run logs.

| Devices | Role | tt | ss (3.0 / 1.62 V, 0 C) | ss at 3.6 / 1.62 V, 0 C | ff (3.6 / 1.98 V, 85 C) |
|---|---|---|---|---|---|
| XPb1 | reference mirror | 262 / 262 / 262 | 288 / 288 / 288 | 291 / 291 / 291 | 233 / 233 / 233 |
| XPb2 | reference cascode | 614 / 614 / 614 | 682 / 682 / 682 | 679 / 679 / 679 | 487 / 487 / 487 |
| XPr | EI_ref mirror | 267 / 267 / 267 | 291 / 291 / 291 | 295 / 295 / 295 | 240 / 240 / 240 |
| XPrc | EI_ref cascode | 1627 / 1627 / 1627 | 1418 / 1418 / 1418 | 1814 / 1814 / 1814 | 1819 / 1819 / 1819 |
| XPf | fixed source mirror | 267 / 266 / 265 | 290 / 289 / 288 | 295 / 295 / 294 | 240 / 240 / 239 |
| XPfc | fixed source cascode | 1575 / 1348 / 1194 | 1191 / 966 / 815 | 1782 / 1559 / 1409 | 1983 / 1746 / 1581 |
| XPcg | P common gate | 320 / 271 / 247 | 369 / 323 / 299 | 368 / 322 / 299 | 234 / 175 / 149 |
| XMs | Ms | 223 / 273 / 367 | 269 / 316 / 403 | 279 / 325 / 412 | 158 / 216 / 324 |
| XMc | Ms cascode | 664 / 653 / 616 | 534 / 524 / 490 | 723 / 713 / 681 | 796 / 783 / 739 |
| XMp | P copy | 223 / 274 / 368 | 269 / 316 / 404 | 279 / 326 / 412 | 157 / 216 / 324 |
| XMpc | P copy cascode | 717 / 932 / 1049 | 761 / 976 / 1093 | 755 / 968 / 1085 | 632 / 856 / 977 |
| XMn | N copy | 224 / 275 / 369 | 270 / 317 / 405 | 280 / 327 / 414 | 160 / 218 / 327 |
| XMnc | N copy cascode | 1606 / 1666 / 1747 | 1200 / 1260 / 1340 | 1789 / 1848 / 1928 | 2052 / 2115 / 2197 |
| XPn | N input mirror | 175 / 262 / 407 | 204 / 288 / 427 | 207 / 291 / 429 | 137 / 233 / 393 |
| XPnc | N input cascode | 689 / 614 / 476 | 756 / 682 / 550 | 752 / 679 / 548 | 568 / 487 / 337 |
| XPo | N output mirror | 181 / 268 / 414 | 208 / 292 / 432 | 213 / 297 / 435 | 145 / 241 / 402 |
| XPoc | N output cascode | 1953 / 2006 / 2079 | 1611 / 1663 / 1736 | 2206 / 2257 / 2330 | 2287 / 2342 / 2418 |
