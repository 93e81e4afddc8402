proc result { name value } {
  puts "flow_result $name $value"
}

read_db $::env(FLOW_RESULTS)/6_final.odb

# ROUTE CHECKS
if { $::env(REPORT_STEP) eq "route" } {
  result antennas [check_antennas]

  set block [ord::get_db_block]
  set logic 0
  set taps 0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [$master isFiller] } {
      continue
    }
    if { [$master getType] eq "CORE_WELLTAP" || [string match *tapvpwrvgnd* [$master getName]] } {
      incr taps
    } else {
      incr logic
    }
  }
  result logic_cells $logic
  result tap_cells $taps

  set core [$block getCoreArea]
  set dbu [$block getDbUnitsPerMicron]
  result core_area_um2 [format %.1f [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
  exit
}

# TIMING AT ONE CORNER
# Each corner gets its own session with one Liberty, so no figure mixes corners.
read_liberty $::env(REPORT_LIBERTY)
read_spef $::env(FLOW_RESULTS)/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

if { [llength [all_clocks]] != 1 || [llength [all_registers]] == 0 } {
  puts "flow_error the constraints time no registers"
  exit 1
}

# An unconstrained design reports a slack of about 1e30, which would read as a pass.
foreach {name type} {setup -max hold -min} {
  set slack [sta::worst_slack $type]
  if { abs($slack) > 1e9 } {
    puts "flow_error no $name path is timed"
    exit 1
  }
  result $name [format %.4f $slack]
}
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
