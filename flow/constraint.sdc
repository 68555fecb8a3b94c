current_design harvester_logic

set switches [get_ports {mn_on mp_on start zcd_en zcd_arm damp}]
set trims [get_ports {ton_trim[*] zcd_trim[*]}]

# serial clocks
create_clock -name sclk -period 100 [get_ports sclk]
create_clock -name cs_n -period 100 [get_ports cs_n]

# event clocks
# Each sequencer flip-flop is clocked by one event, and go is the packet start that the
# sequencer decodes from its own state. The 100 ns period only sets the same-event checks.
create_clock -name fire -period 100 [get_ports fire]
create_clock -name done -period 100 [get_ports done]
create_clock -name zero -period 100 [get_ports zero]
create_clock -name go -period 100 \
  [get_pins -of_objects [get_nets core.go] -filter "direction == output"]

# packet counter
# The counter is clocked by the fall of the drain, through a gate of its own.
create_clock -name packets -period 100 \
  [get_pins -of_objects [get_nets counter.drain_live] -filter "direction == output"]

# environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.005 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# serial port
# The master shifts sdi and samples sdo on opposite edges (mode 0), so both have half a period.
set_input_delay -clock sclk -clock_fall -max 10 [get_ports sdi]
set_input_delay -clock sclk -clock_fall -min 0 [get_ports sdi]
set_output_delay -clock sclk -max 10 [get_ports sdo]
set_output_delay -clock sclk -min 0 [get_ports sdo]

# framing crossings
# cs_n moves at least half an sclk period away from the nearest sclk edge, so paths between
# the two are bounded by that half period and have no hold check.
foreach {launch capture} {sclk cs_n cs_n sclk} {
  set_max_delay 50 -ignore_clock_latency -from [get_clocks $launch] -to [get_clocks $capture]
  set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
}

# trims settle within half a period
set_max_delay 50 -to $trims

# enable
# en is asynchronous to the events. Its rise may start a packet at once and its fall only
# stops the next one, so no event clock times it.
set_false_path -from [get_clocks cs_n] -to [get_clocks {fire done zero go}]

# packet count into the sclk domain
# The Gray-coded count moves one bit per packet, and a bound far below the sclk period keeps
# the synchronizer from seeing two steps at once.
set_max_delay 10 -ignore_clock_latency -from [get_clocks packets] -to [get_clocks sclk]
set_false_path -hold -from [get_clocks packets] -to [get_clocks sclk]

# event crossings
# State set by one event is sampled by another. These paths are bounded by 5 ns, inside the
# one-shot's reset time, and have no hold check because the events share no time base.
# Note that fire is free against done, so a fall of fire within this bound of a rise of
# done remains a race.
set events {fire done zero go}
foreach launch $events {
  foreach capture $events {
    if {$launch ne $capture} {
      set_max_delay 5 -ignore_clock_latency -from [get_clocks $launch] -to [get_clocks $capture]
      set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
    }
  }
}

# switch commands
# The switches must follow done and zero within 2 ns, through the event flip-flops and
# through the gates that done drives directly.
set_max_delay 2 -from [get_clocks {done zero}] -to $switches
set_max_delay 2 -from [get_ports {done zero}] -to $switches
