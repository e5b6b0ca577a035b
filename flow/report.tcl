# ----------------------------------------------------------------------------
# report.tcl  --  worst slack by corner, routed and extracted
# ----------------------------------------------------------------------------

# Sourced after the flow's final report, with the extracted SPEF read.
# 6_corner_slack.rpt: one line a corner and check, "CORNER setup|hold SLACK_NS".
# A latch that borrows shows slack 0; its setup margin is the time it may
# still borrow (max less actual), listed in 6_latch_borrow.rpt.

proc latch_borrow { corner pin } {
  # the body runs in with_output_to_variable's own scope: values, not names
  with_output_to_variable text \
    [list report_checks -path_delay max -corner $corner -to [get_pins $pin]]
  if { ![regexp {max time borrow\s+(-?[0-9.]+)} $text -> most]
       || ![regexp {actual time borrow\s+(-?[0-9.]+)} $text -> actual] } {
    return {}
  }
  return [list $most $actual]
}

set slack_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set borrow_file $::env(REPORTS_DIR)/6_latch_borrow.rpt
set slack_out [open $slack_file w]
set borrow_out [open $borrow_file w]
foreach corner $::env(CORNERS) {
  # Setup: every timed end, latches by their margin left; the ends are
  # read out first, as a later report_checks frees them
  set ends {}
  foreach end [find_timing_paths -path_delay max -corner $corner \
                 -group_path_count 100000 -endpoint_path_count 1] {
    lappend ends [list [get_full_name [$end pin]] \
                    [sta::time_sta_ui [$end slack]] [$end is_latch_check]]
  }
  set setup INF
  foreach end $ends {
    lassign $end pin slack latch
    if { $latch } {
      set borrow [latch_borrow $corner $pin]
      if { $borrow != {} } {
        lassign $borrow most actual
        puts $borrow_out [format "%s %s max %.4f actual %.4f" $corner $pin $most $actual]
        if { $actual > 0 && $slack >= 0 } {
          set slack [expr { $most - $actual }]
        }
      }
    }
    if { $setup == "INF" || $slack < $setup } {
      set setup $slack
    }
  }
  if { $setup == "INF" } {
    puts $slack_out "$corner setup INF"
  } else {
    puts $slack_out [format "%s setup %.4f" $corner $setup]
  }
  # Hold: the worst of every check
  puts $slack_out [format "%s hold %.4f" $corner [worst_slack -corner $corner -min]]
}
close $slack_out
close $borrow_out
puts "report.tcl: wrote $slack_file and $borrow_file"

# Every cell's supply pins on a net: global_connect skips dont_touch cells
set floating {}
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    if { [[$iterm getMTerm] getSigType] in {POWER GROUND} && [$iterm getNet] == "NULL" } {
      lappend floating "[$inst getName]/[[$iterm getMTerm] getName]"
    }
  }
}
if { $floating != {} } {
  error "report.tcl: [llength $floating] supply pins on no net: [lrange $floating 0 7]"
}
