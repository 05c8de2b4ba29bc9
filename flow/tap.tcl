# ==============================================================================
# tap.tcl : tapend_1 at both row ends and within the tap span
# ==============================================================================

cut_rows

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

foreach var {WILQA_TAP_CELL WILQA_TAP_GAP_UM} {
  if { ![info exists ::env($var)] || $::env($var) eq "" } {
    utl::error FLW 901 "tap.tcl: $var is not set"
  }
}

set block  [ord::get_db_block]
set dbu    [$block getDefUnits]
set master [[ord::get_db] findMaster $::env(WILQA_TAP_CELL)]
if { $master eq "NULL" } {
  utl::error FLW 902 "tap.tcl: no LEF macro $::env(WILQA_TAP_CELL)"
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Each row gets a tap at both ends and the fewest taps between them that keep
# every gap within the span, spread evenly on the site grid.
set placed 0
foreach row [$block getRows] {
  set site_width [[$row getSite] getWidth]
  set sites      [$row getSiteCount]
  set tap_sites  [expr {[$master getWidth] / $site_width}]
  set gap_sites  [expr {int(floor($::env(WILQA_TAP_GAP_UM) * $dbu / $site_width + 1e-6))}]
  if { $sites < 2 * $tap_sites } {
    utl::error FLW 903 "tap.tcl: row [$row getName] is too short for two taps"
  }

  set reach [expr {$sites - $tap_sites}]
  set gaps  [expr {($reach + $gap_sites + $tap_sites - 1) / ($gap_sites + $tap_sites)}]
  set starts {}
  for {set index 0} {$index <= $gaps} {incr index} {
    lappend starts [expr {$index * $reach / $gaps}]
  }

  set origin [$row getOrigin]
  foreach start $starts {
    set inst [odb::dbInst_create $block $master "TAP_[incr placed]"]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {[lindex $origin 0] + $start * $site_width}] [lindex $origin 1]
    $inst setPlacementStatus FIRM
  }
}

utl::info FLW 904 "tap.tcl: placed $placed $::env(WILQA_TAP_CELL)"
