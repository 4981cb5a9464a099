RE and WE loop gains by Tian's probe in each wake state at each window end
* SPDX-License-Identifier: Apache-2.0
* The loops can only be opened inside afe, so this deck repeats the wiring of
* ip/afe.spice with a probe in series with the output of op1 (CE) and of op2 (G).
* Keep Rf, Cf, the RE switch, op1's boost and the wire loads here equal to
* those in afe.
.param ratio = {1/3}
.param vcell = 0
.param wen = 1
.param rdy = 1
.param link_wen = 1
.param link_rdy = 1
.param rfeed = 1e15

* supplies
Vavdd AVDD 0 {avdd}
Vdvdd DVDD 0 {vdd}

* cell and pin sources
.include bench/cell.inc

* awake: PD low through its driver
Vpd pd_drive 0 0

* cell potential input, ratiometric term plus the command
Vratio dac_ref 0 {ratio*avdd}
Vcommand dac_ref vin_drive {vcell}

* no injected current: the injection source sits at V_WE
Vinj inj_drive 0 {ratio*avdd}

* electrode clamps, off while awake
XMclce CE PD3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclwe WE PD3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* afe wiring, opened at CE and G and at the seq outputs
Xbias IREF IB1 IB2 IB3 VCAS VWE PD3 PD3B AVDD 0 bias
Xop1 VIN FB CE_OUT IB1 PD3 PD3B AVDD 0 op1
Xop2 WE VWE G_OUT IB2 EN3 EN3B AVDD 0 op2
Xsteer WE G IP IN IB3 VCAS EN3 EN3B AVDD 0 steer
Xcco IP IN EN RDY CKP CKN DVDD 0 cco
Xseq PD EN WEN_SEQ RDY_SEQ DVDD 0 seq
Xshift_pd PD PD3 PD3B DVDD AVDD 0 lvlshift
Xshift_wen WEN EN3 EN3B DVDD AVDD 0 lvlshift
Xshift_rdy RDY RDY3 RDY3B DVDD AVDD 0 lvlshift
XRf1 RE rf1 0 sky130_fd_pr__res_high_po w=0.35 l=1100
XRf2 rf1 rf2 0 sky130_fd_pr__res_high_po w=0.35 l=1100
XRf3 rf2 rf3 0 sky130_fd_pr__res_high_po w=0.35 l=1100
XRf4 rf3 rf4 0 sky130_fd_pr__res_high_po w=0.35 l=1100
XRf5 rf4 FB 0 sky130_fd_pr__res_high_po w=0.35 l=1100
XCf CE FB sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XRsw CE sw 0 sky130_fd_pr__res_high_po w=0.35 l=100
XMswn sw rdy3b_slow FB 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMswp sw rdy3_slow FB AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRgn RDY3B rdy3b_slow 0 sky130_fd_pr__res_high_po w=0.35 l=30
XCgn rdy3b_slow 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XRgp RDY3 rdy3_slow 0 sky130_fd_pr__res_high_po w=0.35 l=30
XCgp rdy3_slow 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XMdumn FB rdy3_slow FB 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMdump FB rdy3b_slow FB AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
Cw_ce CE 0 200f
Cw_re RE 0 200f
Cw_we WE 0 200f
Cw_g G 0 150f
Cw_vwe VWE 0 100f
Cw_ip IP 0 100f
Cw_in IN 0 100f
Cw_ckp CKP 0 50f
Cw_ckn CKN 0 50f
Cckp CKP 0 42f
Cckn CKN 0 42f

* wake state holds
* WEN and RDY are held through 10 kohm. Awake at DC, seq drives both high, so
* a hold at the high level stays linked to seq through 1 ohm and must carry
* under 1 nA (checked below). A hold at the low level overrides seq, so seq's
* output is cut there (1 Tohm link) and the hold alone sets the shifter input,
* as seq's own pull-down does before its timer trips. Without the holds the
* solver often falls back to a short transient that leaves them mid-rail.
Vhold_wen hold_wen 0 {wen*vdd}
Rhold_wen hold_wen WEN 10k
Rlink_wen WEN_SEQ WEN {link_wen}
Vhold_rdy hold_rdy 0 {rdy*vdd}
Rhold_rdy hold_rdy RDY 10k
Rlink_rdy RDY_SEQ RDY {link_rdy}

* floating WE before WEN
* With steer off, WE has no DC level of its own. Before WEN it is fed from
* V_WE through 1 GH and 1 ohm, so the operating point has WE at V_WE and op1
* carrying the cell current of the window end, as during the float, while
* above 1 Hz WE sees only the cell and its own capacitance. After WEN the
* feed is 1e15 ohm and op2 holds WE.
Vfeed feed 0 {ratio*avdd}
Lfeed feed fed 1e9
Rfeed fed WE {rfeed}

* solver
.nodeset v(WEN_SEQ)={vdd} v(RDY_SEQ)={vdd} v(WEN)={wen*vdd} v(RDY)={rdy*vdd}
.nodeset v(EN3)={wen*avdd} v(EN3B)={(1-wen)*avdd} v(RDY3)={rdy*avdd} v(RDY3B)={(1-rdy)*avdd}
.nodeset v(G)=0.85 v(G_OUT)=0.85 v(WE)={ratio*avdd}
* An operating point that gmin stepping can't reach is tried again by source
* stepping alone. One from ngspice's transient fallback is no DC solution (Cdl
* and Cf are far from settled after its 10 us), so the measurement refuses
* any run whose log shows one.
.option itl1=1000 gminsteps=10 rshunt=1e13

* probes: a 0 V source in the loop and a current source at its far side
Vprobe1 CE_OUT CE DC 0 AC 0
Iprobe1 0 CE DC 0 AC 0
Vprobe2 G_OUT G DC 0 AC 0
Iprobe2 0 G DC 0 AC 0

.control
set wr_singlescale
set wr_vecnames
save AVDD DVDD CE_OUT CE G_OUT G WE RE VWE VIN WEN RDY EN3 RDY3 WEN_SEQ RDY_SEQ
save vprobe1#branch vprobe2#branch vam#branch vfeed#branch vhold_wen#branch vhold_rdy#branch
foreach end -0.7 0.8
  * states: 1 start (switch closed, WE floating), 2 enable (switch closed,
  * WE held), 3 ready (switch open, WE held)
  foreach state 1 2 3
    if $state eq 1
      set phase = start
      set probes = ( 1 )
      alterparam wen = 0
      alterparam link_wen = 1e12
      alterparam rfeed = 1
    else
      alterparam wen = 1
      alterparam link_wen = 1
      alterparam rfeed = 1e15
      set probes = ( 1 2 )
    end
    if $state eq 3
      set phase = ready
      alterparam rdy = 1
      alterparam link_rdy = 1
    else
      alterparam rdy = 0
      alterparam link_rdy = 1e12
    end
    if $state eq 2
      set phase = enable
    end
    alterparam vcell = $end
    reset

    * operating point of the state
    set wen_level = 0
    set rdy_level = 0
    if $state gt 1
      set wen_level = 1
    end
    if $state eq 3
      set rdy_level = 1
    end
    set held = 0
    repeat 2
      op
      let logic = abs(v(WEN) - $wen_level*v(DVDD)) lt 0.01 and abs(v(RDY) - $rdy_level*v(DVDD)) lt 0.01
      let shifted = abs(v(EN3) - $wen_level*v(AVDD)) lt 0.05 and abs(v(RDY3) - $rdy_level*v(AVDD)) lt 0.05
      let quiet = ($wen_level eq 0 or abs(i(vhold_wen)) lt 1n) and ($rdy_level eq 0 or abs(i(vhold_rdy)) lt 1n)
      let loops = abs(v(WE) - v(VWE)) lt 0.02 and abs(v(RE) - v(VIN)) lt 0.02
      if $state eq 1
        * steer off: what leaves WE into the cell comes back through the feed
        let path = abs(i(vam) + i(vfeed)) lt 10n
      else
        let path = v(G) gt 0.3
      end
      let good = logic and shifted and quiet and loops and path
      if good
        set held = 1
        break
      end
      option gminsteps=0
    end
    option gminsteps=10
    echo "loops: state $phase at V_cell = $end"
    print v(WEN) v(RDY) v(WEN_SEQ) v(RDY_SEQ) v(EN3) v(RDY3) i(vhold_wen) i(vhold_rdy)
    print v(WE) v(RE) v(CE) v(G) v(VWE) i(vam) i(vfeed)
    if $held eq 0
      echo "loops: no operating point in state $phase at V_cell = $end"
      quit 1
    end

    * Each AC run solves its own operating point, so the state is checked
    * again from its response at the lowest frequency: the opened loop must
    * have gain and, once WE is held, G must follow the cell.
    foreach probe $probes
      foreach injection 0 1
        if $injection eq 0
          alter vprobe{$probe} acmag = 1
        else
          alter iprobe{$probe} acmag = 1
        end
        set awake = 0
        repeat 3
          ac dec 20 1 100meg
          if $probe eq 1
            let near = v(CE_OUT)
            let far = v(CE)
          else
            let near = v(G_OUT)
            let far = v(G)
          end
          let through = i(vprobe{$probe})
          let follow = abs(v(G)) / abs(v(WE) - v(RE) + 1e-30)
          if $injection eq 0
            let gain = abs(near / far)
          else
            let gain = abs(through / (through + 1))
          end
          let good = gain[0] gt 10 and ($wen_level eq 0 or follow[0] gt 1e-3)
          if good
            set awake = 1
            break
          end
          option gminsteps=0
        end
        option gminsteps=10
        alter vprobe{$probe} acmag = 0
        alter iprobe{$probe} acmag = 0
        if $awake eq 0
          echo "loops: no settled AC run $injection of probe $probe in state $phase at V_cell = $end"
          quit 1
        end
        let re = real(near)
        let im = imag(near)
        let far_re = real(far)
        let far_im = imag(far)
        let i_re = real(through)
        let i_im = imag(through)
        if $probe eq 1
          set loop = re
        else
          set loop = we
        end
        if $injection eq 0
          wrdata {$loop}_voltage_{$phase}_{$end}.txt re im far_re far_im
        else
          wrdata {$loop}_current_{$phase}_{$end}.txt i_re i_im
        end
      end
    end
  end
end
.endc
.end
