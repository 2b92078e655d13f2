# Metal3 shapes of every special net, the rows and the Metal3 tracks of a routed block, for
# block/tracks.py. Reads BLOCK_ODB and writes BLOCK_STRIPES, all lengths in database units:
#   units N | row NAME Y X0 X1 | track Y | box NET X0 Y0 X1 Y1

foreach name {BLOCK_ODB BLOCK_STRIPES} {
  if {![info exists ::env($name)]} {
    error "$name must be set"
  }
}
read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]
set out [open $::env(BLOCK_STRIPES) w]
puts $out "units [$block getDbUnitsPerMicron]"

foreach row [$block getRows] {
  set box [$row getBBox]
  puts $out "row [$row getName] [$box yMin] [$box xMin] [$box xMax]"
}

set layer [[ord::get_db_tech] findLayer Metal3]
set grid [$block findTrackGrid $layer]
if {$grid eq "NULL"} {
  error "no Metal3 track grid"
}
foreach y [$grid getGridY] {
  puts $out "track $y"
}

foreach net [$block getNets] {
  if {![$net isSpecial]} {
    continue
  }
  foreach swire [$net getSWires] {
    foreach sbox [$swire getWires] {
      if {[$sbox isVia]} {
        set via [$sbox getBlockVia]
        if {$via eq "NULL"} {
          set via [$sbox getTechVia]
        }
        lassign [$sbox getViaXY] x y
        foreach box [$via getBoxes] {
          if {[[$box getTechLayer] getName] eq "Metal3"} {
            puts $out "box [$net getName] [expr {$x + [$box xMin]}] [expr {$y + [$box yMin]}] [expr {$x + [$box xMax]}] [expr {$y + [$box yMax]}]"
          }
        }
      } elseif {[[$sbox getTechLayer] getName] eq "Metal3"} {
        puts $out "box [$net getName] [$sbox xMin] [$sbox yMin] [$sbox xMax] [$sbox yMax]"
      }
    }
  }
}
close $out
