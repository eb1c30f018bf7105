# Nitrow front end constraints

# Pin timing
set period 7.5
set high 4.5
set input_setup 2.8
set input_hold 0.6
set output_lead 1.0

# CLK fall to IDLE rise after a write and CLK rise to IDLE fall, late at
# ss and early at ff, with the IDLE edge at ss (20 % to 80 %)
set idle_rise_late 0.549
set idle_rise_early 0.268
set idle_fall_late 0.898
set idle_fall_early 0.404
set idle_transition 0.184

create_clock -name CLK -period $period -waveform [list 0 $high] [get_ports CLK]

# IDLE is a clock, not an input delay, because OpenSTA carries no data
# arrival from a latch enable to Q. Its source latency is the measured delay
# from CLK, so each latch opens on the later of CLK and IDLE.
create_clock -name idle -period $period -waveform [list $high $period] [get_ports IDLE]
set_clock_latency -source -rise -late $idle_rise_late [get_clocks idle]
set_clock_latency -source -rise -early $idle_rise_early [get_clocks idle]
set_clock_latency -source -fall -late $idle_fall_late [get_clocks idle]
set_clock_latency -source -fall -early $idle_fall_early [get_clocks idle]

# WE at the pin also opens the data latches. Its clock rises at the setup
# limit and falls at the hold limit, the latest and earliest that WE may move.
create_clock -name write_enable -period $period \
  -waveform [list [expr {$period - $input_setup}] [expr {$period + $input_hold}]] [get_ports WE]

# CLK closes every latch before IDLE or WE can, so the later closing edges
# of those two clocks carry no hold check. An input launched at a CLK rise
# meets the data latches in the WE window that closes after the next rise.
set_false_path -hold -to [get_clocks {idle write_enable}]
set_multicycle_path -setup 2 -from [get_clocks CLK] -to [get_clocks write_enable]

set inputs [get_ports {EN WE A[*] D[*]}]
set outputs [get_ports {EN_L WE_L A_L[*] D_L[*]}]

# Pin edges and core loads
set_input_transition 0.06 [get_ports {CLK EN WE A[*] D[*]}]
set_input_transition $idle_transition [get_ports IDLE]
set_load 0.02 $outputs

# A_L0 selects the column in all eight muxes
set_load 0.09 [get_ports {A_L[0]}]

# Setup and hold at the pins
set_input_delay -clock CLK -max [expr {$period - $input_setup}] $inputs
set_input_delay -clock CLK -min $input_hold $inputs

# Core inputs
set_output_delay -clock CLK -max $output_lead $outputs
set_output_delay -clock CLK -min 0 $outputs
