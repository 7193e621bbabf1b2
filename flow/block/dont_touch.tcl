# keep every Wufas instance as drawn
set wufas_cells [get_cells -quiet -filter "ref_name =~ wufas__*" *]
if { [llength $wufas_cells] == 0 } {
  utl::error FLW 9001 "no wufas__* instance in the design"
}
set_dont_touch $wufas_cells
puts "dont_touch on [llength $wufas_cells] Wufas instances"
