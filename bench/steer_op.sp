steer_op: steer operating point and cascode margins
.param icell=0 iref3=0.4u vcas=1.35

* supplies
Vdvdd dvdd 0 {vdd}
Vavdd avdd 0 {avdd}

* bias stand-ins: IB3 sink, VCAS and V_WE from the bench
Iib ib 0 {iref3}
Rib ib 0 1g
Vcas vcas_src 0 {vcas}
Rcas vcas_src vcas 10k
Vwe vwe_src 0 {0.3*avdd}
Rwe vwe_src vwe 10k

* control, RDY high
Ven3 en3_src 0 {avdd}
Ren3 en3_src en3 10k
Ven3b en3b_src 0 0
Ren3b en3b_src en3b 10k
Ven en_src 0 {vdd}
Ren en_src en 10k

* OP2 stand-in holds WE at V_WE; the cell draws I_cell out of WE
Eop2 g_src 0 we vwe 1000
Rop2 g_src g 10k
Vam we we_cell 0
Icell we_cell 0 {icell}
Rcell we_cell 0 1g

Vsupply avdd avdd_steer 0
Xsteer we g ip in ib vcas en3 en3b avdd_steer 0 steer
Xcco ip in en en ckp ckn dvdd 0 cco
Cckp ckp 0 42.2f
Cckn ckn 0 42.2f

.control
set num_threads=1
let least = 10
foreach current -1.2u 0 1.2u
  alterparam icell=$current
  reset
  op
  echo "I_cell $current"
  print i(vam) i(vsupply) v(we) v(g) v(ip) v(in) v(xsteer.x) v(xsteer.dm) v(xsteer.dn) v(xsteer.dp) v(xsteer.vpn) v(ib) v(xsteer.vpb) v(xsteer.vpcs)
  foreach device xpb1 xpb2 xpr1 xpr2 xpr3 xpr4 xprc1 xprc2 xprc3 xprc4 xpn1 xpn2 xpnc1 xpnc2 xpo1 xpo2 xpoc1 xpoc2 xpf1 xpf2 xpf3 xpf4 xpfc1 xpfc2 xpfc3 xpfc4 xpcg
    let vds = @m.xsteer.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds]
    let vdsat = @m.xsteer.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
    let margin = abs(vds) - abs(vdsat)
    echo "margin $current $device $&vds $&vdsat $&margin"
    if margin < least
      let least = margin
    end
  end
  foreach device xms1 xms2 xmc1 xmc2 xmn xmnc xmp xmpc
    let vds = @m.xsteer.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds]
    let vdsat = @m.xsteer.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
    let margin = abs(vds) - abs(vdsat)
    echo "margin $current $device $&vds $&vdsat $&margin"
    if margin < least
      let least = margin
    end
  end
end
let min_margin_mv = least*1000
print min_margin_mv
.endc
.end
