# one site on both sides of every master with a signal wire on its left or right edge
proc wufas_edge_masters { } {
  set found {}
  foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
      set width [$master getWidth]
      foreach term [$master getMTerms] {
        if { [$term getSigType] in {POWER GROUND} } {
          continue
        }
        foreach pin [$term getMPins] {
          foreach shape [$pin getGeometry] {
            set layer [$shape getTechLayer]
            if { $layer == "NULL" || [$layer getType] != "ROUTING" } {
              continue
            }
            if { [$shape xMin] <= 0 || [$shape xMax] >= $width } {
              lappend found [$master getName]
            }
          }
        }
      }
    }
  }
  return [lsort -unique $found]
}

set wufas_edged [wufas_edge_masters]
if { [llength $wufas_edged] > 0 } {
  set_placement_padding -masters $wufas_edged -left 1 -right 1
}
puts "placement padding of one site on: $wufas_edged"
