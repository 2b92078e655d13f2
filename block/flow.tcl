# HELPERS

proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

proc um {dbu} {
  return [expr {double($dbu) / [[ord::get_db_block] getDbUnitsPerMicron]}]
}

proc snap {value pitch} {
  return [expr {ceil($value / $pitch - 1e-9) * $pitch}]
}

proc master_width {name} {
  set master [[ord::get_db] findMaster $name]
  if {$master eq "NULL"} {
    error "no LEF master $name"
  }
  return [um [$master getWidth]]
}

proc area_of {insts} {
  set area 0.0
  foreach inst $insts {
    set master [$inst getMaster]
    set area [expr {$area + [um [$master getWidth]] * [um [$master getHeight]]}]
  }
  return $area
}

# Slots that place_pins finds on the top and bottom edges for pins of a vertical layer, two tracks
# apart by its default or the given tracks apart. It keeps 1 um clear at each corner, rounded up to
# whole slots at its default but to whole tracks at a given spacing, so its default holds one slot
# fewer on each edge than an explicit two tracks. tests/test_pin_slots.py holds them to PPL-0001.
proc edge_slots {layer spacing} {
  set block [ord::get_db_block]
  set die [$block getDieArea]
  set half [expr {([$layer getWidth] + 1) / 2}]
  set grid [[$block findTrackGrid $layer] getGridX]
  set pitch [expr {[lindex $grid 1] - [lindex $grid 0]}]
  set tracks 0
  foreach x $grid {
    if {$x - $half >= [$die xMin] && $x + $half <= [$die xMax]} {
      incr tracks
    }
  }
  set corner [expr {min(15 * $pitch, [$block getDbUnitsPerMicron])}]
  if {$spacing eq "default"} {
    set step 2
    set clear [expr {$step * int(ceil(double($corner) / ($step * $pitch)))}]
  } else {
    set step $spacing
    set clear [expr {int(ceil(double($corner) / $pitch))}]
  }
  return [expr {2 * max(0, ($tracks - 1 - 2 * $clear) / $step + 1)}]
}

# Spacing in um from which the OpenRCX rules hold no coupling between two wires of Metal n: the
# last row of each of its OVER, UNDER and OVERUNDER tables, whose coupling must be 0.
proc coupling_reach {rules n} {
  set file [open $rules]
  set lines [split [read $file] "\n"]
  close $file
  set reach ""
  set inside 0
  set last {}
  foreach line $lines {
    if {[regexp {^Metal (\d+) (\w+)} $line -> layer kind]} {
      set inside [expr {$layer == $n && $kind in {OVER UNDER OVERUNDER}}]
    } elseif {[regexp {^END DIST} $line]} {
      if {$inside} {
        if {[llength $last] != 4 || ![string is double -strict [lindex $last 1]]} {
          error "$rules: Metal $n table ends without a row of four numbers"
        }
        if {[lindex $last 1] != 0} {
          error "$rules: Metal $n coupling at [lindex $last 0] um, the last spacing of its table, is not 0"
        }
        set reach [expr {$reach eq "" ? [lindex $last 0] : max($reach, [lindex $last 0])}]
      }
      set last {}
    } elseif {[regexp {^[0-9.]} $line]} {
      set last [regexp -all -inline {\S+} $line]
    }
  }
  if {$reach eq ""} {
    error "$rules: no coupling table of Metal $n"
  }
  return $reach
}

# Pins of an instance on signal nets.
proc signal_iterms {inst} {
  set iterms {}
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if {$net ne "NULL" && [$net getSigType] ni {POWER GROUND}} {
      lappend iterms $iterm
    }
  }
  return $iterms
}

# Ports of the block, supplies left out.
proc signal_ports {} {
  set ports {}
  foreach bterm [[ord::get_db_block] getBTerms] {
    if {[$bterm getSigType] ni {POWER GROUND}} {
      lappend ports $bterm
    }
  }
  return $ports
}

# Groups per span when the widths fill the spans in order, as many as fit; spans left empty at
# the end are not counted.
proc fill_spans {widths spans} {
  set counts {}
  set next 0
  foreach span $spans {
    if {$next == [llength $widths]} {
      break
    }
    lassign $span low high
    set room [expr {$high - $low}]
    set count 0
    while {$next < [llength $widths] && [lindex $widths $next] <= $room} {
      set room [expr {$room - [lindex $widths $next]}]
      incr count
      incr next
    }
    lappend counts $count
  }
  while {[llength $counts] > 0 && [lindex $counts end] == 0} {
    set counts [lrange $counts 0 end-1]
  }
  return $counts
}

# Free spans of a row between the fixed cells, left to right.
proc free_spans {row fixed} {
  set box [$row getBBox]
  set blocked {}
  foreach shape $fixed {
    if {[$shape yMin] < [$box yMax] && [$shape yMax] > [$box yMin]} {
      lappend blocked [list [$shape xMin] [$shape xMax]]
    }
  }
  set spans {}
  set reach [$box xMin]
  foreach span [lsort -integer -index 0 $blocked] {
    lassign $span low high
    if {$low > $reach} {
      lappend spans [list $reach $low]
    }
    set reach [expr {max($reach, $high)}]
  }
  if {[$box xMax] > $reach} {
    lappend spans [list $reach [$box xMax]]
  }
  return $spans
}

# Places the groups of instances side by side, in order, and holds them FIRM so that global and
# detailed placement leave them be. They fill the fewest rows from the top, with the fewest breaks
# at fixed cells, a break falling only between two groups. The chain's rows are one row apart, so
# that the pins' ways out of one chain row do not run into the next. Data runs rightwards in the
# first row and turns at each row's end, so that the next row runs leftwards. Each span is filled
# up to the fixed cell at its far end and the chain's last span starts at its near end, so each
# break costs one fixed cell's width. Returns the instances.
proc place_chain {groups} {
  set block [ord::get_db_block]
  set chain {}
  set widths {}
  foreach group $groups {
    set width 0
    foreach name $group {
      set inst [$block findInst $name]
      if {$inst eq "NULL"} {
        error "no instance $name for the chain"
      }
      lappend chain $inst
      incr width [[$inst getMaster] getWidth]
    }
    lappend widths $width
  }
  set fixed {}
  foreach inst [$block getInsts] {
    if {[$inst isFixed]} {
      lappend fixed [$inst getBBox]
    }
  }
  set rows [lmap entry [lsort -integer -decreasing -index 0 [lmap row [$block getRows] {list [[$row getBBox] yMin] $row}]] {
    lindex $entry 1
  }]

  # from each row down, every other row taking as many groups as it holds
  set best {}
  set best_cost {}
  for {set top 0} {$top < [llength $rows]} {incr top} {
    set plan {}
    set next 0
    set used 0
    for {set index $top} {$index < [llength $rows] && $next < [llength $groups]} {incr index 2} {
      set spans [free_spans [lindex $rows $index] $fixed]
      set forward [expr {($index - $top) % 4 == 0}]
      if {!$forward} {
        set spans [lreverse $spans]
      }
      set rest [lrange $widths $next end]
      set fill {}
      for {set first 0} {$first < [llength $spans]} {incr first} {
        set counts [fill_spans $rest [lrange $spans $first end]]
        set placed [tcl::mathop::+ 0 {*}$counts]
        if {$placed > 0 && ($fill eq "" || $placed > [lindex $fill 0] || \
            ($placed == [lindex $fill 0] && [llength $counts] < [llength [lindex $fill 2]]))} {
          set fill [list $placed [lrange $spans $first [expr {$first + [llength $counts] - 1}]] $counts]
        }
      }
      if {$fill eq ""} {
        break
      }
      lassign $fill placed spans counts
      lappend plan [list [lindex $rows $index] $forward $spans $counts]
      incr next $placed
      incr used [llength $counts]
    }
    set cost [list [llength $plan] $used]
    if {$next == [llength $groups] && ($best eq "" || [lindex $cost 0] < [lindex $best_cost 0] || \
        ([lindex $cost 0] == [lindex $best_cost 0] && [lindex $cost 1] < [lindex $best_cost 1]))} {
      set best $plan
      set best_cost $cost
    }
  }
  if {$best eq ""} {
    error "no rows hold a chain of [llength $groups] groups"
  }

  # spans filled in order, the chain's last one from its near end
  set next 0
  foreach entry $best {
    lassign $entry row forward spans counts
    set y [[$row getBBox] yMin]
    foreach span $spans count $counts {
      lassign $span low high
      set members [lrange $groups $next [expr {$next + $count - 1}]]
      set filled [tcl::mathop::+ 0 {*}[lrange $widths $next [expr {$next + $count - 1}]]]
      set last [expr {$next + $count == [llength $groups]}]
      if {$forward} {
        set x [expr {$last ? $low : $high - $filled}]
      } else {
        set x [expr {$last ? $high - $filled : $low}]
        set members [lreverse $members]
      }
      foreach group $members {
        foreach name $group {
          set inst [$block findInst $name]
          $inst setOrient [$row getOrient]
          $inst setLocation $x $y
          $inst setPlacementStatus FIRM
          set x [expr {$x + [[$inst getMaster] getWidth]}]
        }
      }
      incr next $count
    }
  }
  return $chain
}

# Mirrors an instance about its vertical axis in its own place.
proc mirror {inst} {
  set mirrored [dict create R0 MY MX R180 MY R0 R180 MX]
  set status [$inst getPlacementStatus]
  $inst setPlacementStatus PLACED
  set box [$inst getBBox]
  set x [$box xMin]
  set y [$box yMin]
  $inst setOrient [dict get $mirrored [$inst getOrient]]
  set moved [$inst getBBox]
  lassign [$inst getLocation] location_x location_y
  $inst setLocation [expr {$location_x + $x - [$moved xMin]}] [expr {$location_y + $y - [$moved yMin]}]
  $inst setPlacementStatus $status
}

# Drivers and loads of a net, as {driver iterms} {load iterms}.
proc net_ends {name} {
  set net [[ord::get_db_block] findNet $name]
  if {$net eq "NULL"} {
    error "no net $name"
  }
  set drivers {}
  set loads {}
  foreach iterm [$net getITerms] {
    if {[$iterm getIoType] eq "OUTPUT"} {
      lappend drivers $iterm
    } else {
      lappend loads $iterm
    }
  }
  return [list $drivers $loads]
}

# Mirrors each driver of the nets whose load lies on its left, so that its output pin faces
# the load.
proc face_loads {nets} {
  foreach name $nets {
    lassign [net_ends $name] drivers loads
    if {[llength $drivers] != 1 || [llength $loads] == 0} {
      continue
    }
    set driver [lindex $drivers 0]
    set box [[$driver getInst] getBBox]
    if {[tcl::mathfunc::max {*}[lmap load $loads {[[$load getInst] getBBox] xMax}]] <= [$box xMin]} {
      mirror [$driver getInst]
    }
  }
}

# Mirrors each driver of the nets whose output pin lies in the half of the cell away from the
# middle of its loads.
proc face_pins {nets} {
  foreach name $nets {
    lassign [net_ends $name] drivers loads
    if {[llength $drivers] != 1 || [llength $loads] == 0} {
      continue
    }
    set driver [lindex $drivers 0]
    set box [[$driver getInst] getBBox]
    set centre [expr {([$box xMin] + [$box xMax]) / 2.0}]
    set pin_box [$driver getBBox]
    set pin [expr {([$pin_box xMin] + [$pin_box xMax]) / 2.0}]
    set middle [expr {[tcl::mathop::+ {*}[lmap load $loads {
      set load_box [[$load getInst] getBBox]
      expr {([$load_box xMin] + [$load_box xMax]) / 2.0}
    }]] / [llength $loads]}]
    if {($pin - $centre) * ($middle - $centre) < 0} {
      mirror [$driver getInst]
    }
  }
}

# Box around the instances of each row, in database units.
proc chain_boxes {chain} {
  set rows [dict create]
  foreach inst $chain {
    dict lappend rows [[$inst getBBox] yMin] [$inst getBBox]
  }
  set boxes {}
  dict for {y row} $rows {
    lappend boxes [list [tcl::mathfunc::min {*}[lmap box $row {$box xMin}]] [tcl::mathfunc::min {*}[lmap box $row {$box yMin}]] \
      [tcl::mathfunc::max {*}[lmap box $row {$box xMax}]] [tcl::mathfunc::max {*}[lmap box $row {$box yMax}]]]
  }
  return $boxes
}

proc pin_name {iterm} {
  return "[[$iterm getInst] getName]:[[$iterm getMTerm] getName]"
}

# Half the long side of the smallest Metal2 pad of a via from Metal1, in database units: the pad
# that the router sets on a pin unless a wire needs more area.
proc via_pad {layer} {
  set pad ""
  foreach via [[ord::get_db_tech] getVias] {
    set boxes [$via getBoxes]
    if {"Metal1" ni [lmap box $boxes {[$box getTechLayer] getName}]} {
      continue
    }
    foreach box $boxes {
      if {[$box getTechLayer] eq $layer} {
        set long [expr {max(-[$box xMin], [$box xMax], -[$box yMin], [$box yMax])}]
        if {$pad eq "" || $long < $pad} {
          set pad $long
        }
      }
    }
  }
  if {$pad eq ""} {
    error "no via from Metal1 to [$layer getName]"
  }
  return $pad
}

# Half sizes {x y} of the Metal1 pads of the vias from Metal1 to the layer.
proc pin_pads {layer} {
  set pads {}
  foreach via [[ord::get_db_tech] getVias] {
    set boxes [$via getBoxes]
    if {[$layer getName] ni [lmap box $boxes {[$box getTechLayer] getName}]} {
      continue
    }
    foreach box $boxes {
      if {[[$box getTechLayer] getName] eq "Metal1"} {
        set pad [list [expr {([$box xMax] - [$box xMin]) / 2}] [expr {([$box yMax] - [$box yMin]) / 2}]]
        if {$pad ni $pads} {
          lappend pads $pad
        }
      }
    }
  }
  return $pads
}

# Metal1 shapes of a pin in the block, each {x0 y0 x1 y1}.
proc pin_shapes {iterm} {
  set inst [$iterm getInst]
  set master [$inst getMaster]
  set box [$inst getBBox]
  set width [$master getWidth]
  set height [$master getHeight]
  set mirror_x [expr {[$inst getOrient] in {MY R180}}]
  set mirror_y [expr {[$inst getOrient] in {MX R180}}]
  set shapes {}
  foreach mpin [[$iterm getMTerm] getMPins] {
    foreach shape [$mpin getGeometry] {
      if {[[$shape getTechLayer] getName] ne "Metal1"} {
        continue
      }
      set x0 [expr {$mirror_x ? $width - [$shape xMax] : [$shape xMin]}]
      set x1 [expr {$mirror_x ? $width - [$shape xMin] : [$shape xMax]}]
      set y0 [expr {$mirror_y ? $height - [$shape yMax] : [$shape yMin]}]
      set y1 [expr {$mirror_y ? $height - [$shape yMin] : [$shape yMax]}]
      lappend shapes [list [expr {[$box xMin] + $x0}] [expr {[$box yMin] + $y0}] [expr {[$box xMin] + $x1}] [expr {[$box yMin] + $y1}]]
    }
  }
  return $shapes
}

# A pin as {name x0 x1 tracks}: its width and the indices of the Metal2 tracks on which a via pad
# fits inside one of its shapes, where the router's pin access sets its vias.
proc pin_access {iterm tracks pads} {
  set shapes [pin_shapes $iterm]
  if {[llength $shapes] == 0} {
    error "[pin_name $iterm] has no Metal1 shape"
  }
  set found {}
  set index 0
  foreach y $tracks {
    set fits 0
    foreach shape $shapes {
      lassign $shape x0 y0 x1 y1
      foreach pad $pads {
        lassign $pad half_x half_y
        if {$y - $half_y >= $y0 && $y + $half_y <= $y1 && $x1 - $x0 >= 2 * $half_x} {
          set fits 1
        }
      }
    }
    if {$fits} {
      lappend found $index
    }
    incr index
  }
  if {[llength $found] == 0} {
    error "no Metal2 track of [pin_name $iterm] holds a via"
  }
  return [dict create name [pin_name $iterm] tracks $found \
    x0 [tcl::mathfunc::min {*}[lmap shape $shapes {lindex $shape 0}]] \
    x1 [tcl::mathfunc::max {*}[lmap shape $shapes {lindex $shape 2}]]]
}

# Pieces of a hop's route along a given track, each {x0 x1 low high} in database units and track
# indices: the run from pin to pin, and over each pin the tracks between the run and its vias.
proc hop_pieces {hop track} {
  set pieces [list [list [dict get $hop x0] [dict get $hop x1] $track $track]]
  foreach end {driver load} {
    set pin [dict get $hop $end]
    set tracks [concat [dict get $pin tracks] $track]
    lappend pieces [list [dict get $pin x0] [dict get $pin x1] [tcl::mathfunc::min {*}$tracks] [tcl::mathfunc::max {*}$tracks]]
  }
  return $pieces
}

proc spans_meet {x0 x1 other0 other1} {
  return [expr {$x0 < $other1 && $other0 < $x1}]
}

# Tracks between two pieces that share some x, or nothing when they share none.
proc piece_gap {first second} {
  lassign $first x0 x1 low high
  lassign $second other0 other1 other_low other_high
  if {![spans_meet $x0 $x1 $other0 $other1]} {
    return {}
  }
  return [expr {max(0, $low - $other_high, $other_low - $high)}]
}

# Pieces of the routes that lie over some of a pin's width.
proc covering {routes pin} {
  set found {}
  foreach piece [concat {*}$routes] {
    if {[spans_meet {*}[lrange $piece 0 1] [dict get $pin x0] [dict get $pin x1]]} {
      lappend found $piece
    }
  }
  return $found
}

# The way out of a pin under corridors, up or down, or nothing: each of its via tracks lies two
# tracks or more from every corridor, and Metal2 leaves the row from them without crossing one,
# towards the nearer row edge where both ways are free.
proc pin_escape {pin pieces centre} {
  set tracks [dict get $pin tracks]
  set low [tcl::mathfunc::min {*}$tracks]
  set high [tcl::mathfunc::max {*}$tracks]
  set up 1
  set down 1
  foreach piece $pieces {
    lassign $piece x0 x1 piece_low piece_high
    if {max($piece_low - $high, $low - $piece_high) < 2} {
      return {}
    }
    if {$piece_high > $high} {
      set up 0
    }
    if {$piece_low < $low} {
      set down 0
    }
  }
  if {$up && $down} {
    return [expr {$low + $high < 2 * $centre ? "down" : "up"}]
  }
  return [expr {$up ? "up" : $down ? "down" : ""}]
}

# Rectangles {x0 y0 x1 y1} of the boxes less the hole.
proc subtract {boxes hole} {
  lassign $hole hole_x0 hole_y0 hole_x1 hole_y1
  set left {}
  foreach box $boxes {
    lassign $box x0 y0 x1 y1
    if {$hole_x0 >= $x1 || $hole_x1 <= $x0 || $hole_y0 >= $y1 || $hole_y1 <= $y0} {
      lappend left $box
      continue
    }
    if {$hole_y0 > $y0} {
      lappend left [list $x0 $y0 $x1 $hole_y0]
    }
    if {$hole_y1 < $y1} {
      lappend left [list $x0 $hole_y1 $x1 $y1]
    }
    set low [expr {max($y0, $hole_y0)}]
    set high [expr {min($y1, $hole_y1)}]
    if {$hole_x0 > $x0} {
      lappend left [list $x0 $low $hole_x0 $high]
    }
    if {$hole_x1 < $x1} {
      lappend left [list $hole_x1 $low $x1 $high]
    }
  }
  return $left
}

# Cost of one track for each hop of a cluster: {tracks jogged, least tracks between two hops that
# share some x, negated, tracks away from the load pins' middles}, or nothing when two hops come
# within one track of each other or some other pin is shut in.
proc corridor_cost {hops choices pins centre} {
  set routes [lmap hop $hops track $choices {hop_pieces $hop $track}]
  set least 1000
  for {set first 0} {$first < [llength $routes]} {incr first} {
    for {set second [expr {$first + 1}]} {$second < [llength $routes]} {incr second} {
      foreach piece [lindex $routes $first] {
        foreach other [lindex $routes $second] {
          set gap [piece_gap $piece $other]
          if {$gap ne ""} {
            set least [expr {min($least, $gap)}]
          }
        }
      }
    }
  }
  if {$least < 2} {
    return {}
  }
  foreach pin $pins {
    if {[pin_escape $pin [covering $routes $pin] $centre] eq ""} {
      return {}
    }
  }
  set jogged 0
  set offset 0.0
  foreach hop $hops route $routes track $choices {
    foreach piece [lrange $route 1 end] {
      incr jogged [expr {[lindex $piece 3] - [lindex $piece 2]}]
    }
    set offset [expr {$offset + abs($track - [dict get $hop middle])}]
  }
  return [list $jogged [expr {-$least}] $offset]
}

proc cheaper {cost best} {
  if {[llength $cost] == 0} {
    return 0
  }
  if {[llength $best] == 0} {
    return 1
  }
  foreach value $cost other $best {
    if {$value != $other} {
      return [expr {$value < $other}]
    }
  }
  return 0
}

# Metal2 guards that give each QN hop, from its driver pin to its load pin, a corridor of its own.
# A hop runs along one track of the row and, over each pin, climbs or drops to the tracks where
# the router may set the pin's via. Hops that share some x keep a free track between them, as
# many as their pins allow, and every other pin under a hop keeps its vias two tracks from the
# corridors and a way out of the row. Metal2 over each cluster of hops is closed but for the
# corridors and those ways out. Returns the obstructions.
proc guard_hops {nets} {
  set block [ord::get_db_block]
  set layer [[ord::get_db_tech] findLayer Metal2]
  set half [expr {[$layer getWidth] / 2}]
  set tracks [[$block findTrackGrid $layer] getGridY]
  set pitch [expr {[lindex $tracks 1] - [lindex $tracks 0]}]
  set pads [pin_pads $layer]
  # An opening reaches one spacing beyond the via pads that may stand on its tracks, and a wire on
  # the next track is shut out.
  set clearance [expr {[via_pad $layer] + [$layer getSpacing]}]
  if {$clearance >= $pitch} {
    error "a Metal2 via pad with its spacing reaches the next track"
  }
  # A corridor lies a track or more inside its row, so Metal2 beyond the row edge is closed up to
  # the last track nearer than the reach to a corridor on the row's edge track.
  set reach [expr {(int(ceil(round($::qn_coupling_reach * [$block getDbUnitsPerMicron]) / double($pitch))) - 2) * $pitch + $half}]

  # hops from the netlist
  set hops {}
  foreach name $nets {
    lassign [net_ends $name] drivers loads
    set net [$block findNet $name]
    if {[llength $drivers] != 1 || [llength $loads] != 1 || [llength [$net getBTerms]] > 0} {
      error "QN net $name is not one driver and one load pin"
    }
    set row [[[lindex $drivers 0] getInst] getBBox]
    if {[[[[lindex $loads 0] getInst] getBBox] yMin] != [$row yMin]} {
      error "QN net $name leaves its row"
    }
    set driver [pin_access [lindex $drivers 0] $tracks $pads]
    set load [pin_access [lindex $loads 0] $tracks $pads]
    # tracks inside the row, up to three beyond the pins' vias
    set ends [concat [dict get $driver tracks] [dict get $load tracks]]
    set choices {}
    set index 0
    foreach y $tracks {
      if {$y > [$row yMin] && $y < [$row yMax] && $index >= [tcl::mathfunc::min {*}$ends] - 3 && \
          $index <= [tcl::mathfunc::max {*}$ends] + 3} {
        lappend choices $index
      }
      incr index
    }
    set middle [expr {([tcl::mathfunc::min {*}[dict get $load tracks]] + [tcl::mathfunc::max {*}[dict get $load tracks]]) / 2.0}]
    lappend hops [dict create net $name driver $driver load $load \
      x0 [expr {min([dict get $driver x0], [dict get $load x0])}] x1 [expr {max([dict get $driver x1], [dict get $load x1])}] \
      y0 [$row yMin] y1 [$row yMax] choices $choices middle $middle]
  }

  # hops whose closed boxes would meet, row by row from the left
  set margin [expr {$clearance + $half}]
  set clusters {}
  set cluster {}
  foreach hop [lsort -command {apply {{a b} {
    expr {[dict get $a y0] != [dict get $b y0] ? [dict get $a y0] - [dict get $b y0] : [dict get $a x0] - [dict get $b x0]}
  }}} $hops] {
    if {[llength $cluster] > 0 && ([dict get $hop y0] != [dict get [lindex $cluster end] y0] || \
        [dict get $hop x0] - [tcl::mathfunc::max {*}[lmap other $cluster {dict get $other x1}]] > 2 * $margin)} {
      lappend clusters $cluster
      set cluster {}
    }
    lappend cluster $hop
  }
  if {[llength $cluster] > 0} {
    lappend clusters $cluster
  }

  set guards {}
  foreach cluster $clusters {
    set from [expr {[tcl::mathfunc::min {*}[lmap hop $cluster {dict get $hop x0}]] - $margin}]
    set to [expr {[tcl::mathfunc::max {*}[lmap hop $cluster {dict get $hop x1}]] + $margin}]
    set y0 [dict get [lindex $cluster 0] y0]
    set y1 [dict get [lindex $cluster 0] y1]
    set centre [expr {(($y0 + $y1) / 2.0 - [lindex $tracks 0]) / $pitch}]
    set own [concat {*}[lmap hop $cluster {list [dict get $hop driver name] [dict get $hop load name]}]]

    # other signal pins under the closed box
    set pins {}
    foreach inst [$block getInsts] {
      set box [$inst getBBox]
      if {[$box yMin] != $y0 || [$box xMax] <= $from || [$box xMin] >= $to} {
        continue
      }
      foreach iterm [signal_iterms $inst] {
        if {[pin_name $iterm] in $own} {
          continue
        }
        set pin_box [$iterm getBBox]
        if {[$pin_box xMax] > $from && [$pin_box xMin] < $to} {
          lappend pins [pin_access $iterm $tracks $pads]
        }
      }
    }

    # every track for each hop, the cheapest kept
    set count [tcl::mathop::* 1 {*}[lmap hop $cluster {llength [dict get $hop choices]}]]
    if {$count > 100000} {
      error "QN nets [join [lmap hop $cluster {dict get $hop net}]] share too much width for a search of their $count choices"
    }
    set best {}
    set best_cost {}
    set choices [lmap hop $cluster {lindex [dict get $hop choices] 0}]
    set place [lrepeat [llength $cluster] 0]
    while 1 {
      set cost [corridor_cost $cluster $choices $pins $centre]
      if {[cheaper $cost $best_cost]} {
        set best $choices
        set best_cost $cost
      }
      set digit 0
      while {$digit < [llength $cluster]} {
        set options [dict get [lindex $cluster $digit] choices]
        lset place $digit [expr {[lindex $place $digit] + 1}]
        if {[lindex $place $digit] < [llength $options]} {
          lset choices $digit [lindex $options [lindex $place $digit]]
          break
        }
        lset place $digit 0
        lset choices $digit [lindex $options 0]
        incr digit
      }
      if {$digit == [llength $cluster]} {
        break
      }
    }
    if {[llength $best] == 0} {
      error "no Metal2 corridors for QN nets [join [lmap hop $cluster {dict get $hop net}]] that keep them apart\
        and leave [join [lmap pin $pins {dict get $pin name}]] a way out"
    }

    # openings: the corridors and each other pin's way out
    set opening {}
    set report {}
    set routes [lmap hop $cluster track $best {hop_pieces $hop $track}]
    foreach hop $cluster track $best route $routes {
      foreach piece $route {
        lassign $piece x0 x1 low high
        lappend opening [list [expr {$x0 - $clearance}] [expr {[lindex $tracks $low] - $clearance}] \
          [expr {$x1 + $clearance}] [expr {[lindex $tracks $high] + $clearance}]]
      }
      lappend report [format "%s on y = %.2f um" [dict get $hop net] [um [lindex $tracks $track]]]
    }
    # each way out runs on through the closed Metal2 beside the row
    set ways {}
    foreach pin $pins {
      set way [pin_escape $pin [covering $routes $pin] $centre]
      set low [lindex $tracks [tcl::mathfunc::min {*}[dict get $pin tracks]]]
      set high [lindex $tracks [tcl::mathfunc::max {*}[dict get $pin tracks]]]
      lappend ways [list [expr {[dict get $pin x0] - $clearance}] [expr {$way eq "up" ? $low - $clearance : $y0 - $reach}] \
        [expr {[dict get $pin x1] + $clearance}] [expr {$way eq "up" ? $y1 + $reach : $high + $clearance}]]
      lappend report "[dict get $pin name] $way"
    }
    lappend opening {*}$ways
    set closed [list [list $from $y0 $to $y1]]
    foreach hole $opening {
      set closed [subtract $closed $hole]
    }
    foreach box $closed {
      lappend guards [odb::dbObstruction_create $block $layer {*}$box]
    }

    # Metal2 of the rows on either side, within reach of the corridors, is closed but for the
    # columns of those rows' pins, from the via tracks nearest the register away from it.
    set core [$block getCoreArea]
    set beside [list [list $from [expr {max([$core yMin], $y0 - $reach)}] $to $y0] \
      [list $from $y1 $to [expr {min([$core yMax], $y1 + $reach)}]]]
    foreach way $ways {
      set beside [subtract $beside $way]
    }
    foreach inst [$block getInsts] {
      set box [$inst getBBox]
      if {[$box yMin] == $y0 || [$box yMax] <= $y0 - $reach || [$box yMin] >= $y1 + $reach || \
          [$box xMax] <= $from || [$box xMin] >= $to} {
        continue
      }
      foreach iterm [signal_iterms $inst] {
        set pin [pin_access $iterm $tracks $pads]
        set x0 [expr {[dict get $pin x0] - $clearance}]
        set x1 [expr {[dict get $pin x1] + $clearance}]
        if {[$box yMin] >= $y1} {
          set low [lindex $tracks [tcl::mathfunc::min {*}[dict get $pin tracks]]]
          set beside [subtract $beside [list $x0 [expr {$low - $clearance}] $x1 [$box yMax]]]
        } else {
          set high [lindex $tracks [tcl::mathfunc::max {*}[dict get $pin tracks]]]
          set beside [subtract $beside [list $x0 [$box yMin] $x1 [expr {$high + $clearance}]]]
        }
      }
    }
    foreach box $beside {
      lassign $box x0 low x1 high
      if {$high > $low} {
        lappend guards [odb::dbObstruction_create $block $layer {*}$box]
      }
    }
    puts "register: [join $report {, }]"
  }
  return $guards
}

# SETTINGS

if {![info exists ::env(BLOCK_DIR)]} {
  error "BLOCK_DIR must name the block's folder, which holds the settings.tcl of block/netlist.py"
}
set block_dir $::env(BLOCK_DIR)
source $block_dir/settings.tcl
set tech_lef [setting TECH_LEF $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef]
set num_cores [setting NUM_CORES 4]
set utilisation [setting BLOCK_UTILISATION 0.5]
set stop [setting BLOCK_STOP ""]
if {$stop ni {"" pins}} {
  error "BLOCK_STOP must be pins or empty, not $stop"
}
set site KobiasSite
set track_pitch_x $site_width
set track_pitch_y $track_pitch
set isolated [expr {"VPW" in $supply_nets}]
# The ORFS platform's rules table holds no lateral coupling beyond 0.42 um spacing, so every QN
# corridor, a free track from its neighbours, read 0 fF where Magic finds 0.3 fF. The kit's
# Magic-derived table at its max corner keeps that coupling for the QN check.
set rcx_rules [setting RCX_RULES $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.max.magic.rules]
if {![file exists $rcx_rules]} {
  error "OpenRCX rules $rcx_rules not found: set PDK_ROOT to the kit's root or RCX_RULES to the file"
}
set qn_coupling_reach [coupling_reach $rcx_rules 2]

set_thread_count $num_cores

# READ

read_lef $tech_lef
foreach lef $block_lefs {
  read_lef $lef
}
read_verilog $block_verilog
link_design $block_top

# PHYSICAL CELLS

if {![info exists endcap_master]} {
  error "the configuration names no end-cap (library.endcap), so its rows cannot be closed"
}

# tapcell sets a row's taps twice the distance apart, starting one or two distances from the
# row's start in alternate rows. Each isolated row is a well of its own and LU.b wants a tie
# within 20 um of each N+ diffusion, counting the end-caps' ties.
set tap_distance [setting TAP_DISTANCE 16]

# FLOORPLAN

# row count and core size
set cell_width 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set cell_width [expr {$cell_width + [um [[$inst getMaster] getWidth]]}]
}
set endcap_width [master_width $endcap_master]
set tap_width [master_width $tap_master]

set rows [expr {max(2, round(sqrt($cell_width * $row_height / $utilisation) / $row_height))}]
set row_width [expr {$cell_width / $utilisation / $rows}]
set taps_per_row [expr {int($row_width / $tap_distance) + 1}]
set core_width [snap [expr {$row_width + 2 * $endcap_width + $taps_per_row * $tap_width}] $site_width]
set core_height [expr {$rows * $row_height}]

# The core's lower edge must sit on a whole row height, or the floorplan moves it up by a row.
# The side margins leave room for the wells' 1.0 um overhang and the routes to the pins.
set margin_x [expr {10 * $site_width}]
set margin_y $row_height
set core_box [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
set die_box [list 0 0 [expr {2 * $margin_x + $core_width}] [expr {2 * $margin_y + $core_height}]]
initialize_floorplan -die_area $die_box -core_area $core_box -site $site

# tracks
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch $track_pitch_x -y_offset 0 -y_pitch $track_pitch_y
}

# END-CAPS AND TAPS

tapcell -endcap_master $endcap_master -tapcell_master $tap_master -distance $tap_distance

# GLOBAL CONNECTIONS

foreach net $supply_nets {
  add_global_connection -net $net -pin_pattern "^${net}\$" [expr {$net in {VSS VPW} ? "-ground" : "-power"}]
}
global_connect

# POWER GRID

set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power [lrange $supply_nets 2 end]
define_pdn_grid -name core -voltage_domains CORE -pins Metal4

# rails
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins -nets {VDD VSS}

# Bias stripes lie on the template's tracks: VPW on track 2 and VNW on track 9 of an N row,
# mirrored in an FS row. pdngen counts a stripe's offset from the core's lower edge to its centre.
set bias_tracks [list VNW [list $vnw_track_y [expr {2 * $row_height - $vnw_track_y}]]]
if {$isolated} {
  lappend bias_tracks VPW [list $vpw_track_y [expr {2 * $row_height - $vpw_track_y}]]
}
foreach {net offsets} $bias_tracks {
  foreach offset $offsets {
    add_pdn_stripe -grid core -layer Metal3 -width $bias_track_width -pitch [expr {2 * $row_height}] -offset $offset -nets $net
  }
}

# Straps sit on Metal4 tracks, so each offset is a whole number of 0.48 um pitches.
set strap_pitch [snap [expr {min(19.2, $core_width / 2)}] $site_width]
set strap_offset [expr {4 * $site_width}]
foreach net $supply_nets {
  add_pdn_stripe -grid core -layer Metal4 -width $rail_width -pitch $strap_pitch -offset $strap_offset -nets $net
  set strap_offset [expr {$strap_offset + 2 * $site_width}]
}

# vias to the straps
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal3 Metal4}

# Trimming would cut the Metal3 stripes back to the outermost straps; they must span each row.
pdngen -skip_trim

# PINS

# spacing from the port count
set ports [llength [signal_ports]]
set pin_layer [[ord::get_db_tech] findLayer Metal2]
set default_slots [edge_slots $pin_layer default]
set tight_slots [edge_slots $pin_layer 1]
if {$ports <= $default_slots} {
  place_pins -hor_layers Metal3 -ver_layers Metal2 -exclude left:* -exclude right:*
  puts "pins: $ports ports in $default_slots slots two tracks apart"
} elseif {$ports <= $tight_slots} {
  place_pins -hor_layers Metal3 -ver_layers Metal2 -exclude left:* -exclude right:* \
    -min_distance 1 -min_distance_in_tracks
  puts "pins: $ports ports in $tight_slots slots one track apart ($default_slots slots two tracks apart)"
} else {
  error "$ports ports but the top and bottom edges hold $tight_slots Metal2 slots one track apart.\
    Lower BLOCK_UTILISATION to widen the die, or give the block fewer ports."
}

# every port placed
set unplaced {}
foreach bterm [signal_ports] {
  set placed 0
  foreach bpin [$bterm getBPins] {
    if {[$bpin getPlacementStatus] in {PLACED FIRM LOCKED COVER}} {
      set placed 1
    }
  }
  if {!$placed} {
    lappend unplaced [$bterm getName]
  }
}
if {[llength $unplaced] > 0} {
  error "place_pins left [llength $unplaced] of $ports ports unplaced: [join [lrange $unplaced 0 9]]"
}

if {$stop eq "pins"} {
  write_def $block_dir/${block_top}_pins.def
  exit
}

# REGISTER

# Each flip-flop's QN floats while the clock is low and is sold for a short net only, so the
# register is placed before the rest: its cells side by side in data order, each QN beside or one
# cell away from the input it drives. A bit's filter leads its group, its output turned towards
# the flip-flops' data inputs.
set chain {}
if {[info exists register_chain]} {
  if {![info exists register_qn_nets]} {
    error "settings.tcl names the register's cells but not its QN nets (register_qn_nets)"
  }
  set chain [place_chain $register_chain]
  face_loads $register_qn_nets
  if {[info exists register_filter_nets]} {
    face_pins $register_filter_nets
  }
}

# PLACEMENT

set block [ord::get_db_block]
set core [$block getCoreArea]
set core_area [expr {[um [$core dx]] * [um [$core dy]]}]
set fixed {}
foreach inst [$block getInsts] {
  if {[$inst isFixed]} {
    lappend fixed $inst
  }
}
set fixed_area [area_of $fixed]
set logic_area [expr {$cell_width * $row_height}]
# density just above the movable logic's share of the free rows
set density [expr {min(0.95, ($logic_area - [area_of $chain]) / ($core_area - $fixed_area) + 0.05)}]

global_placement -density $density
detailed_placement
# register back to PLACED
foreach inst $chain {
  $inst setPlacementStatus PLACED
}
check_placement -verbose

# ROUTING

set_routing_layers -signal Metal2-Metal5

# A QN hop that climbs to Metal3, or goes round another net's Metal2, runs beside other wires.
# While routing, Metal3 over the register is closed and each hop keeps a Metal2 corridor that no
# other net runs beside or crosses. The obstructions go once the routes are down.
set guards {}
if {[llength $chain] > 0} {
  foreach box [chain_boxes $chain] {
    lappend guards [odb::dbObstruction_create $block [[ord::get_db_tech] findLayer Metal3] {*}$box]
  }
  lappend guards {*}[guard_hops $register_qn_nets]
}
global_route -congestion_iterations 50
detailed_route -droute_end_iter 64 -verbose 1 -output_drc $block_dir/route_drc.rpt
foreach guard $guards {
  odb::dbObstruction_destroy $guard
}
if {[file exists $block_dir/route_drc.rpt] && [file size $block_dir/route_drc.rpt] > 0} {
  error "detailed routing left violations, listed in $block_dir/route_drc.rpt"
}

# FILL

filler_placement $fill_masters
global_connect
check_placement -verbose

# rows filled end to end
foreach row [$block getRows] {
  set box [$row getBBox]
  set spans {}
  foreach inst [$block getInsts] {
    set inst_box [$inst getBBox]
    if {[$inst_box yMin] == [$box yMin] && [$inst_box xMin] >= [$box xMin] && [$inst_box xMax] <= [$box xMax]} {
      lappend spans [list [$inst_box xMin] [$inst_box xMax]]
    }
  }
  set reach [$box xMin]
  foreach span [lsort -integer -index 0 $spans] {
    if {[lindex $span 0] != $reach} {
      error "row [$row getName] has a gap at x = [um $reach] um"
    }
    set reach [lindex $span 1]
  }
  if {$reach != [$box xMax]} {
    error "row [$row getName] ends at x = [um $reach] um, short of [um [$box xMax]] um"
  }
}

# supply nets in one piece
foreach net $supply_nets {
  check_power_grid -net $net
}

# OUTPUT

write_db $block_dir/$block_top.odb
write_def $block_dir/$block_top.def

# figures
set counts [dict create]
set placed_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  dict incr counts [$master getName]
  if {[$master getType] ne "CORE_SPACER"} {
    set placed_area [expr {$placed_area + [um [$master getWidth]] * [um [$master getHeight]]}]
  }
}
puts "block: $block_top, $rows rows, core [format %.2f [um [$core dx]]] x [format %.2f [um [$core dy]]] um = [format %.1f $core_area] um2"
puts "block: [llength [$block getInsts]] instances: [join [lmap {name count} $counts {string cat $name = $count}] {, }]"
puts "block: utilisation [format %.1f [expr {100 * $logic_area / $core_area}]] % by logic cells,\
  [format %.1f [expr {100 * $placed_area / $core_area}]] % with taps and end-caps"

# EXTRACTION

# OpenRCX grounds each coupling below its threshold, 0.1 fF by default. The QN check needs every
# coupling, so none is grounded.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rcx_rules -coupling_threshold 0
write_spef $block_dir/$block_top.spef
