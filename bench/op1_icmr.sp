OP1 input common-mode range, unity feedback
* SPDX-License-Identifier: Apache-2.0
* Run at ss (3.0 V, 0 C). The output carries the cell current, so the range is
* the common part of three sweeps (no load, sourcing and sinking 1.2 uA), each
* edge being where the offset moves 1 mV from its value at 1.0 V.

Vavdd avdd 0 {avdd}
Vss vss 0 0
Vpd pdsrc 0 0
Rpd pdsrc pd3 10k
Vpdb pdbsrc 0 {avdd}
Rpdb pdbsrc pd3b 10k
Ibias ib 0 0.2u

Vin insrc 0 1.0
Rin insrc inp 1k
Xop inp out out ib pd3 pd3b avdd vss op1
Iload out 0 0
Cload out 0 1p

.control
set low_edge = -1
set high_edge = 10
foreach load 0 1.2u -1.2u
  alter iload dc = $load
  dc vin 0 3.0 0.005
  let error = v(out) - v(inp)
  let middle = error[200]
  let deviation = abs(error - middle)
  meas dc low find v(inp) when deviation=1m fall=1
  meas dc high find v(inp) when deviation=1m rise=last
  echo "load $load: offset $&middle V, range $&low to $&high V"
  if low gt $low_edge
    set low_edge = "$&low"
  end
  if high lt $high_edge
    set high_edge = "$&high"
  end
  let supply = v(avdd)[0]
end

* RE spans V_WE - 0.8 to V_WE + 0.7 V and needs 50 mV more at each end
let icmr_low_v = $low_edge
let icmr_high_v = $high_edge
let ratio_min = (icmr_low_v + 0.85) / supply
let ratio_max = (icmr_high_v - 0.75) / supply
print icmr_low_v icmr_high_v ratio_min ratio_max
.endc
.end
