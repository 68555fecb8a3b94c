read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# every register clocked once and every endpoint constrained
with_output_to_variable problems {
  check_setup -no_clock -multiple_clock -unconstrained_endpoints -loops -generated_clocks
}
if {[string trim $problems] ne ""} {
  puts $problems
  puts "constraints incomplete"
  exit 1
}

report_checks -path_delay max -group_path_count 10 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 10 -fields {slew cap fanout} -digits 3
report_checks -path_delay max -to [get_ports {mn_on mp_on start zcd_en zcd_arm damp}] \
  -group_path_count 6 -format end -digits 3

foreach {name check} {setup_slack max hold_slack min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $check]]
  if {abs($slack) > 1e6} {
    puts "no $check paths"
    exit 1
  }
  puts [format "%s = %.4f" $name $slack]
}

# netlist and delays for Icarus
# Icarus splits instance names at every dot, even an escaped one, so the flattened names
# (core.drain_set$_DFF_PN0_) are made plain before the netlist and the SDF are written.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set name [$inst getName]
  if {[regsub -all {[^A-Za-z0-9_]} $name _ plain]} {
    while {[$block findInst $plain] ne "NULL"} {
      append plain _
    }
    $inst rename $plain
  }
}
write_sdf -divider . -include_typ -digits 4 $::env(FLOW_SDF)

# whole delays for the event-to-switch search, and the pin where en enters the sequencer
if {[info exists ::env(FLOW_DELAY_SDF)]} {
  file copy -force $::env(FLOW_SDF) $::env(FLOW_DELAY_SDF)
  set enable [$block findNet core.en]
  if {$enable eq "NULL"} {
    puts "no net core.en"
    exit 1
  }
  foreach iterm [$enable getITerms] {
    if {[$iterm getIoType] eq "OUTPUT"} {
      puts "enable_source = [[$iterm getInst] getName].[[$iterm getMTerm] getName]"
    }
  }
}

# Icarus reads the typical value of each triple, which the operating condition lines lack,
# and it cannot put a wire delay on a net that is also an output port. Those lines are
# dropped, and the largest wire delay left out is reported.
set port_pins {}
foreach bterm [$block getBTerms] {
  if {[$bterm getIoType] eq "OUTPUT"} {
    dict set port_pins [$bterm getName] 1
    foreach iterm [[$bterm getNet] getITerms] {
      dict set port_pins "[[$iterm getInst] getName].[[$iterm getMTerm] getName]" 1
    }
  }
}
set file [open $::env(FLOW_SDF)]
set lines [split [read $file] "\n"]
close $file
set kept {}
set dropped 0
set longest 0.0
foreach line $lines {
  if {[regexp {^\s*\((VOLTAGE|PROCESS|TEMPERATURE) } $line]} {
    continue
  }
  if {[regexp {^\s*\(INTERCONNECT (\S+) (\S+) (.*)\)$} $line -> from to delays]
      && ([dict exists $port_pins $from] || [dict exists $port_pins $to])} {
    incr dropped
    foreach value [regexp -all -inline {[0-9.]+} $delays] {
      set longest [expr {max($longest, $value)}]
    }
    continue
  }
  lappend kept $line
}
set file [open $::env(FLOW_SDF) w]
puts -nonewline $file [join $kept "\n"]
close $file
puts [format "output port wire delays left out: %d, longest %.4f ns" $dropped $longest]

# fill and tap cells have only supply pins
if {[info exists ::env(FLOW_NETLIST)]} {
  set physical {}
  foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
      set signals 0
      foreach term [$master getMTerms] {
        if {[$term getSigType] ni {POWER GROUND}} {
          incr signals
        }
      }
      if {$signals == 0} {
        lappend physical [$master getName]
      }
    }
  }
  write_verilog -remove_cells $physical $::env(FLOW_NETLIST)
}
