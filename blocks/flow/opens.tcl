# Opens are traced from the wires and pin shapes in the database and not taken from the router,
# so a route that passes through a pin's own metal counts as connected. Patches (RECT) are left
# out, because Tcl cannot read their offsets. A patch only widens a wire that is traced anyway,
# and leaving one out can report an open that is not there but never hide one.

set wire_opcodes {}
foreach name {PATH JUNCTION SHORT VWIRE POINT POINT_EXT VIA TECH_VIA RECT ITERM BTERM RULE END_DECODE} {
  dict set wire_opcodes [set odb::dbWireDecoder_$name] $name
}
set wire_decoder [odb::dbWireDecoder]

# {group layer left bottom right top} for every segment and via of a net's wire
proc wire_shapes {net} {
  set shapes {}
  set wire [$net getWire]
  if {$wire eq "NULL"} {
    return $shapes
  }
  set decoder $::wire_decoder
  $decoder begin $wire
  set points {}
  set previous {}
  set vias 0
  while {[set opcode [dict get $::wire_opcodes [$decoder next]]] ne "END_DECODE"} {
    switch $opcode {
      PATH - SHORT - VWIRE {
        set previous {}
      }
      JUNCTION {
        set previous [dict get $points [$decoder getJunctionValue]]
      }
      POINT - POINT_EXT {
        set layer [$decoder getLayer]
        set half [expr {[$layer getWidth] / 2}]
        if {$opcode eq "POINT_EXT"} {
          lassign [$decoder getPoint_ext] x y extension
        } else {
          lassign [$decoder getPoint] x y
          set extension $half
        }
        set point [list $x $y $extension]
        dict set points [$decoder getJunctionId] $point
        if {$previous ne ""} {
          lassign $previous x0 y0
          if {$y0 == $y} {
            lassign [lsort -integer -index 0 [list $previous $point]] low high
            lappend shapes [list wire [$layer getName] [expr {[lindex $low 0] - [lindex $low 2]}] [expr {$y - $half}] \
              [expr {[lindex $high 0] + [lindex $high 2]}] [expr {$y + $half}]]
          } elseif {$x0 == $x} {
            lassign [lsort -integer -index 1 [list $previous $point]] low high
            lappend shapes [list wire [$layer getName] [expr {$x - $half}] [expr {[lindex $low 1] - [lindex $low 2]}] \
              [expr {$x + $half}] [expr {[lindex $high 1] + [lindex $high 2]}]]
          } else {
            error "[$net getName] has a slanted wire at $x $y"
          }
        }
        set previous $point
      }
      VIA - TECH_VIA {
        set cut [expr {$opcode eq "VIA" ? [$decoder getVia] : [$decoder getTechVia]}]
        lassign $previous x y
        incr vias
        foreach box [$cut getBoxes] {
          set layer [$box getTechLayer]
          if {[$layer getType] eq "ROUTING"} {
            lappend shapes [list "via $vias" [$layer getName] [expr {$x + [$box xMin]}] [expr {$y + [$box yMin]}] \
              [expr {$x + [$box xMax]}] [expr {$y + [$box yMax]}]]
          }
        }
        set previous [list $x $y [expr {[[$decoder getLayer] getWidth] / 2}]]
      }
      RULE {
        error "[$net getName] has a non-default rule, which this trace does not size"
      }
    }
  }
  return $shapes
}

proc find_root {parents index} {
  upvar $parents parent
  while {$parent($index) != $index} {
    set parent($index) $parent($parent($index))
    set index $parent($index)
  }
  return $index
}

# signal nets whose pins are not all joined by the net's own wires and pin shapes
proc open_nets {} {
  set opens {}
  foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] ni {SIGNAL CLOCK}} {
      continue
    }
    set shapes {}
    set terminals {}
    foreach iterm [$net getITerms] {
      set name "pin [[$iterm getInst] getName]/[[$iterm getMTerm] getName]"
      lappend terminals $name
      foreach geometry [$iterm getGeometries] {
        lassign $geometry layer rect
        lappend shapes [list $name [$layer getName] [$rect xMin] [$rect yMin] [$rect xMax] [$rect yMax]]
      }
    }
    foreach bterm [$net getBTerms] {
      set name "port [$bterm getName]"
      lappend terminals $name
      foreach bpin [$bterm getBPins] {
        foreach box [$bpin getBoxes] {
          lappend shapes [list $name [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
        }
      }
    }
    if {[llength $terminals] < 2} {
      continue
    }
    lappend shapes {*}[wire_shapes $net]

    # shapes of one terminal or one via are joined from the start
    array unset parent
    array unset first
    for {set index 0} {$index < [llength $shapes]} {incr index} {
      set group [lindex $shapes $index 0]
      set parent($index) $index
      if {$group eq "wire"} {
        continue
      }
      if {[info exists first($group)]} {
        set parent($index) $first($group)
      } else {
        set first($group) $index
      }
    }
    for {set a 0} {$a < [llength $shapes]} {incr a} {
      lassign [lindex $shapes $a] _ layer left bottom right top
      for {set b [expr {$a + 1}]} {$b < [llength $shapes]} {incr b} {
        lassign [lindex $shapes $b] _ other x0 y0 x1 y1
        if {$layer eq $other && $left <= $x1 && $x0 <= $right && $bottom <= $y1 && $y0 <= $top} {
          set parent([find_root parent $a]) [find_root parent $b]
        }
      }
    }

    set roots {}
    foreach terminal $terminals {
      if {![info exists first($terminal)]} {
        lappend roots "none $terminal"
      } else {
        lappend roots [find_root parent $first($terminal)]
      }
    }
    if {[llength [lsort -unique $roots]] > 1} {
      lappend opens [$net getName]
    }
  }
  return $opens
}
