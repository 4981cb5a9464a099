RE and WE loop gains by Tian's probe at each window end
* SPDX-License-Identifier: Apache-2.0
* The loops can only be opened inside afe, so this deck repeats the wiring of
* ip/afe.spice with a probe in series with the output of op1 (CE) and of op2 (G).
* Keep Rf, Cf and the wire loads here equal to those in afe.
.param ratio = {1/3}
.param vcell = 0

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

* no cell current: the injection source sits at V_WE
Vinj inj_drive 0 {ratio*avdd}

* afe wiring, opened at CE and G
Xbias IREF IB1 IB2 IB3 VCAS VWE PD3 PD3B AVDD 0 bias
Xop1 VIN FB CE_OUT IB1 PD3 PD3B AVDD 0 op1
Xop2 WE VWE G_OUT IB2 EN3 EN3B AVDD 0 op2
Xsteer WE G IP IN IB3 VCAS EN3 EN3B AVDD 0 steer
Xcco IP IN EN RDY CKP CKN DVDD 0 cco
Xseq PD EN RDY DVDD 0 seq
Xshift_pd PD PD3 PD3B DVDD AVDD 0 lvlshift
Xshift_rdy RDY EN3 EN3B DVDD AVDD 0 lvlshift
XRf1 RE rf1 0 sky130_fd_pr__res_high_po w=0.35 l=1100
XRf2 rf1 rf2 0 sky130_fd_pr__res_high_po w=0.35 l=1100
XRf3 rf2 rf3 0 sky130_fd_pr__res_high_po w=0.35 l=1100
XRf4 rf3 rf4 0 sky130_fd_pr__res_high_po w=0.35 l=1100
XRf5 rf4 FB 0 sky130_fd_pr__res_high_po w=0.35 l=1100
XCf CE FB sky130_fd_pr__cap_mim_m3_1 w=100 l=100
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

* RDY is held high through 10 kohm. At the operating point seq drives it high
* anyway, so the hold carries no current (checked below), but without it the
* solver often falls back to a short transient in which RDY is still low. Every
* AC run solves its own operating point, so each one is checked as well.
Vhold hold 0 {vdd}
Rhold hold RDY 10k
.nodeset v(RDY)={vdd} v(EN3)={avdd} v(EN3B)=0 v(G)=0.85 v(G_OUT)=0.85 v(WE)={ratio*avdd}
.option itl1=1000 gminsteps=0 rshunt=1e13

* probes: a 0 V source in the loop and a current source at its far side
Vprobe1 CE_OUT CE DC 0 AC 0
Iprobe1 0 CE DC 0 AC 0
Vprobe2 G_OUT G DC 0 AC 0
Iprobe2 0 G DC 0 AC 0

.control
set wr_singlescale
set wr_vecnames
save CE_OUT CE G_OUT G WE RE VWE VIN vprobe1#branch vprobe2#branch vam#branch vhold#branch
foreach end -0.7 0.8
  alterparam vcell = $end
  reset
  set closed = 0
  repeat 2
    op
    let good = abs(v(WE) - v(VWE)) lt 0.02 and abs(v(RE) - v(VIN)) lt 0.02 and v(G) gt 0.3 and abs(i(vhold)) lt 1n
    if good
      set closed = 1
      break
    end
    option gminsteps=10
  end
  option gminsteps=0
  print v(WE) v(RE) v(CE) v(G) v(VWE) i(vam)
  if $closed eq 0
    echo "loops: no operating point with both loops closed at V_cell = $end"
    quit 1
  end

  * Each AC run solves its own operating point, so the awake state is checked
  * again from its response at the lowest frequency: G must follow the cell
  * (WE path awake) and the opened loop must have gain.
  foreach probe 1 2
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
        let good = gain[0] gt 10 and follow[0] gt 1e-3
        if good
          set awake = 1
          break
        end
        option gminsteps=10
      end
      option gminsteps=0
      alter vprobe{$probe} acmag = 0
      alter iprobe{$probe} acmag = 0
      if $awake eq 0
        echo "loops: no awake operating point in AC run $injection of probe $probe at V_cell = $end"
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
        wrdata {$loop}_voltage_{$end}.txt re im far_re far_im
      else
        wrdata {$loop}_current_{$end}.txt i_re i_im
      end
    end
  end
end
.endc
.end
