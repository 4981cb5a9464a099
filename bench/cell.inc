* Randles cell and the source impedance of every channel pin
* SPDX-License-Identifier: Apache-2.0
* The bench drives vin_drive, pd_drive and inj_drive with its own sources (and
* fs_drive where the logic is simulated, through {rfs}).
.param rvin=10k rpd=1k rfs=1k rinj=10meg

* Randles cell, ammeter in series with WE
Rs ce re 10k
Rct re we_cell 650k
Cdl re we_cell 1n
Vam we we_cell 0

* cell current: inj_drive through 10 Mohm into the WE side of the cell
Rinj inj_drive we_cell {rinj}

* V_in through the DAC's output resistance, PD through its driver
Rvin vin_drive vin {rvin}
Rpd pd_drive pd {rpd}

* reference current from its own supply, so neither supply counts it
Vrefsup refsup 0 {avdd}
Iref refsup iref 1u
Rref iref 0 1g
