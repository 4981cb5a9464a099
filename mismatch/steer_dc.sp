steer_dc: ring input currents of the awake channel against the cell current
* SPDX-License-Identifier: Apache-2.0
* Operating points of the whole channel at the transfer's nine injections. The
* ring pair runs at its DC balance point here, which moves the ring inputs by
* tens of mV; the steer's ring sources have over a gigaohm of output
* resistance, so IP and IN are those of the oscillating rings.
.include ip/afe.spice
.param rwe={1/3} icell=0

Vavdd avdd 0 {avdd}
Vdvdd dvdd 0 {vdd}

* cell and pin sources
.include bench/cell.inc

* awake: PD held low
Vpd pd_drive 0 0

* cell potential input at V_WE, injection through 10 Mohm into the WE side,
* returning through the ammeter and the WE loop
Vvin vin_drive 0 {rwe*avdd}
Vinj inj_drive 0 {rwe*avdd - icell*rinj}

Xafe ce re we vin iref pd ckp ckn avdd dvdd 0 afe
Cckp ckp 0 42.2f
Cckn ckn 0 42.2f

* Nodesets and the RDY hold as in transfer, so the operating point is the
* awake channel and not a fallback with the wake timer empty.
VHOLD rdy_hold 0 {vdd}
RHOLD rdy_hold xafe.rdy 10k
RHOLDW rdy_hold xafe.wen 10k
.nodeset v(xafe.xseq.tw)={vdd} v(xafe.xseq.tr)={vdd} v(xafe.wen)={vdd} v(xafe.rdy)={vdd} v(xafe.en)={vdd} v(xafe.en3)={avdd} v(xafe.en3b)=0
+ v(xafe.rdy3)={avdd} v(xafe.rdy3b)=0
+ v(xafe.pd3)=0 v(xafe.pd3b)={avdd} v(ce)={rwe*avdd} v(re)={rwe*avdd} v(we)={rwe*avdd}
+ v(we_cell)={rwe*avdd} v(xafe.vwe)={rwe*avdd}

.control
set num_threads=1
let point = 0
foreach current -1.2u -0.9u -0.6u -0.3u 0 0.3u 0.6u 0.9u 1.2u
  alterparam icell=$current
  reset
  op
  let icell = i(vam)
  let ip = i(v.xafe.xcco.vip)
  let in = i(v.xafe.xcco.vin)
  let we_err = v(we) - v(xafe.vwe)
  let hold = i(vhold)
  echo "point $&point: icell $&icell ip $&ip in $&in we_err $&we_err hold $&hold"
  let point = point + 1
end
.endc
.end
