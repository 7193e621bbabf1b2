# OpenSTA on the routed block at one corner: the worst path of each adder and
# its carry path, in the form that python3 -m wufas.blocktiming reads
foreach variable {RESULTS SDC KIT_LIB WUFAS_LIB REPORT} {
  if { ![info exists ::env($variable)] } {
    error "timing.tcl: $variable is not set"
  }
}

read_liberty $::env(KIT_LIB)
read_liberty $::env(WUFAS_LIB)
read_verilog $::env(RESULTS)/6_final.v
link_design wufas_block
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

proc registers { prefix names } {
  lmap name $names { string cat $prefix _ $name }
}

# launching and capturing registers of each path
set operands {a0 a1 a2 a3 b0 b1 b2 b3 ci}
set results {s0 s1 s2 s3 co}
set paths [list \
  "fa28 longest" [registers reg $operands] [registers reg $results] \
  "fa28 carry" reg_ci reg_co \
  "fa13 longest" [registers reg13 $operands] [registers reg13 $results] \
  "fa13 carry" reg13_ci reg13_co \
  "ha longest" [registers regh {a0 a1 b0 b1}] [registers regh {s0 s1 co0 co1}]]

report_parasitic_annotation -report_unannotated > $::env(REPORT)
set count 0
foreach {name launch capture} $paths {
  set from [get_pins [lmap cell $launch { string cat $cell /CLK }]]
  set to [get_pins [lmap cell $capture { string cat $cell /D }]]
  if { [llength $from] != [llength $launch] || [llength $to] != [llength $capture] } {
    error "timing.tcl: a register of $name is missing from the netlist"
  }
  set report [open $::env(REPORT) a]
  puts $report "path: $name"
  close $report
  report_checks -from $from -to $to -path_delay max -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 4 >> $::env(REPORT)
  incr count
}
set report [open $::env(REPORT) a]
puts $report "end: $count paths"
close $report
