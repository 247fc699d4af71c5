# ---------------------------------------------------------------------------
# tap_distance.tcl: LU.2 distance from every site to a well tap
# ---------------------------------------------------------------------------

proc yolt_template_value {path name} {
  if {[catch {open $path} channel]} {
    error "yolt: cannot read the row template: $channel"
  }
  set text [read $channel]
  close $channel
  set pattern [string map [list NAME $name] {^NAME\s*=\s*\{\s*value\s*=\s*([0-9]+(?:\.[0-9]+)?)\s*,}]
  if {![regexp -line $pattern $text -> value]} {
    error "yolt: $path gives no value of $name"
  }
  return $value
}

# Wells of a row: {bottom top}. An R0 row has its p-well at the bottom.
proc yolt_row_wells {row} {
  switch [$row getOrient] {
    R0 - MY { return {p n} }
    MX - R180 { return {n p} }
    default { error "yolt: row [$row getName] is turned [$row getOrient]" }
  }
}

# Each half of a row shares its well with the abutting half of the row above
# or below, when that half is of the same well. A tap there counts at a
# vertical distance of twice the taller well half, more than any point of
# one half lies from any point of the other.
proc yolt_check_tap_distance {tap_master limit nwell_bottom} {
  set block [ord::get_db_block]
  set micron [expr {double([$block getDbUnitsPerMicron])}]
  set rows [$block getRows]
  if {[llength $rows] == 0} {
    error "yolt: the block has no rows to check for taps"
  }
  set taps [dict create]
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $tap_master} {
      set box [$inst getBBox]
      dict lappend taps [$box yMin] [list [expr {[$box xMin] / $micron}] [expr {[$box xMax] / $micron}]]
    }
  }

  # Rows by their edges
  set below [dict create]
  set above [dict create]
  foreach row $rows {
    set box [$row getBBox]
    dict set above [$box yMin] $row
    dict set below [$box yMax] $row
  }

  set worst 0.0
  set faults {}
  foreach row $rows {
    set box [$row getBBox]
    set height [expr {[$box dy] / $micron}]
    set reach [expr {2.0 * max($height - $nwell_bottom, $nwell_bottom)}]
    lassign [yolt_row_wells $row] bottom_well top_well
    set own [expr {[dict exists $taps [$box yMin]] ? [dict get $taps [$box yMin]] : {}}]
    foreach half {bottom top} well [list $bottom_well $top_well] edge [list [$box yMin] [$box yMax]] \
      neighbours [list $below $above] {
      set entries {}
      foreach span $own {
        lappend entries [concat $span 0.0]
      }
      if {[dict exists $neighbours $edge]} {
        set other [dict get $neighbours $edge]
        set other_box [$other getBBox]
        lassign [yolt_row_wells $other] other_bottom other_top
        set other_well [expr {$half eq "bottom" ? $other_top : $other_bottom}]
        if {$other_well eq $well && [dict exists $taps [$other_box yMin]]} {
          foreach span [dict get $taps [$other_box yMin]] {
            lappend entries [concat $span $reach]
          }
        }
      }
      set entries [lsort -real -index 0 $entries]

      # Site centres against the taps within reach of them
      set site [expr {[[$row getSite] getWidth] / $micron}]
      set start 0
      for {set k 0} {$k < [$row getSiteCount]} {incr k} {
        set x [expr {[$box xMin] / $micron + ($k + 0.5) * $site}]
        while {$start < [llength $entries] && [lindex $entries $start 1] < $x - $limit} {
          incr start
        }
        set nearest Inf
        for {set j $start} {$j < [llength $entries] && [lindex $entries $j 0] <= $x + $limit} {incr j} {
          lassign [lindex $entries $j] left right rise
          set across [expr {max(0.0, $left - $x, $x - $right)}]
          set nearest [expr {min($nearest, hypot($across, $rise))}]
        }
        if {$nearest > $limit} {
          lappend faults [format "%s at x = %.2f um, %s-well" [$row getName] $x $well]
        } elseif {$nearest > $worst} {
          set worst $nearest
        }
      }
    }
  }
  if {[llength $faults] > 0} {
    error [format "yolt: %d row sites lie over %g um (LU.2) from a tap of their well, first %s" \
      [llength $faults] $limit [join [lrange $faults 0 4] "; "]]
  }
  puts [format "yolt: every site lies within %.2f um of a tap of its well (LU.2 allows %g um)" $worst $limit]
  return $worst
}
