# SPDX-License-Identifier: Apache-2.0
current_design conv

# The rings reach 7.2 MHz at tt and the logic bench drives them up to 25 MHz,
# so both ring clocks are timed at 40 ns. FS runs at 1 to 20 kHz and is given
# the same period, which leaves the decode and the difference ample margin.
set period 40.0

create_clock -name ckp -period $period [get_ports ckp]
create_clock -name ckn -period $period [get_ports ckn]
create_clock -name fs  -period $period [get_ports fs]

# three asynchronous sources
set_clock_groups -asynchronous -group ckp -group ckn

# The Gray words cross into the FS domain. Their bits must reach the capture
# flops within one ring period of each other, so the crossing keeps a data-path
# limit of one period and has no hold check.
set_max_delay $period -from [get_clocks {ckp ckn}] -to [get_clocks fs] -ignore_clock_latency
set_false_path -hold -from [get_clocks {ckp ckn}] -to [get_clocks fs]

# PD is asynchronous and released through each domain's own synchronizer
set_false_path -from [get_ports pd]

# pins
set_input_transition 0.5 [get_ports {ckp ckn fs pd}]
set_load 0.02 [all_outputs]
set_output_delay [expr {0.25 * $period}] -clock fs [all_outputs]

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
