# Start check of the frame benches against a bias line forced off its level

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
source [file join $project scripts model_lib.tcl]
set model::root $project

# A failure must come back as an error here, not end the test run.
proc model::fail {message} {
  error $message
}

source [file join $here check.tcl]

set core [file join $project build layout lumen_core.spice]
set cells [list [file join $project build netlist lumen_bias.spice] [file join $project build netlist lumen_buf.spice] $core]
set patch [file join $here cases start_check vbp2_high.patch]

# PROJECT COPIES
# Each run gets its own copy of the benches and the channel, and the forced
# run's copy takes the patch.
proc make_copy {folder forced} {
  global project patch
  file mkdir $folder
  file copy [file join $project bench] [file join $project spice] $folder
  if {$forced && [catch {exec patch -p1 -d $folder -i $patch} output]} {
    error "patch failed: $output"
  }
}

# DECK
# The frame deck with its includes read in place, after the typical corner's
# models, the bias and buffer netlists and the core's netlist from the layout
# build. Its transient is cut to 0.8 us, because the check reads time zero,
# so every run stops at the check or at the frame's missing edges. The
# controls first move at 1 us, where the forced deck, whose amplifier runs
# starved, stopped ngspice with a time step too small.
proc make_deck {folder} {
  global env cells
  set body [model::expand [file join $folder bench frame.sp]]
  if {![regsub {tran 0\.2u \$&run_end 0 0\.5u} $body {tran 0.2u 0.8u 0 0.2u} body]} {
    error "no transient line in the frame deck"
  }
  set lines [lrange [split $body "\n"] 1 end]
  set header [list "lumen start check: frame deck cut short" \
    ".lib \"$env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice\" tt" \
    ".option seed=1" ".temp 27" ".param vdd=1.8"]
  foreach cell $cells {
    if {![file exists $cell]} {
      error "missing $cell"
    }
    lappend header ".include \"$cell\""
  }
  set deck [file join $folder frame_short.sp]
  model::write_spiceinit $folder
  model::write_text $deck [join [concat $header $lines] "\n"]
  return $deck
}

# RUN
# ngspice quits with 1 at either stop, so only another exit code (a missing
# ngspice, a time-out or a signal) shows a crash. The log is read as well, and
# an error line other than the cut frame's failed measures counts as one.
proc run_frame {folder forced} {
  if {[catch {
    make_copy $folder $forced
    set deck [make_deck $folder]
    set log [file rootname $deck].log
    set code 0
    if {[catch {exec sh -c "cd '$folder' && timeout 300 ngspice -b '[file tail $deck]' >'$log' 2>&1"} output options]} {
      set code [lindex [dict get $options -errorcode] end]
    }
    set text [model::read_text $log]
  } message]} {
    puts "start check run failed: $message"
    return [dict create crashed 1 figures {}]
  }
  set crashed [expr {$code ni {0 1}}]
  foreach line [split $text "\n"] {
    if {[regexp -nocase {^\s*(error|fatal)|aborted|segmentation|timestep too small} $line]
        && ![regexp -nocase {^\s*error: measure } $line]} {
      set crashed 1
    }
  }
  return [dict create crashed $crashed figures [model::parse $text]]
}

proc figure {run name} {
  set figures [dict get $run figures]
  if {[dict exists $figures $name]} {
    return [dict get $figures $name]
  }
  return ""
}

proc within {value limit} {
  expr {$value ne "" && abs($value) <= $limit}
}

set base [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] start_check_test_[pid]]
file delete -force $base

check "core netlist present" {[file exists $core]}
check "PDK_ROOT set" {[info exists env(PDK_ROOT)]}

set plain [run_frame [file join $base plain] 0]
set forced [run_frame [file join $base forced] 1]

# UNFORCED
# The check passes and the frame goes on to its edges, which the cut
# transient does not reach.
check "unforced run ran" {![dict get $plain crashed]}
check "unforced vbp1 within 4.3 mV of ibias" {[within [figure $plain start_vbp1_gap_mv] 4.3]}
check "unforced vbp2 within 4.3 mV of lg" {[within [figure $plain start_vbp2_gap_mv] 4.3]}
check "unforced run passes the check" {[figure $plain operating_point_wrong] eq ""}
check "unforced run reaches the frame's edges" {[figure $plain frame_events_missing] ne ""}

# FORCED
check "forced run ran" {![dict get $forced crashed]}
check "forced vbp2 reads 0.3 V over lg" {[figure $forced start_vbp2_gap_mv] ne "" && abs([figure $forced start_vbp2_gap_mv] - 300) < 1}
check "forced vo stays inside the vo window, so vbp2 alone stops it" {[figure $forced start_vo_v] ne "" && [figure $forced start_vo_v] > 0.15 && [figure $forced start_vo_v] < 0.75}
check "forced run stops at the check" {[figure $forced operating_point_wrong] eq "1"}
check "forced run stops before the frame's edges" {[figure $forced frame_events_missing] eq ""}

# KEEP_START_CHECK keeps the two runs' folders for reading.
if {![info exists env(KEEP_START_CHECK)]} { file delete -force $base }
finish start_check
