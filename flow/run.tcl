set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists ::env(SIGNOFF_DIR)]} {
  set run $::env(SIGNOFF_DIR)
} elseif {[llength $argv]} {
  set run [lindex $argv 0]
} else {
  set run [file join $root build flow]
}
set run [file normalize $run]
set work [file join $run orfs]
set results [file join $work results sky130hd lumen_seq base]
set reports [file join $work reports sky130hd lumen_seq base]
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

proc figure {log name} {
  set channel [open $log]
  set text [read $channel]
  close $channel
  if {![regexp -line "^$name = (-?\[0-9.\]+)\$" $text -> value]} {
    fail "no $name in $log"
  }
  return $value
}

# FLOW STEPS
# Every run starts from an empty work folder, so nothing is taken from an
# earlier one. Only figures go to stdout, and each step logs to its own file.
# The flow's make lvs fails as installed and is not run, so nothing here
# matches the routed netlist against its layout. Its make drc runs the kit's
# KLayout deck on the GDS, which sets four threads of its own for some 10 s.
file delete -force $work
file mkdir $work
set ::env(LUMEN_SDC) [file join $root flow constraint.sdc]
foreach step {synth floorplan place cts route finish drc} {
  set log [file join $work $step.log]
  if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
      WORK_HOME=$work NUM_CORES=2 $step >& $log}]} {
    fail "step $step failed (see $log)"
  }
}

# ROUTING VIOLATIONS
# The count that detailed routing logs after its last pass, the antenna check
# of the final database and KLayout's check of the GDS.
set route_log [file join $work logs sky130hd lumen_seq base 5_2_route.log]
if {![file exists $route_log]} { fail "no detailed routing log" }
set channel [open $route_log]
set counts [regexp -all -inline -line {Number of violations = ([0-9]+)\.} [read $channel]]
close $channel
if {![llength $counts]} { fail "no violation count in $route_log" }
set drc [lindex $counts end]
set drc_report [file join $reports 5_route_drc.rpt]
if {[file exists $drc_report]} {
  set channel [open $drc_report]
  set drc [expr {max($drc, [regexp -all -line {^\s*violation type:} [read $channel]])}]
  close $channel
}
set drc_count [file join $reports 6_drc_count.rpt]
if {![file exists $drc_count]} { fail "no KLayout DRC count" }
set channel [open $drc_count]
set gds_drc [string trim [read $channel]]
close $channel
if {![string is integer -strict $gds_drc]} { fail "KLayout DRC count unreadable" }

# TIMING CORNERS
# Each figure is the worse of the two files that bound its end of 1.7 to 1.9 V
# over 0 to 70 C, because the cells do not agree on which temperature is slower.
set corners {
  slow ss_n40C_1v60 1.1
  slow ss_100C_1v60 1.1
  fast ff_n40C_1v95 0.9
  fast ff_100C_1v95 0.9
}
array set worst {}
set antennas ""
foreach {corner name scale} $corners {
  set log [file join $work sta_$name.log]
  set ::env(STA_RESULTS) $results
  set ::env(STA_LIB) [file join $liberty sky130_fd_sc_hd__$name.lib]
  set ::env(STA_RCX_RULES) [file join $::env(FLOW_HOME) platforms sky130hd rcx_patterns.rules]
  set ::env(STA_RC_SCALE) $scale
  set ::env(STA_SPEF) [file join $work $name.spef]
  if {[catch {exec openroad -no_init -threads 1 -exit [file join $root flow sta.tcl] >& $log}]} {
    fail "timing at $name failed (see $log)"
  }
  foreach kind {setup hold} {
    set value [figure $log ${kind}_ns]
    if {![info exists worst($corner,$kind)] || $value < $worst($corner,$kind)} {
      set worst($corner,$kind) $value
    }
  }
  set antennas [figure $log antenna_violations]
}

# FIGURES
puts "route_violations = [expr {$drc + $antennas + $gds_drc}]"
foreach corner {slow fast} {
  foreach kind {setup hold} {
    puts "${corner}_${kind}_ns = $worst($corner,$kind)"
  }
}
