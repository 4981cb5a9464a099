Cell potential against the command, with and without forced cell current
* SPDX-License-Identifier: Apache-2.0
.include ip/afe.spice
.param ratio = {1/3}

* supplies
Vavdd AVDD 0 {avdd}
Vdvdd DVDD 0 {vdd}

* cell and pin sources
.include bench/cell.inc

* awake: PD low through its driver, so RDY is high at the operating point
Vpd pd_drive 0 0

* V_in = ratio x AVDD - V_cell,cmd, only the first term tracking AVDD
Vratio dac_ref 0 {ratio*avdd}
Vcommand dac_ref vin_drive DC 0

* extra cell current from RE into WE, so all of it passes Rs and op1
* The injection is the 10 Mohm of the cell file with its source on RE, the
* Thevenin form of a current source with 10 Mohm across it.
Vinject inj_drive RE DC 0

Xafe CE RE WE VIN IREF PD CKP CKN AVDD DVDD 0 afe
Cckp CKP 0 42f
Cckn CKN 0 42f

* RDY is held high through 10 kohm. At the operating point seq drives it high
* anyway, so the hold carries no current (checked below), but without it the
* solver often falls back to a short transient in which RDY is still low. Under
* HSPICE compatibility every point is a fresh operating point, so each one is
* also checked for both loops closed and solved again if it is not.
Vhold hold 0 {vdd}
Rhold hold xafe.rdy 10k
Rholdw hold xafe.wen 10k
.nodeset v(xafe.wen)={vdd} v(xafe.rdy)={vdd} v(xafe.en3)={avdd} v(xafe.en3b)=0
+ v(xafe.rdy3)={avdd} v(xafe.rdy3b)=0 v(xafe.g)=0.85 v(WE)={ratio*avdd}
.option itl1=1000 gminsteps=0 rshunt=1e13

.control
save WE RE VIN xafe.vwe xafe.g vam#branch vhold#branch
echo " v-sweep vcell current closed" > vcell_sweep.txt
echo " v-sweep vcell current closed" > vcell_forced.txt

* window sweep with no injected current, then I_cell forced to -1.2 and
* +1.2 uA at both window ends and at zero
* The injection is set from the commanded V_cell: the Randles current through
* Rct and the 10 Mohm source resistance, less the wanted cell current.
foreach run 0 1
  if $run eq 0
    set name = sweep
    set points = ( -0.7 -0.65 -0.6 -0.55 -0.5 -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 )
    set targets = ( 0 )
  else
    set name = forced
    set points = ( -0.7 0 0.8 )
    set targets = ( -1.2u 1.2u )
  end
  foreach command $points
    foreach target $targets
      alter vcommand dc = $command
      if $run eq 0
        set drive = 0
        alter vinject dc = 0
      else
        let inject = $command * (1/650k + 1/10Meg) - $target
        let drive_vector = inject*10Meg
        set drive = $&drive_vector
        alter vinject dc = $drive
        set injected = $&inject
      end
      set closed = 0
      let attempt = 0
      repeat 3
        op
        let good = abs(v(WE) - v(xafe.vwe)) lt 0.02 and abs(v(RE) - v(VIN)) lt 0.02 and v(xafe.g) gt 0.3 and abs(i(vhold)) lt 1n
        if good
          set closed = 1
          break
        end
        option gminsteps=10
        let attempt = attempt + 1
        * ngspice starts each point from the last solution. At ss the point of
        * -0.7 V and +1.2 uA, taken after another point, ends twice with op2's
        * output at VSS, though it closes when solved first, so a point that
        * fails twice is solved once more after a reset of the circuit.
        if attempt eq 2
          reset
          alter vcommand dc = $command
          alter vinject dc = $drive
        end
      end
      option gminsteps=0

      * With mismatch V_cell sits a few mV off its command, so the forced
      * current is trimmed once from the ammeter reading.
      if $run eq 1
        let trimmed = ($injected + i(vam) - ( $target ))*10Meg
        set drive = $&trimmed
        alter vinject dc = $drive
        set closed = 0
        let attempt = 0
        repeat 3
          op
          let good = abs(v(WE) - v(xafe.vwe)) lt 0.02 and abs(v(RE) - v(VIN)) lt 0.02 and v(xafe.g) gt 0.3 and abs(i(vhold)) lt 1n
          if good
            set closed = 1
            break
          end
          option gminsteps=10
          let attempt = attempt + 1
          if attempt eq 2
            reset
            alter vcommand dc = $command
            alter vinject dc = $drive
          end
        end
        option gminsteps=0
      end
      let vcell = v(WE) - v(RE)
      let current = i(vam)
      echo "$command $&vcell $&current $closed" >> vcell_{$name}.txt
    end
  end
end
.endc
.end
