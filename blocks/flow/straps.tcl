# strap supplies
set rails {VPWR VGND VPB VNB}
set strap_layer met2
set strap_stripe_layer met4
# as wide as the kit grid's met4 stripes
set strap_stripe_width 1.6
set strap_vias {M2M3_PR M3M4_PR}
set strap_pad_layer met3
# the pad of the two vias alone is under the 0.24 um2 minimum area of met3
set strap_pad {0.38 0.68}

proc um {value} {
  return [expr {round($value * [[ord::get_db_block] getDbUnitsPerMicron])}]
}

# supply pins of a master that are not the row's rails
proc strap_terms {master} {
  set terms {}
  foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] in {POWER GROUND} && [$mterm getName] ni $::rails} {
      lappend terms $mterm
    }
  }
  return $terms
}

proc strap_iterm {inst} {
  set terms [strap_terms [$inst getMaster]]
  if {[llength $terms] != 1} {
    fail "[$inst getName] has [llength $terms] strap pins, and a column takes cells with exactly one"
  }
  return [$inst findITerm [[lindex $terms 0] getName]]
}

proc strap_centre {inst} {
  set box [[strap_iterm $inst] getBBox]
  return [expr {([$box xMin] + [$box xMax]) / 2}]
}

# a column's straps must share one track in every orientation
proc check_column {members} {
  set block [ord::get_db_block]
  set layer [[$block getTech] findLayer $::strap_layer]
  set tracks [[$block findTrackGrid $layer] getGridX]
  set x [strap_centre [lindex $members 0]]
  foreach inst $members {
    set centre [strap_centre $inst]
    if {$centre != $x} {
      fail "the strap of [$inst getName] is at [expr {double($centre) / [$block getDbUnitsPerMicron]}] um, off its column"
    }
  }
  if {$x ni $tracks} {
    fail "the strap column at [expr {double($x) / [$block getDbUnitsPerMicron]}] um is not on a $::strap_layer track"
  }
  return $x
}

# shapes of other nets that would meet a stripe at x, from the strap layer up to the stripe layer
proc stripe_clashes {x} {
  set block [ord::get_db_block]
  set tech [$block getTech]
  set stripe [$tech findLayer $::strap_stripe_layer]
  set reach [expr {[um $::strap_stripe_width] / 2 + [$stripe getSpacing]}]
  set low [[$tech findLayer $::strap_layer] getRoutingLevel]
  set high [$stripe getRoutingLevel]
  set clashes {}
  foreach net [$block getNets] {
    foreach swire [$net getSWires] {
      foreach box [$swire getWires] {
        if {![$box isVia]} {
          set bottom [set top [[$box getTechLayer] getRoutingLevel]]
        } else {
          set via [expr {[$box getTechVia] ne "NULL" ? [$box getTechVia] : [$box getBlockVia]}]
          set bottom [[$via getBottomLayer] getRoutingLevel]
          set top [[$via getTopLayer] getRoutingLevel]
        }
        if {$top >= $low && $bottom <= $high && [$box xMin] < $x + $reach && [$box xMax] > $x - $reach} {
          lappend clashes "[$net getName] at [expr {double([$box xMin]) / [$block getDbUnitsPerMicron]}] um"
        }
      }
    }
  }
  return [lsort -unique $clashes]
}

# A strap pin gets a net of its own, named as the pin, with a port on its stripe. KAPWR is the
# always-on supply of the aobuf cells. Where the block has a switched region, they stand in it and
# its taps hold the nwell at KAPWR, which also comes in on the taps' straps (switched.tcl);
# elsewhere their nwell stays on VPWR through the ordinary taps. VIRTPWR is the output of the
# header switches and leaves the block for the level above. Neither may join VPWR.
proc strap_connections {columns} {
  set mterms [lmap column $columns {[strap_iterm [lindex $column 1 0]] getMTerm}]
  if {$::switched ne ""} {
    lappend mterms [switched_term]
  }
  set done {}
  foreach mterm $mterms {
    set name [$mterm getName]
    if {$name ni $done} {
      add_global_connection -net $name -inst_pattern {.*} -pin_pattern "^$name\$" -[string tolower [$mterm getSigType]]
      lappend done $name
    }
  }
}

# port, stripe and vias for one column
proc strap_grid {x members} {
  set block [ord::get_db_block]
  set tech [$block getTech]
  set name [[[strap_iterm [lindex $members 0]] getMTerm] getName]
  set use [[[strap_iterm [lindex $members 0]] getMTerm] getSigType]

  if {[set clashes [stripe_clashes $x]] ne {}} {
    fail "the $name stripe at [expr {double($x) / [$block getDbUnitsPerMicron]}] um meets [join $clashes {, }]"
  }

  set net [$block findNet $name]
  if {$net eq "NULL"} {
    fail "the $name pins have no net"
  }
  set swire [odb::dbSWire_create $net ROUTED]

  set core [$block getCoreArea]
  set half [expr {[um $::strap_stripe_width] / 2}]
  set layer [$tech findLayer $::strap_stripe_layer]
  odb::dbSBox_create $swire $layer [expr {$x - $half}] [$core yMin] [expr {$x + $half}] [$core yMax] STRIPE

  set pad_layer [$tech findLayer $::strap_pad_layer]
  lassign [lmap size $::strap_pad {expr {[um $size] / 2}}] pad_x pad_y
  foreach inst $members {
    set box [[strap_iterm $inst] getBBox]
    set y [expr {([$box yMin] + [$box yMax]) / 2}]
    foreach via $::strap_vias {
      odb::dbSBox_create $swire [$tech findVia $via] $x $y STRIPE
    }
    odb::dbSBox_create $swire $pad_layer [expr {$x - $pad_x}] [expr {$y - $pad_y}] \
      [expr {$x + $pad_x}] [expr {$y + $pad_y}] STRIPE
  }

  # the port is the whole stripe, one pin for each column of the net
  set bterm [$block findBTerm $name]
  if {$bterm eq "NULL"} {
    set bterm [odb::dbBTerm_create $net $name]
    $bterm setSpecial
    $bterm setSigType $use
    $bterm setIoType INOUT
  }
  set bpin [odb::dbBPin_create $bterm]
  odb::dbBox_create $bpin $layer [expr {$x - $half}] [$core yMin] [expr {$x + $half}] [$core yMax]
  $bpin setPlacementStatus FIRM
}

# a strap net holds the pins of its column and its port, and nothing else
proc check_strap_net {x members} {
  set name [[[strap_iterm [lindex $members 0]] getMTerm] getName]
  set net [[ord::get_db_block] findNet $name]
  if {$net eq "NULL"} {
    fail "there is no $name net"
  }
  foreach inst $members {
    if {[[strap_iterm $inst] getNet] ne $net} {
      fail "[$inst getName]/$name is not on the $name net"
    }
  }
  set foreign {}
  foreach iterm [$net getITerms] {
    set pin [[$iterm getMTerm] getName]
    if {$pin ne $name && !($pin eq "VPB" && $::switched ne "" && [in_switched_region [$iterm getInst]])} {
      lappend foreign "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]"
    }
  }
  if {$foreign ne {}} {
    fail "$name is joined to [join $foreign {, }]"
  }
  if {[llength [$net getBTerms]] != 1} {
    fail "$name has [llength [$net getBTerms]] ports, not one"
  }
  return $name
}
