# Records from the channel model: transfer and nonlinearity, dark signal,
# and the trim register, at the corners whose model bench runs are in the
# records folder. Usage: tclsh scripts/records.tcl FOLDER CORNER...

set here [file dirname [file normalize [info script]]]
source [file join $here model_lib.tcl]
source [file join $here measure.tcl]

lassign $argv folder
set corners [lrange $argv 1 end]
if {$folder eq "" || [llength $corners] == 0} {
  model::fail "usage: tclsh scripts/records.tcl FOLDER CORNER..."
}
set folder [file normalize $folder]
set tints {40 100 200 500 1000}
set temperatures {0 10 20 27 30 40 50 60 70}
set vref 0.8

# PARAMETERS
proc read_params {path} {
  set params [dict create]
  foreach line [split [model::read_text $path] "\n"] {
    regsub {#.*} $line {} line
    if {[llength $line] == 2} {
      dict set params {*}$line
    } elseif {[llength $line] != 0} {
      model::fail "garbled line in $path: $line"
    }
  }
  return $params
}

proc write_params {path params} {
  set lines {}
  dict for {name value} $params {
    lappend lines "$name $value"
  }
  model::write_text $path [join [concat $lines {""}] "\n"]
}

# Out level of each frame of one model run.
proc model_frames {folder name params_file plusargs frames} {
  return [model::run_model $folder $name [concat [list +lumen_params=$params_file] $plusargs] $frames]
}

model::compile_model $folder
set summary [list "| Corner | tint (us) | Model INL over 0.6 V (% of 0.6 V) | Dark signal at 70 C (mV) |" "|---|---|---|---|"]

foreach corner $corners {
  set source [file join $folder $corner spec model $corner lumen_params.txt]
  if {![file exists $source]} {
    model::fail "no model parameters for $corner at $source"
  }
  set params [read_params $source]
  set params_file [file join $folder params_$corner.txt]
  write_params $params_file $params

  # TRANSFER
  # Sixteen photocurrents a tint, from dark to an ideal step of 0.75 V on
  # 10 fF or to the top of the source's range (58 pA), after a dark frame
  # that gives the reference. Above 58 pA at short tints phase 3 alone
  # takes vo to its rail.
  set transfer {}
  set inl_by_tint [dict create]
  foreach tint $tints {
    set plusargs [list +tint=$tint +frames=17 +iph0=0]
    set currents {}
    for {set point 1} {$point <= 16} {incr point} {
      set current [expr {min(0.75 * 10e-15 / ($tint * 1e-6), 58e-12) * $point / 16.0}]
      lappend currents $current
      lappend plusargs +iph$point=$current
    }
    set levels [model_frames $folder transfer_${corner}_$tint $params_file $plusargs 17]
    set dark [lindex $levels 0]
    set charges {0.0}
    set steps {0.0}
    set points {}
    foreach current $currents level [lrange $levels 1 end] {
      set charge [expr {$current * $tint * 1e-6}]
      set step [expr {$dark - $level}]
      lappend points [list $current $charge $step]
      if {$step <= 0.6} {
        lappend charges $charge
        lappend steps $step
      }
    }
    dict set inl_by_tint $tint [measure::inl_pct $charges $steps 0.6]

    # Distance from the line through the dark frame and the last point
    # within 0.6 V, in percent of 0.6 V.
    set slope [expr {[lindex $steps end] / [lindex $charges end]}]
    foreach point $points {
      lassign $point current charge step
      lappend transfer [format "%d %.6g %.6g %.6g %.6g" $tint [expr {$current * 1e12}] \
        [expr {$charge * 1e15}] $step [expr {100.0 * ($step - $slope * $charge) / 0.6}]]
    }
  }
  model::write_text [file join $folder transfer_$corner.dat] \
    [join [concat [list "tint_us iph_pa charge_fc step_v line_pct"] $transfer {""}] "\n"]

  # DARK SIGNAL
  # The reference is the dark frame's level with no leakage at all, so the
  # signal is what the leakage on x adds to a dark frame.
  set reference [expr {[dict get $params follower_offset]
                       + [dict get $params follower_gain] * ($vref + [dict get $params inj_v])}]
  set dark_rows {}
  set hot_by_tint [dict create]
  foreach temperature $temperatures {
    set hot_params $params
    dict set hot_params temp $temperature
    set hot_file [file join $folder params_${corner}_$temperature.txt]
    write_params $hot_file $hot_params
    set row [list $temperature]
    foreach tint $tints {
      set level [lindex [model_frames $folder dark_${corner}_${temperature}_$tint $hot_file \
        [list +tint=$tint +frames=1 +iph0=0] 1] 0]
      set signal [expr {1e3 * ($reference - $level)}]
      lappend row [format %.6g $signal]
      if {$temperature == 70} {
        dict set hot_by_tint $tint $signal
      }
    }
    lappend dark_rows [join $row " "]
  }
  model::write_text [file join $folder dark_$corner.dat] \
    [join [concat [list "temp_c [join [lmap tint $tints {format dark_%dus_mv $tint}] { }]"] $dark_rows {""}] "\n"]

  # TRIM
  # The trim ends the integration early by whole clocks: at 1 ms and 5.8 pA,
  # and at 40 us and 58 pA, where the extra integration time weighs most.
  set trim_rows {}
  for {set trim 0} {$trim <= 7} {incr trim} {
    set long [model_frames $folder trim_${corner}_${trim}_long $params_file \
      [list +tint=1000 +trim=$trim +frames=2 +iph0=0 +iph1=5.8e-12] 2]
    set short [model_frames $folder trim_${corner}_${trim}_short $params_file \
      [list +tint=40 +trim=$trim +frames=2 +iph0=0 +iph1=58e-12] 2]
    lappend trim_rows [format "%d %.6g %.6g" $trim \
      [expr {[lindex $long 0] - [lindex $long 1]}] [expr {[lindex $short 0] - [lindex $short 1]}]]
  }
  model::write_text [file join $folder trim_$corner.dat] \
    [join [concat [list "trim step_1ms_5p8pa_v step_40us_58pa_v"] $trim_rows {""}] "\n"]

  foreach tint $tints {
    lappend summary [format "| %s | %d | %.4f | %.3f |" $corner $tint \
      [dict get $inl_by_tint $tint] [dict get $hot_by_tint $tint]]
  }
}

model::write_text [file join $folder summary.md] [join [concat $summary {""}] "\n"]
puts [join $summary "\n"]
