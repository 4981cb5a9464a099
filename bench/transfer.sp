transfer: ring frequencies against the cell current, whole analog chain
* SPDX-License-Identifier: Apache-2.0
.include ip/afe.spice
.param rwe={1/3} icell=0 cclk=42.2f

* supplies
Vavdd avdd 0 {avdd}
Vdvdd dvdd 0 {vdd}

* cell and pin sources
.include bench/cell.inc

* awake and settled: PD held low
Vpd pd_drive 0 0

* cell potential input at V_WE, so V_cell is near 0
Vvin vin_drive 0 {rwe*avdd}

* injection through 10 Mohm, so that the WE pin carries about icell
Vinj inj_drive 0 {rwe*avdd - icell*rinj}

Xafe ce re we vin iref pd ckp ckn avdd dvdd 0 afe

* counter clock pins, 18 dfrtp_1 at 1.788 fF plus 10 fF of wire
Cckp ckp 0 {cclk}
Cckn ckn 0 {cclk}

* The operating point is the settled channel (RDY high, loops closed, Cdl and
* both ring filters at their final values), so each point needs no wake. The
* rings leave their DC balance point within the first microsecond. Without the
* nodesets the solver can fall back to a transient operating point, which
* leaves the wake timer empty and the WE path off.
* RDY is also held high through 10 kohm. At a converged operating point seq
* drives it high anyway and the hold carries no current.
VHOLD rdy_hold 0 {vdd}
RHOLD rdy_hold xafe.rdy 10k
RHOLDW rdy_hold xafe.wen 10k
.nodeset v(xafe.xseq.tw)={vdd} v(xafe.xseq.tr)={vdd} v(xafe.wen)={vdd} v(xafe.rdy)={vdd} v(xafe.en)={vdd} v(xafe.en3)={avdd} v(xafe.en3b)=0
+ v(xafe.rdy3)={avdd} v(xafe.rdy3b)=0
+ v(xafe.pd3)=0 v(xafe.pd3b)={avdd} v(ce)={rwe*avdd} v(re)={rwe*avdd} v(we)={rwe*avdd}
+ v(we_cell)={rwe*avdd} v(xafe.vwe)={rwe*avdd}
* Default reltol leaves about 1% of numerical period jitter and biases the mean
* frequency by up to 0.5%, so the ring runs are integrated at reltol = 1e-4.
* The step is capped at 0.5 ns as well, because the two rings lock to each
* other through the shared time step: within about 1 nA of balance with a
* 20 ns cap and 0.2 nA with 1 ns (Ring locking at small cell currents).
.option reltol=1e-4

.save v(ckp) v(ckn) i(vam) v(we) v(xafe.vwe) v(re) v(vin) v(xafe.g) i(vhold)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The end points run longer because their slow ring, at 0.2 uA and below with
* mismatch, runs near 0.45 MHz in the extracted core and needs 40 us for
* ten settled periods with margin.
let point = 0
foreach current -1.2u -0.9u -0.6u -0.3u 0 0.3u 0.6u 0.9u 1.2u
  alterparam icell=$current
  reset
  if point eq 0 or point eq 8
    tran 0.5n 40u 0.5u
  else
    tran 0.5n 12u 0.5u
  end
  let icell = i(vam)
  let we_err = v(we) - v(xafe.vwe)
  let re_err = v(re) - v(vin)
  let gate = v(xafe.g)
  let hold = i(vhold)
  wrdata point{$&point}.txt v(ckp) v(ckn) icell we_err re_err gate hold
  let point = point + 1
end
.endc
.end
