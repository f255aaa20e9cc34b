# switched region
# The line "switched MASTER FIRST LAST" of placement.txt names rows whose nwell pieces are theirs
# alone. They are tapped with MASTER only, so that the well never joins VPWR, and their rails stay
# on VPWR in these blocks.

set switched {}
foreach line $placement {
  if {[regexp {^switched (\S+) (\d+) (\d+)$} $line -> master first last]} {
    set switched [list $master $first $last]
  }
}

proc rows_by_height {} {
  return [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} \
    [[ord::get_db_block] getRows]]
}

# rows inside the region, or every row outside it
proc switched_rows {inside} {
  lassign $::switched master first last
  set found {}
  set index 0
  foreach row [rows_by_height] {
    if {($index >= $first && $index <= $last) == $inside} {
      lappend found $row
    }
    incr index
  }
  return $found
}

proc in_switched_region {inst} {
  set box [$inst getBBox]
  foreach row [switched_rows 1] {
    set span [$row getBBox]
    if {[$box yMin] >= [$span yMin] && [$box yMax] <= [$span yMax]} {
      return 1
    }
  }
  return 0
}

# tapcell taps every row of the block, so the rows that a pass must leave alone are taken out
# and made again after it
proc set_rows_aside {rows} {
  set saved {}
  foreach row $rows {
    lappend saved [list [$row getName] [$row getSite] {*}[$row getOrigin] [$row getOrient] \
      [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
  }
  return $saved
}

proc restore_rows {saved} {
  foreach entry $saved {
    lassign $entry name site x y orient direction count spacing
    odb::dbRow_create [ord::get_db_block] $name $site $x $y $orient $direction $count $spacing
  }
}

# Ordinary taps go outside the region with the platform's script, then the region's own taps
# inside it at the same distance. The second pass uses place_tapcells, because the tapcell
# command first removes every tap already placed.
proc switched_taps {} {
  set saved [set_rows_aside [switched_rows 1]]
  source $::platform(tapcell)
  restore_rows $saved

  set saved [set_rows_aside [switched_rows 0]]
  place_tapcells -master [lindex $::switched 0] -distance $::template(tap_distance)
  restore_rows $saved
}

# the supply pin of the region's tap
proc switched_term {} {
  set master [[ord::get_db] findMaster [lindex $::switched 0]]
  if {$master eq "NULL"} {
    fail "no LEF defines the switched tap [lindex $::switched 0]"
  }
  set terms [strap_terms $master]
  if {[llength $terms] != 1} {
    fail "the switched tap [$master getName] has [llength $terms] strap pins, not one"
  }
  return [lindex $terms 0]
}

# The nwell pins of every cell in the region go to the tap's supply, which holds the well there.
# Fill cells are placed later and keep no well connection, as elsewhere in the block.
proc switched_wells {} {
  set block [ord::get_db_block]
  set name [[switched_term] getName]
  set net [$block findNet $name]
  if {$net eq "NULL"} {
    fail "the $name pins of the switched taps have no net"
  }
  foreach inst [$block getInsts] {
    if {[in_switched_region $inst] && [set iterm [$inst findITerm VPB]] ne "NULL"} {
      $iterm connect $net
    }
  }
}

# other nets' special shapes on the stripe layer, or vias that reach it, within spacing of a box
proc stripe_layer_clashes {name layer box} {
  set block [ord::get_db_block]
  set reach [$layer getSpacing]
  lassign $box left bottom right top
  set level [$layer getRoutingLevel]
  set clashes {}
  foreach net [$block getNets] {
    if {[$net getName] eq $name} {
      continue
    }
    foreach swire [$net getSWires] {
      foreach shape [$swire getWires] {
        if {![$shape isVia]} {
          set low [set high [[$shape getTechLayer] getRoutingLevel]]
        } else {
          set via [expr {[$shape getTechVia] ne "NULL" ? [$shape getTechVia] : [$shape getBlockVia]}]
          set low [[$via getBottomLayer] getRoutingLevel]
          set high [[$via getTopLayer] getRoutingLevel]
        }
        if {$low <= $level && $high >= $level && [$shape xMin] < $right + $reach && [$shape xMax] > $left - $reach
            && [$shape yMin] < $top + $reach && [$shape yMax] > $bottom - $reach} {
          lappend clashes "[$net getName] at [expr {double([$shape xMin]) / [$block getDbUnitsPerMicron]}] um"
        }
      }
    }
  }
  return [lsort -unique $clashes]
}

# A met3 stripe along each row of the region, at the height of the taps' strap pins, joins them
# with a via stack on each tap and on each strap column of the same supply that crosses it. Each
# stripe is a pin of the supply's port.
proc switched_grid {columns} {
  set block [ord::get_db_block]
  set tech [$block getTech]
  set term [switched_term]
  set name [$term getName]
  set net [$block findNet $name]
  set layer [$tech findLayer $::strap_pad_layer]
  set half [expr {[um [lindex $::strap_pad 1]] / 2}]
  set core [$block getCoreArea]

  set bterm [$block findBTerm $name]
  if {$bterm eq "NULL"} {
    set bterm [odb::dbBTerm_create $net $name]
    $bterm setSpecial
    $bterm setSigType [$term getSigType]
    $bterm setIoType INOUT
  }
  set swire [odb::dbSWire_create $net ROUTED]

  foreach row [switched_rows 1] {
    set span [$row getBBox]
    set taps {}
    foreach inst [$block getInsts] {
      set box [$inst getBBox]
      if {[[$inst getMaster] getName] eq [lindex $::switched 0] && [$box yMin] == [$span yMin]} {
        lappend taps $inst
      }
    }
    if {$taps eq {}} {
      fail "row [$row getName] of the switched region has no [lindex $::switched 0]"
    }
    set pin [[[lindex $taps 0] findITerm $name] getBBox]
    set y [expr {([$pin yMin] + [$pin yMax]) / 2}]
    set box [list [$core xMin] [expr {$y - $half}] [$core xMax] [expr {$y + $half}]]
    if {[set clashes [stripe_layer_clashes $name $layer $box]] ne {}} {
      fail "the $name stripe of row [$row getName] meets [join $clashes {, }]"
    }
    odb::dbSBox_create $swire $layer {*}$box STRIPE
    foreach inst $taps {
      set pin [[$inst findITerm $name] getBBox]
      set strap [list [$pin xMin] [$pin yMin] [$pin xMax] [$pin yMax]]
      if {[set clashes [stripe_layer_clashes $name [$tech findLayer $::strap_layer] $strap]] ne {}} {
        fail "the strap of [$inst getName] meets [join $clashes {, }]"
      }
      odb::dbSBox_create $swire [$tech findVia [lindex $::strap_vias 0]] \
        [expr {([$pin xMin] + [$pin xMax]) / 2}] $y STRIPE
    }

    # a column already has a via stack where one of its cells stands in this row
    foreach column $columns {
      lassign $column x members
      if {[[[strap_iterm [lindex $members 0]] getMTerm] getName] ne $name} {
        continue
      }
      set here 0
      foreach inst $members {
        if {[[$inst getBBox] yMin] == [$span yMin]} {
          set here 1
        }
      }
      if {!$here} {
        odb::dbSBox_create $swire [$tech findVia [lindex $::strap_vias 1]] $x $y STRIPE
      }
    }

    set bpin [odb::dbBPin_create $bterm]
    odb::dbBox_create $bpin $layer {*}$box
    $bpin setPlacementStatus FIRM
  }
}

# every tap of the region and every nwell pin in it on the supply, and the supply on nothing else
# than those, its strap columns and its port
proc check_switched_net {} {
  set block [ord::get_db_block]
  set name [[switched_term] getName]
  set net [$block findNet $name]
  set wrong {}
  foreach inst [$block getInsts] {
    set inside [in_switched_region $inst]
    foreach iterm [$inst getITerms] {
      set pin [[$iterm getMTerm] getName]
      set on [expr {[$iterm getNet] eq $net}]
      if {$pin eq $name && !$on} {
        lappend wrong "[$inst getName]/$pin is not on $name"
      } elseif {$pin eq "VPB" && $inside && !$on && [[$inst getMaster] getType] ne "CORE_SPACER"} {
        lappend wrong "[$inst getName]/VPB is not on $name"
      } elseif {$on && $pin ne $name && !($pin eq "VPB" && $inside)} {
        lappend wrong "[$inst getName]/$pin is on $name"
      }
    }
    if {!$inside && [[$inst getMaster] getName] eq [lindex $::switched 0]} {
      lappend wrong "[$inst getName] stands outside the switched region"
    }
    if {$inside && [[$inst getMaster] getType] eq "CORE_WELLTAP" && [[$inst getMaster] getName] ne [lindex $::switched 0]} {
      lappend wrong "the ordinary tap [$inst getName] stands in the switched region"
    }
  }
  if {$wrong ne {}} {
    fail "switched region: [join $wrong {; }]"
  }
  return $name
}
