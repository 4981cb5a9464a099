steer_op: steer operating point and cascode margins in the whole channel
* SPDX-License-Identifier: Apache-2.0
.include ip/afe.spice
.param rwe = {1/3}
.param icell = 0

* supplies
VAVDD AVDD 0 {avdd}
VDVDD DVDD 0 {vdd}

* cell and pin sources
.include bench/cell.inc

* awake
VPD pd_drive 0 0

* cell potential input at V_WE, cell current through 10 Mohm
VVIN vin_drive 0 {rwe*avdd}
VINJ inj_drive 0 {rwe*avdd - icell*rinj}

Xafe CE RE WE VIN IREF PD CKP CKN AVDD DVDD 0 afe
CCKP CKP 0 42f
CCKN CKN 0 42f

* Without the nodesets the solver can fall back to a transient operating point
* with the wake timer empty and the WE path off.
* RDY is also held high through 10 kohm. At a converged operating point seq
* drives it high anyway and the hold carries no current.
VHOLD rdy_hold 0 {vdd}
RHOLD rdy_hold xafe.rdy 10k
RHOLDW rdy_hold xafe.wen 10k
.nodeset v(xafe.xseq.tw)={vdd} v(xafe.xseq.tr)={vdd} v(xafe.wen)={vdd} v(xafe.rdy)={vdd} v(xafe.en)={vdd} v(xafe.en3)={avdd} v(xafe.en3b)=0
+ v(xafe.rdy3)={avdd} v(xafe.rdy3b)=0
+ v(xafe.pd3)=0 v(xafe.pd3b)={avdd} v(CE)={rwe*avdd} v(RE)={rwe*avdd} v(WE)={rwe*avdd}
+ v(WE_CELL)={rwe*avdd} v(xafe.vwe)={rwe*avdd}

.control
let least = 10
let awake = 1
foreach current -1.2u 0 1.2u
  alterparam icell = $current
  reset
  op
  echo "I_cell $current: ammeter $&i(vam) A, G $&v(xafe.g) V, VCAS $&v(xafe.vcas) V, RDY $&v(xafe.rdy) V"
  if v(xafe.rdy) lt 0.5*v(DVDD)
    let awake = 0
  end
  foreach device xpb1 xpb2 xpr1 xpr2 xpr3 xpr4 xprc1 xprc2 xprc3 xprc4 xpn1 xpn2 xpnc1 xpnc2 xpo1 xpo2 xpoc1 xpoc2 xpf1 xpf2 xpf3 xpf4 xpfc1 xpfc2 xpfc3 xpfc4 xpcg
    let vds = @m.xafe.xsteer.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds]
    let vdsat = @m.xafe.xsteer.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    let margin = abs(vds) - abs(vdsat)
    echo "margin $current $device vds $&vds vdsat $&vdsat margin $&margin"
    if margin lt least
      let least = margin
    end
  end
  foreach device xms1 xms2 xmc1 xmc2 xmn xmnc xmp xmpc
    let vds = @m.xafe.xsteer.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds]
    let vdsat = @m.xafe.xsteer.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let margin = abs(vds) - abs(vdsat)
    echo "margin $current $device vds $&vds vdsat $&vdsat margin $&margin"
    if margin lt least
      let least = margin
    end
  end
end
if awake eq 1
  let min_margin_mv = least*1000
  echo "min_margin_mv = $&min_margin_mv"
else
  echo "steer_op: an operating point came out with RDY low; no margin printed"
end
.endc
.end
