# taps and end caps from our own slices
tapcell \
  -distance 14 \
  -tapcell_master wufas__tap \
  -endcap_master wufas__end

# The detailed placer does not hold padding against fixed cells, so an adder
# could land against an end cap and join its CIN or COUT to the CARRY wire.
# A fixed tap on the inner side of every end cap keeps that site free of wires.
proc wufas_end_spacers { } {
  set block [ord::get_db_block]
  set tap [[ord::get_db] findMaster wufas__tap]
  set width [$tap getWidth]

  set ends {}
  set taken {}
  foreach inst [$block getInsts] {
    set box [$inst getBBox]
    lappend taken [list [$box xMin] [$box yMin] [$box xMax]]
    if { [[$inst getMaster] getName] == "wufas__end" } {
      lappend ends $inst
    }
  }

  set added 0
  foreach end $ends {
    set box [$end getBBox]
    set y [$box yMin]

    # inner side: toward the middle of its row
    set row_box ""
    foreach row [$block getRows] {
      set candidate [$row getBBox]
      if { [$candidate yMin] == $y && [$candidate xMin] <= [$box xMin] && [$box xMax] <= [$candidate xMax] } {
        set row_box $candidate
      }
    }
    if { $row_box == "" } {
      utl::error FLW 9002 "end cap [$end getName] sits on no row"
    }
    if { [$box xMin] - [$row_box xMin] < [$row_box xMax] - [$box xMax] } {
      set x [$box xMax]
    } else {
      set x [expr { [$box xMin] - $width }]
    }

    set free 1
    foreach other $taken {
      lassign $other left bottom right
      if { $bottom == $y && $left < $x + $width && $x < $right } {
        set free 0
      }
    }
    if { !$free } {
      continue
    }

    set spacer [odb::dbInst_create $block $tap "[$end getName]_SPACER"]
    $spacer setOrient [$end getOrient]
    $spacer setLocation $x $y
    $spacer setPlacementStatus FIRM
    lappend taken [list $x $y [expr { $x + $width }]]
    incr added
  }
  puts "end cap spacers: $added wufas__tap beside [llength $ends] end caps"
}

wufas_end_spacers
